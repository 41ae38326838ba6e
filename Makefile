# ----------------------------------------------------------------------------
# Makefile  build, simulate and test atalis-sram
# ----------------------------------------------------------------------------

VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup build tile loads array tables macro groups test clean crossings pins plots

# ============================================================================
# Set-up
# ============================================================================

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ============================================================================
# Generated sources
# ============================================================================

tile: setup
	python3 scripts/draw_tile.py

loads: tile
	signoff extract signoff/tile.toml sram_tile
	signoff extract signoff/sram.toml sram_cell
	python3 scripts/tile_loads.py

array: loads
	python3 scripts/make_array.py

tables: setup
	python3 scripts/make_tables.py

build: array tables

# ============================================================================
# Runs
# ============================================================================

macro: build
	signoff sim signoff/sram.toml macro --corner tt

groups: build
	python3 scripts/measure_groups.py

crossings: build
	python3 scripts/crossings.py

pins: build
	signoff sim signoff/sram.toml pin_timing --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 5 --out build/signoff/sram.pins
	python3 scripts/minimum_cycle.py build/signoff/sram.pins

plots: build
	signoff sim signoff/sram.toml snm --samples 0 -j 2 --out build/signoff/sram.plot_snm
	signoff sim signoff/sram.toml snm_supply --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2 --out build/signoff/sram.plot_snm_supply
	signoff sim signoff/sram.toml model -j 2 --out build/signoff/sram.plot_model
	python3 scripts/plot_snm.py build/signoff/sram.plot_snm build/signoff/sram.plot_snm_supply
	python3 scripts/plot_split.py build/signoff/sram.plot_model

test: build
	python3 -m pytest -q tests
	signoff run signoff/sram.toml
	signoff run signoff/tile.toml

clean:
	rm -rf build
