# ----------------------------------------------------------------------------
# test_macro.py  result reader and pattern of the macro bench
# ----------------------------------------------------------------------------
import numpy
import pytest

from atalis_sram import bench, macro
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
    words = {}
    for access in macro.pattern(macro.FASTEST_CHOSEN_CODE, 3.0):
        if access.write:
            before = words.get(access.address, macro.initial_word(access.address))
            assert access.data ^ before == 0xFF
            words[access.address] = access.data


def test_reads_cover_code_1_the_chosen_code_and_every_slower_one():
    assert macro.read_codes(1) == [1, 2, 3, 4, 5, 6, 7]
    assert macro.read_codes(4) == [1, 4, 5, 6, 7]
    assert macro.read_codes(7) == [1, 7]
    accesses = macro.pattern(4, 3.0)
    macro.check_toggles(accesses, accesses[0].data ^ 0xFF)
    relaxed = [a.code for a in accesses if not a.write and a.period == macro.PERIOD_NS]
    fast = [a.code for a in accesses if not a.write and a.period == 3.0]
    assert relaxed[1:] == [4, 5, 6, 7, 1]
    assert fast == [4, 5, 6, 7]
    accesses = macro.pattern(1, 3.0)
    assert [a.code for a in accesses if not a.write and a.period == 3.0] == [1, 2, 3, 4, 5, 6, 7]


def test_each_fast_read_follows_its_own_write():
    accesses = macro.pattern(2, 3.0)
    fast = [a for a in accesses if a.period == 3.0]
    assert len(fast) == 2 * len(range(2, 8))
    for write, read in zip(fast[::2], fast[1::2]):
        assert write.write and not read.write
        assert (write.address, write.data, write.code) == (read.address, read.data, read.code)


def test_edges_follow_each_access_period():
    accesses = [macro.Access(False, 6, 0x55, 1), macro.Access(True, 6, 0xaa, 1, 2.5)]
    assert macro.edge_times_ns(accesses) == pytest.approx([1.0, 7.0, 9.5])


def test_a_chosen_code_outside_the_trim_range_is_refused():
    for code in (0, 8, -1):
        with pytest.raises(ValueError, match="chosen code"):
            macro.read_codes(code)


# ============================================================================
# Minimum-cycle table
# ============================================================================

TABLE = """# corner  chosen_code  cycle_chosen_ns  cycle_code7_ns  cycle_ns
tt        2            2.412            2.530           2.530
ss_cold   1            3.105            3.010           3.105
"""


def test_minimum_cycle_is_the_longest_row(tmp_path):
    path = tmp_path / "minimum_cycle.txt"
    path.write_text(TABLE)
    assert bench.minimum_cycle(path) == pytest.approx(3.105)
    path.write_text(TABLE.replace("3.105            3.010           3.105", "2.105            2.010           2.105"))
    assert bench.minimum_cycle(path) == pytest.approx(2.530)
    assert bench.minimum_cycle_rows(path)["tt"]["chosen_code"] == 2


@pytest.mark.parametrize("row", [
    "ff_hot 3 2.1 2.2\n",
    "ff_hot 3 2.1 2.2 2.1\n",
    "ff_hot x 2.1 2.2 2.2\n",
    "ff_hot 3 2.1 -2.2 2.1\n",
    "tt 3 2.1 2.2 2.2\n",
])
def test_a_garbled_or_inconsistent_row_fails(tmp_path, row):
    path = tmp_path / "minimum_cycle.txt"
    path.write_text(TABLE + row)
    with pytest.raises(MeasurementError, match="minimum cycle"):
        bench.minimum_cycle(path)


def test_a_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="minimum cycle"):
        bench.minimum_cycle(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("# corner\n")
    with pytest.raises(MeasurementError, match="no row"):
        bench.minimum_cycle(tmp_path / "empty.txt")


CORNERS = """[[corner]]
name = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ss_cold"
vdd = 1.08
temp = -20
"""


def test_corner_cycle_reads_the_corner_own_row_at_its_own_supply_and_temperature(tmp_path):
    path, corners = tmp_path / "minimum_cycle.txt", tmp_path / "corners.toml"
    path.write_text(TABLE)
    corners.write_text(CORNERS)
    assert bench.corner_cycle("tt", 1.2, 27, path, corners) == pytest.approx(2.530)
    assert bench.corner_cycle("ss_cold", 1.08, -20, path, corners) == pytest.approx(3.105)


def test_corner_cycle_takes_the_longest_row_at_a_crossing(tmp_path):
    path, corners = tmp_path / "minimum_cycle.txt", tmp_path / "corners.toml"
    path.write_text(TABLE)
    corners.write_text(CORNERS)
    assert bench.corner_cycle("tt", 1.08, 27, path, corners) == pytest.approx(3.105)
    assert bench.corner_cycle("tt", 1.2, 85, path, corners) == pytest.approx(3.105)


def test_corner_cycle_fails_without_the_corner(tmp_path):
    path, corners = tmp_path / "minimum_cycle.txt", tmp_path / "corners.toml"
    path.write_text(TABLE)
    corners.write_text(CORNERS)
    with pytest.raises(MeasurementError, match="no row for corner"):
        bench.corner_cycle("nocorner", 1.2, 27, path, corners)
    path.write_text(TABLE + "ff_hot 3 2.1 2.2 2.2\n")
    with pytest.raises(MeasurementError, match="not one corner"):
        bench.corner_cycle("ff_hot", 1.32, 85, path, corners)
