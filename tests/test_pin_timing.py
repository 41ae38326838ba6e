# ----------------------------------------------------------------------------
# test_pin_timing.py  capture criterion, searches and cycle check
# ----------------------------------------------------------------------------
import pathlib

import numpy
import pytest

from atalis_sram import pin_timing
from atalis_sram.bench import BITS, COLUMNS, MeasurementError
from atalis_sram.macro import expected_array, word_cells

CASES = pathlib.Path(__file__).resolve().parent / "cases"

VDD = 1.2


def ramp(time, events, start):
    """A signal that starts at start and moves to each (t, level) over 20 ps, centred on t."""
    points_t, points_v = [0.0], [start]
    for at, level in events:
        points_t += [at - 10e-12, at + 10e-12]
        points_v += [points_v[-1], level]
    return numpy.interp(time, points_t, points_v)


def register(name):
    return {r.name: r for r in pin_timing.registers()}[name]


# ============================================================================
# Capture criterion
# ============================================================================

def capture_waves(q_at=1.7e-9, qb_at=1.9e-9, data_rising=True, q_rising=True):
    time = numpy.arange(0, 3e-9, 5e-12)
    clk = ramp(time, [(1.3e-9, VDD)], 0.0)
    data = ramp(time, [(0.5e-9, VDD if data_rising else 0.0)], 0.0 if data_rising else VDD)
    q = ramp(time, [(q_at, VDD if q_rising else 0.0)], 0.0 if q_rising else VDD)
    qb = ramp(time, [(qb_at, 0.0)], VDD)
    return time, [clk, data, q, qb]


def test_capture_gives_delays_and_setup_at_the_pins():
    time, vectors = capture_waves()
    capture = pin_timing.read_capture(register("din"), 0, 1, "setup", time, vectors, VDD)
    assert capture.delays == pytest.approx((0.4e-9, 0.6e-9), abs=1e-12)
    assert capture.clock - capture.data_last == pytest.approx(0.8e-9, abs=1e-12)


def test_an_output_that_moves_the_wrong_way_is_not_captured():
    time, vectors = capture_waves(q_rising=False)
    vectors[2] = ramp(time, [(1.7e-9, 0.0)], VDD)
    capture = pin_timing.read_capture(register("din"), 0, 1, "setup", time, vectors, VDD)
    assert capture.delays[0] is None
    assert capture.delays[1] == pytest.approx(0.6e-9, abs=1e-12)


def test_a_data_edge_in_the_wrong_direction_fails():
    time, vectors = capture_waves(data_rising=False)
    with pytest.raises(MeasurementError, match="rising"):
        pin_timing.read_capture(register("din"), 0, 1, "setup", time, vectors, VDD)


def test_output_that_returns_or_does_not_settle_is_not_captured():
    time = numpy.arange(0, 3e-9, 5e-12)
    glitch = ramp(time, [(1.6e-9, VDD), (1.9e-9, 0.0)], 0.0)
    assert pin_timing.output_delay(time, glitch, 1.3e-9, True, VDD) is None
    slow = ramp(time, [(1.6e-9, 0.8 * VDD)], 0.0)
    assert pin_timing.output_delay(time, slow, 1.3e-9, True, VDD) is None
    with pytest.raises(MeasurementError):
        pin_timing.output_delay(time, glitch, 3.5e-9, True, VDD)


def test_pushout_of_more_than_ten_percent_fails():
    def capture(*delays):
        return pin_timing.Capture(delays, 0.0, 0.0, 0.0, 60.0)

    reference = capture(0.4e-9, 0.6e-9)
    assert pin_timing.met(capture(0.43e-9, 0.65e-9), reference)
    assert not pin_timing.met(capture(0.45e-9, 0.6e-9), reference)
    assert not pin_timing.met(capture(0.4e-9, 0.67e-9), reference)
    assert not pin_timing.met(capture(0.4e-9, None), reference)


def test_garbled_or_missing_register_run_fails():
    with pytest.raises(MeasurementError):
        pin_timing.read_register_run(CASES / "pin_register_garbled.dat", register("din"), 0, 1, "setup", VDD)
    with pytest.raises(OSError):
        pin_timing.read_register_run(CASES / "pin_no_such_run.dat", register("din"), 0, 1, "setup", VDD)


