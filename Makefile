# ----------------------------------------------------------------------------
# Makefile  build, simulate and test atalis-sram
# ----------------------------------------------------------------------------

VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup build tile loads array tables macro groups test clean crossings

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

test: build
	python3 -m pytest -q tests
	signoff run signoff/sram.toml
	signoff run signoff/tile.toml

clean:
	rm -rf build
