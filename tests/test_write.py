# ----------------------------------------------------------------------------
# test_write.py  pattern and evaluation of the write bench
# ----------------------------------------------------------------------------
import pathlib

import numpy
import pytest

from atalis_sram import write
from atalis_sram.macro import Access

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2
TRIPS = (0.5, 0.5)
COLUMNS = ("time_ns", "clk", "wl3", "q3_0", "qb3_0", "bl0", "blb0", "bl1", "blb1", "q0")


def synthetic(name="write_good.txt"):
    data = numpy.loadtxt(CASES / name)
    time = data[:, 0] * 1e-9
    fine = numpy.linspace(time[0], time[-1], 7001)
    waves = {column: numpy.interp(fine, time, data[:, index])
             for index, column in enumerate(COLUMNS) if index}
    return fine, waves


def final_cells(changes=None):
    cells = {(r, c): VDD * write.initial_cell(r, c) for r in range(write.ROWS) for c in write.BIT_COLUMNS}
    cells[(3, 0)] = 0.0
    cells.update(changes or {})
    return cells


ACCESSES = [Access(True, write.address(3, 0), 0, 0, 6.0)]


# ============================================================================
# Pattern
# ============================================================================

def test_every_write_flips_its_cell_and_both_values_and_columns_are_written():
    accesses = write.pattern(3.3)
    write.check_pattern(accesses)
    writes = [a for a in accesses if a.write]
    assert {a.data for a in writes} == {0, 1}
    assert {a.address & 1 for a in writes} == {0, 1}
    assert len({a.address >> 3 for a in writes}) == len(writes)
    assert accesses[0].period == write.RELAXED_PERIOD_NS
    assert all(a.period == 3.3 for a in accesses[1:])


def test_a_write_that_keeps_the_stored_value_is_refused():
    with pytest.raises(ValueError, match="does not flip"):
        write.check_pattern([Access(True, write.address(3, 0), 1, 0)])


def test_other_bits_load_only_the_shared_nets():
    lines = write.shared_gate_loads("column_io", 1)
    nets = {line.split()[2] for line in lines}
    assert {"wr0", "wr1", "rdb0", "rdb1"} <= nets
    assert not nets & {"bl0", "blb0", "d0q", "sa0", "vdd"}


# ============================================================================
# Evaluation
# ============================================================================

def test_a_good_write_is_judged_at_the_row_fall():
    time, waves = synthetic()
    figures = write.evaluate(ACCESSES, time, waves, VDD, TRIPS, final_cells())
    assert figures["lost_writes"] == 0
    assert figures["write_cells"] == 1
    assert figures["driver_lead_ps"] == pytest.approx(200, abs=2)
    assert figures["write_high_margin_mv"] == pytest.approx(425, abs=5)
    assert figures["write_low_node_pct"] == pytest.approx(100 * 0.02 / VDD, abs=0.05)
    assert figures["half_selected_low_mv"] == pytest.approx(350, abs=1)


def test_a_high_node_under_the_trip_point_loses_the_write():
    time, waves = synthetic()
    figures = write.evaluate(ACCESSES, time, waves, VDD, (0.95, 0.95), final_cells())
    assert figures["lost_writes"] == 1
    assert figures["write_high_margin_mv"] < 0


def test_a_cell_that_settles_back_loses_the_write():
    time, waves = synthetic()
    figures = write.evaluate(ACCESSES, time, waves, VDD, TRIPS, final_cells({(3, 0): VDD}))
    assert figures["lost_writes"] == 1


def test_a_row_that_never_falls_loses_the_write():
    time, waves = synthetic()
    waves["wl3"] = numpy.where(time > 2.1e-9, VDD, waves["wl3"])
    figures = write.evaluate(ACCESSES, time, waves, VDD, TRIPS, final_cells())
    assert figures["lost_writes"] == 1


def test_a_driver_after_the_row_gives_a_negative_lead():
    time, waves = synthetic()
    waves["bl0"] = numpy.interp(time, time + 0.4e-9, waves["bl0"])
    figures = write.evaluate(ACCESSES, time, waves, VDD, TRIPS, final_cells())
    assert figures["driver_lead_ps"] == pytest.approx(-200, abs=2)


def test_trip_points_are_where_each_curve_meets_its_input():
    sweep = numpy.linspace(0, VDD, 121)
    steep = VDD / (1 + numpy.exp((sweep - 0.52) / 0.02))
    shallow = VDD / (1 + numpy.exp((sweep - 0.48) / 0.02))
    assert write.trip_points(sweep, steep, shallow) == pytest.approx((0.52, 0.48), abs=0.01)