# ============================================================================
# Searches and worst values
# ============================================================================

def test_bisect_finds_a_setup_boundary_in_counted_steps():
    calls = []

    def trial(x):
        calls.append(x)
        return x if x <= 0.2 else None

    good, result = pin_timing.bisect(trial, -0.8, 0.4, 8)
    assert len(calls) == 8
    assert good == result
    assert 0.2 - 1.2 / 2 ** 8 <= good <= 0.2


def test_bisect_finds_a_hold_boundary_from_above():
    good, _ = pin_timing.bisect(lambda x: x if x >= 0.1 else None, 0.8, -0.4, 8)
    assert 0.1 <= good <= 0.1 + 1.2 / 2 ** 8


def test_bisect_that_never_fails_or_never_passes_is_refused():
    with pytest.raises(MeasurementError, match="bracket"):
        pin_timing.bisect(lambda x: x, 6.0, 2.0, 5)
    with pytest.raises(MeasurementError, match="bracket"):
        pin_timing.bisect(lambda x: None, 6.0, 2.0, 5)


def test_pin_figures_take_the_worst_in_either_order():
    setups = {"ce": [10e-12, 30e-12], "we": [-5e-12, -8e-12], "addr0": [50e-12, 20e-12],
              "addr_row": [10e-12, 70e-12], "din": [1e-12, 2e-12]}
    holds = {name: [2 * a, 2 * b] for name, (a, b) in setups.items()}
    figures = pin_timing.pin_figures(setups, holds)
    assert figures["addr_setup_ns"] == pytest.approx(0.070)
    assert figures["ce_setup_ns"] == pytest.approx(0.030)
    assert figures["we_setup_ns"] == pytest.approx(-0.005)
    assert figures["addr_hold_ns"] == pytest.approx(0.140)

    swapped = {name: values[::-1] for name, values in setups.items()}
    swapped["addr0"], swapped["addr_row"] = swapped["addr_row"], swapped["addr0"]
    assert pin_timing.pin_figures(swapped, holds)["addr_setup_ns"] == pytest.approx(0.070)


# ============================================================================
# Decks
# ============================================================================

def test_register_deck_presets_the_old_value_and_loads_the_clock():
    din = register("din")
    zero = pin_timing.register_deck(din, 0, 1, -0.3, "setup", VDD, "h", "n")
    one = pin_timing.register_deck(din, 1, 0, -0.3, "setup", VDD, "h", "n")
    assert ".ic v(xfd0.s)=1.2000" in zero
    assert ".ic v(xfd0.sb)=1.2000" in one
    assert "CREG clk 0 56.10f" in zero
    assert "CREG clk 0 43.50f" in pin_timing.register_deck(register("addr_row"), 0, 1, 0, "setup", VDD, "h", "n")
    assert "CREG clk 0 54.60f" in pin_timing.register_deck(register("we"), 0, 1, 0, "setup", VDD, "h", "n")


def test_setup_and_hold_decks_move_the_pin_in_opposite_orders():
    din = register("din")
    setup = pin_timing.register_deck(din, 0, 1, -0.3, "setup", VDD, "h", "n")
    hold = pin_timing.register_deck(din, 0, 1, 0.1, "hold", VDD, "h", "n")
    assert "Vdin0 din0s 0 pwl(0 0.0000 0.8700n 0.0000 0.9300n 1.2000)" in setup
    assert "Vdin0 din0s 0 pwl(0 1.2000 1.2700n 1.2000 1.3300n 0.0000)" in hold


def test_each_register_drives_the_blocks_of_the_macro():
    def count(name, cell):
        return sum(line.split()[-1] == cell for line in register(name).body)

    assert count("we", "timing_control") == 1 and count("we", "column_io") == 0
    assert count("addr0", "timing_control") == 1
    assert count("addr_row", "predecoder") == 1 and count("addr_row", "input_flop") == 4
    assert count("din", "column_io") == 1
    assert count("ce", "precharge") == COLUMNS and count("ce", "array_footer") == 1
    assert count("ce", "column_io") == BITS


