# ----------------------------------------------------------------------------
# test_kit_rules.py  LU.b and wide-metal measurements on small layouts
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import gdstk
import pytest

from atalis_sram import kit_rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ============================================================================
# Helpers
# ============================================================================

ACTIV, PSD, NWELL = kit_rules.ACTIV, kit_rules.PSD, kit_rules.NWELL
METAL1, METAL2 = kit_rules.METAL1, kit_rules.METAL2


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def base_shapes():
    # an N+ device and a tie beside it, with an NWell far from both
    return [
        box(ACTIV, 0, 0, 1, 1),
        box(ACTIV, 2, 0, 3, 1),
        box(PSD, 1.9, -0.1, 3.1, 1.1),
        box(NWELL, 0, 10, 2, 12),
        box(ACTIV, 0.5, 10.5, 1.5, 11.5),
        box(PSD, 0.4, 10.4, 1.6, 11.6),
    ]


def write_layout(path, shapes, name="sram_tile"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    cell.add(*shapes)
    library.write_gds(str(path))
    return str(path)


def read_cell(path, name="sram_tile"):
    return kit_rules.load_cell(path, name)


def run_module(*args):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    return subprocess.run([sys.executable, "-m", "atalis_sram.kit_rules", *args],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


WIDE_M1 = box(METAL1, 0, 0, 5, 0.5)
THIN_M1 = box(METAL1, 0, 0.7, 5, 0.86)

# ============================================================================
# LU.b
# ============================================================================


def test_tie_25_um_away_reads_25_um(tmp_path):
    shapes = [
        box(ACTIV, 0, 0, 1, 1),
        box(ACTIV, 25, 0, 26, 1),
        box(PSD, 24.9, -0.1, 26.1, 1.1),
        box(NWELL, 0, 40, 2, 42),
    ]
    cell = read_cell(write_layout(tmp_path / "lub.gds", shapes))
    distance, where = kit_rules.lub_distance(cell)
    assert distance == pytest.approx(25.0, abs=1e-6)
    assert where[0] == pytest.approx(0.0, abs=1e-6)


def test_farthest_point_lies_inside_the_region(tmp_path):
    # Ties on both sides of a wide N+ area put the farthest points on the
    # middle line, between the vertices.
    shapes = [
        box(ACTIV, 0, 0, 10, 10),
        box(ACTIV, -2, 0, -1, 10),
        box(ACTIV, 11, 0, 12, 10),
        box(PSD, -2.1, -0.1, -0.9, 10.1),
        box(PSD, 10.9, -0.1, 12.1, 10.1),
        box(NWELL, 0, 20, 2, 22),
    ]
    cell = read_cell(write_layout(tmp_path / "middle.gds", shapes))
    distance, where = kit_rules.lub_distance(cell)
    assert distance == pytest.approx(6.0, abs=0.01)
    assert where[0] == pytest.approx(5.0, abs=0.02)


def test_n_plus_inside_nwell_is_not_judged(tmp_path):
    shapes = base_shapes() + [box(ACTIV, 40, 0, 41, 1), box(NWELL, 39, -1, 42, 2)]
    cell = read_cell(write_layout(tmp_path / "nwell.gds", shapes))
    distance, _ = kit_rules.lub_distance(cell)
    assert distance == pytest.approx(2.0, abs=1e-6)


def test_no_tie_fails(tmp_path):
    shapes = [box(ACTIV, 0, 0, 1, 1), box(NWELL, 0, 10, 2, 12), box(ACTIV, 0.5, 10.5, 1.5, 11.5),
              box(PSD, 0.4, 10.4, 1.6, 11.6)]
    cell = read_cell(write_layout(tmp_path / "notie.gds", shapes))
    with pytest.raises(kit_rules.MeasurementError, match="no substrate tie"):
        kit_rules.lub_distance(cell)


# ============================================================================
# Wide-line space
# ============================================================================

M1_RULE = kit_rules.WIDE_RULES[0]
M2_RULE = kit_rules.WIDE_RULES[1]


@pytest.mark.parametrize("order", ["wide_first", "neighbour_first"])
def test_gap_beside_wide_line_reads_020(tmp_path, order):
    pair = [WIDE_M1, box(METAL1, 0, 0.7, 5, 0.86)]
    if order == "neighbour_first":
        pair.reverse()
    cell = read_cell(write_layout(tmp_path / f"{order}.gds", pair))
    space, _ = kit_rules.wide_space(cell, M1_RULE)
    assert space == pytest.approx(0.20, abs=1e-6)


@pytest.mark.parametrize("side", ["left", "right", "below"])
def test_gap_reads_the_same_on_every_side(tmp_path, side):
    wide = box(METAL2, 0, 0, 0.5, 5)
    neighbour = {"left": box(METAL2, -0.45, 0, -0.25, 5),
                 "right": box(METAL2, 0.75, 1, 0.95, 4),
                 "below": box(METAL2, -2, -0.45, 2, -0.25)}[side]
    if side == "below":
        wide = box(METAL2, -2, 0, 2, 0.5)
    cell = read_cell(write_layout(tmp_path / f"{side}.gds", [wide, neighbour]))
    space, _ = kit_rules.wide_space(cell, M2_RULE)
    assert space == pytest.approx(0.25, abs=1e-6)


def test_short_run_is_not_judged(tmp_path):
    shapes = [WIDE_M1, box(METAL1, 1, 0.7, 2, 0.86), box(METAL1, 0, 1.2, 5, 1.36)]
    cell = read_cell(write_layout(tmp_path / "short.gds", shapes))
    space, _ = kit_rules.wide_space(cell, M1_RULE)
    assert space == pytest.approx(0.70, abs=1e-6)


def test_only_a_run_above_1_um_counts(tmp_path):
    shapes = [WIDE_M1, box(METAL1, 1, 0.7, 2, 0.86)]
    cell = read_cell(write_layout(tmp_path / "one_um.gds", shapes))
    with pytest.raises(kit_rules.MeasurementError, match="parallel run"):
        kit_rules.wide_space(cell, M1_RULE)


def test_line_at_rule_width_is_not_wide(tmp_path):
    shapes = [box(METAL1, 0, 0, 5, 0.30), box(METAL1, 0, 0.5, 5, 0.66)]
    cell = read_cell(write_layout(tmp_path / "narrow.gds", shapes))
    with pytest.raises(kit_rules.MeasurementError, match="wider than 0.3"):
        kit_rules.wide_space(cell, M1_RULE)


def test_wide_part_of_a_narrow_shape_is_judged(tmp_path):
    # An L-shaped line whose 0.5 um foot runs beside a neighbour; the narrow
    # leg stands close to another line over a short run only.
    shapes = [box(METAL1, 0, 0, 5, 0.5), box(METAL1, 0, 0.5, 0.2, 6),
              box(METAL1, 0.4, 0.73, 5, 0.89), box(METAL1, -0.38, 1, -0.18, 6)]
    cell = read_cell(write_layout(tmp_path / "foot.gds", shapes))
    space, _ = kit_rules.wide_space(cell, M1_RULE)
    assert space == pytest.approx(0.23, abs=1e-6)


def test_shape_behind_a_nearer_one_is_shielded(tmp_path):
    # The pad runs only 1 um beside the line and hides all but 0.6 um of the
    # line behind it, so neither pair counts.
    shapes = [WIDE_M1, box(METAL1, 1.1, 0.7, 2.1, 0.86), box(METAL1, 1.2, 1.2, 2.7, 1.36)]
    cell = read_cell(write_layout(tmp_path / "shield.gds", shapes))
    with pytest.raises(kit_rules.MeasurementError, match="parallel run"):
        kit_rules.wide_space(cell, M1_RULE)


def test_ring_with_strap_inside(tmp_path):
    ring = gdstk.boolean(box(METAL1, 0, 0, 10, 10), box(METAL1, 0.5, 0.5, 9.5, 9.5), "not",
                         layer=METAL1[0], datatype=METAL1[1])
    shapes = ring + [box(METAL1, 0.74, 2, 0.9, 8)]
    cell = read_cell(write_layout(tmp_path / "ring.gds", shapes))
    space, _ = kit_rules.wide_space(cell, M1_RULE)
    assert space == pytest.approx(0.24, abs=1e-6)


# ============================================================================
# Command line
# ============================================================================


def full_layout():
    return base_shapes() + [WIDE_M1, THIN_M1,
                            box(METAL2, 0, 0, 5, 0.5), box(METAL2, 0, 0.75, 5, 0.95)]


def test_prints_three_figures(tmp_path):
    path = write_layout(tmp_path / "full.gds", full_layout())
    result = run_module(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == pytest.approx({"lub_distance_um": 2.0, "m1_wide_space_um": 0.20,
                                    "m2_wide_space_um": 0.25}, abs=1e-6)


def test_missing_layer_fails(tmp_path):
    shapes = [shape for shape in full_layout() if shape.layer != METAL2[0]]
    path = write_layout(tmp_path / "nometal2.gds", shapes)
    result = run_module(path)
    assert result.returncode != 0
    assert "no Metal2 (10/0)" in result.stderr
    assert "m2_wide_space_um" not in result.stdout


def test_missing_cell_fails(tmp_path):
    path = write_layout(tmp_path / "other.gds", full_layout(), name="other_tile")
    result = run_module(path)
    assert result.returncode != 0
    assert "cell sram_tile is not in" in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run_module(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_netlist_of_another_cell_fails(tmp_path):
    path = write_layout(tmp_path / "full.gds", full_layout())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sram_cell bl blb wl q qb vdd avss vss\n.ends\n")
    result = run_module(path, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "defines no subcircuit sram_tile" in result.stderr

    netlist.write_text(".SUBCKT sram_tile bl0 blb0 vdd vss\n.ends\n")
    result = run_module(path, "--netlist", str(netlist))
    assert result.returncode == 0, result.stderr
