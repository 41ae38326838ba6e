# ----------------------------------------------------------------------------
# test_macro.py  result reader and pattern of the macro bench
# ----------------------------------------------------------------------------
import numpy
import pytest

from atalis_sram import macro
from atalis_sram.bench import MeasurementError, crossings, read_results

OUTPUT = """
Circuit: atalis_sram32x8 write-read bench
points = 4211
cell_0_0            =  1.199873e+00
cell_0_1            = -2.100000e-04
"""


# ============================================================================
# Result reader
# ============================================================================

def test_reader_returns_every_value():
    values = read_results(OUTPUT, ["points", "cell_0_0", "cell_0_1"])
    assert values == {"points": 4211.0, "cell_0_0": 1.199873, "cell_0_1": -2.1e-04}


def test_reader_fails_on_missing_value():
    with pytest.raises(MeasurementError, match="cell_0_2"):
        read_results(OUTPUT, ["points", "cell_0_2"])


def test_reader_fails_on_garbled_value():
    garbled = OUTPUT.replace("-2.100000e-04", "failed")
    with pytest.raises(MeasurementError, match="garbled"):
        read_results(garbled, ["cell_0_1"])


def test_reader_fails_on_contradicting_value():
    twice = OUTPUT + "points = 17\n"
    with pytest.raises(MeasurementError, match="twice"):
        read_results(twice, ["points"])


# ============================================================================
# Waveform helpers
# ============================================================================

def test_crossings_find_both_edges_of_a_ramp():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = numpy.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert crossings(time, value, 0.6) == pytest.approx([0.5])
    assert crossings(time, value, 0.6, rising=False) == pytest.approx([2.5])


def test_fall_after_sense_enable_is_measured_from_its_level():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    low = numpy.array([1.2, 1.0, 0.8, 0.9, 1.2])
    assert macro.fall_after(time, low, 1.0, 4.0) == pytest.approx(0.2)
    assert macro.fall_after(time, low, 2.0, 4.0) == pytest.approx(0.0)


# ============================================================================
# Pattern
# ============================================================================

def test_word_bits_sit_on_even_and_odd_columns():
    assert macro.word_cells(0b00110) == [(3, 2 * bit) for bit in range(8)]
    assert macro.word_cells(0b10011) == [(9, 2 * bit + 1) for bit in range(8)]


def test_every_read_toggles_every_q_bit():
    accesses = macro.pattern(macro.FASTEST_CHOSEN_CODE)
    macro.check_toggles(accesses, accesses[0].data ^ 0xFF)
    reads = [access for access in accesses if not access.write]
    assert {access.code for access in reads} == set(range(macro.FASTEST_CHOSEN_CODE, 8))


def test_a_read_that_repeats_its_word_is_refused():
    accesses = macro.pattern(macro.FASTEST_CHOSEN_CODE)
    repeated = accesses[:4] + [accesses[3]]
    with pytest.raises(ValueError, match="toggle"):
        macro.check_toggles(repeated, accesses[0].data ^ 0xFF)


def test_writes_flip_every_bit_of_their_word():
    for access in macro.pattern(macro.FASTEST_CHOSEN_CODE):
        if access.write:
            assert access.data ^ macro.initial_word(access.address) == 0xFF


def test_reads_cover_code_1_the_chosen_code_and_every_slower_one():
    assert macro.read_codes(1) == [1, 2, 3, 4, 5, 6, 7]
    assert macro.read_codes(4) == [1, 4, 5, 6, 7]
    assert macro.read_codes(7) == [1, 7]
    accesses = macro.pattern(4)
    macro.check_toggles(accesses, accesses[0].data ^ 0xFF)
    assert [a.code for a in accesses if not a.write][1:] == [1, 4, 5, 6, 7]


def test_a_chosen_code_outside_the_trim_range_is_refused():
    for code in (0, 8, -1):
        with pytest.raises(ValueError, match="chosen code"):
            macro.read_codes(code)