# ============================================================================
# Whole-macro pattern and cycle check
# ============================================================================

def test_pattern_toggles_q_and_flips_the_written_word():
    accesses = pin_timing.pattern(3)
    reads = [a for a in accesses if not a.write]
    writes = [a for a in accesses if a.write]
    assert len(writes) == 1 and len(reads) == 3
    assert {a.code for a in accesses} == {3}
    for previous, following in zip(reads, reads[1:]):
        assert previous.data ^ following.data == 0xFF
    rows = [a.address >> 1 for a in accesses]
    assert len(set(rows)) == 3


PERIOD = 4e-9
EDGES = [1e-9 + k * PERIOD for k in range(5)]


def cycle_waves(q_delay=2.2e-9, split=0.3, skip_pulse=None):
    accesses = pin_timing.pattern(1)
    time = numpy.arange(0, EDGES[-1] + 0.5e-9, 10e-12)
    clk = ramp(time, [(t, level) for edge in EDGES for t, level in ((edge, VDD), (edge + PERIOD / 2, 0.0))], 0.0)
    sae_events, q_events = [], [[] for _ in range(BITS)]
    bl = [numpy.full_like(time, VDD) for _ in range(COLUMNS)]
    blb = [numpy.full_like(time, VDD) for _ in range(COLUMNS)]
    for index, access in enumerate(accesses):
        if access.write:
            continue
        edge = EDGES[index]
        if index != skip_pulse:
            sae_events += [(edge + 1.5e-9, VDD), (edge + 2.0e-9, 0.0)]
        dip = numpy.interp(time, [edge + 1e-9, edge + 1.5e-9, edge + 2.5e-9], [0, split, 0], left=0, right=0)
        for bit, (_, column) in enumerate(word_cells(access.address)):
            value = (access.data >> bit) & 1
            (blb if value else bl)[column] -= dip
            q_events[bit].append((edge + q_delay, VDD * value))
    sae = ramp(time, sae_events, 0.0)
    initial = accesses[0].data ^ 0xFF
    q = [ramp(time, q_events[bit], VDD * ((initial >> bit) & 1)) for bit in range(BITS)]
    final = {cell: VDD * value for cell, value in expected_array(accesses).items()}
    return accesses, time, [clk, sae] + q + bl + blb, final


def test_cycle_that_works_gives_its_access_time():
    accesses, time, vectors, final = cycle_waves()
    result = pin_timing.evaluate_cycle(accesses, time, vectors, VDD, final)
    assert result.failures == []
    assert result.access_ns == pytest.approx(2.2, abs=0.005)
    assert result.split_mv == pytest.approx(300, abs=1)


def test_q_after_the_next_edge_fails_the_cycle():
    accesses, time, vectors, final = cycle_waves(q_delay=4.3e-9)
    failures = pin_timing.evaluate_cycle(accesses, time, vectors, VDD, final).failures
    assert any("not valid" in failure for failure in failures)


def test_missing_pulse_small_split_or_changed_cell_fails_the_cycle():
    accesses, time, vectors, final = cycle_waves(skip_pulse=2)
    assert any("0 sense-enable" in f for f in pin_timing.evaluate_cycle(accesses, time, vectors, VDD, final).failures)

    accesses, time, vectors, final = cycle_waves(split=0.05)
    assert any("split" in f for f in pin_timing.evaluate_cycle(accesses, time, vectors, VDD, final).failures)

    accesses, time, vectors, final = cycle_waves()
    final[(0, 0)] = VDD - final[(0, 0)]
    assert any("differ" in f for f in pin_timing.evaluate_cycle(accesses, time, vectors, VDD, final).failures)


def test_cycle_with_a_missing_clock_edge_cannot_be_judged():
    accesses, time, vectors, final = cycle_waves()
    cut = time < EDGES[-1] - 0.5e-9
    with pytest.raises(MeasurementError, match="clock edges"):
        pin_timing.evaluate_cycle(accesses, time[cut], [v[cut] for v in vectors], VDD, final)
