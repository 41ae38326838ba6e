# ----------------------------------------------------------------------------
# test_characterize.py  netlist reading and composition of the characterization
# ----------------------------------------------------------------------------
import pathlib

import pytest

from atalis_sram import characterize as ch
from atalis_sram.bench import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CELL = CASES / "characterize_cell.spice"


# ============================================================================
# Netlist reading
# ============================================================================

@pytest.mark.parametrize("text, value", [
    ("0.640f", 0.64e-15), ("2.5082e-16", 2.5082e-16), ("30.0u", 30e-6), ("150a", 150e-18),
    ("1k", 1e3), ("2meg", 2e6), (".5p", 0.5e-12),
])
def test_spice_numbers(text, value):
    assert ch.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1.0x", "1e", "abc"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        ch.spice_number(text)


def test_cell_wire_sums_the_cells_own_capacitors():
    assert ch.cell_wire(str(CELL), "wl") == pytest.approx(0.45e-15)
    assert ch.cell_wire(str(CELL), "bl") == pytest.approx(0.30e-15)
    assert ch.cell_wire(str(CELL), "qb") == 0.0


def test_continued_device_line_is_joined():
    tokens = ch.element(CELL, "sram_cell", "X0")
    assert tokens[-1] == "l=0.4u"
    assert ch.device_copy(CELL, "sram_cell", "X0", "XN", "a b c d") == "XN a b c d sg13_lv_pmos w=0.15u l=0.4u"


def test_missing_subcircuit_or_element_fails():
    with pytest.raises(MeasurementError, match="not found"):
        ch.subckt_elements(CELL, "sram_tile")
    with pytest.raises(MeasurementError, match="not found"):
        ch.element(CELL, "sram_cell", "X9")


def test_column_wire_takes_other_lines_to_ground():
    lines = ch.array_column_wire(0, "bl", "blb")
    assert "CEDGE0 bl 0 0.144f" in lines
    assert "CNEXT0 blb 0 0.144f" in lines
    assert not any("CNEXT1 " in line for line in lines)


def test_footer_share_scales_the_switch():
    one = ch.footer_share(1)
    assert one[0] == "XSW avss fen 0 0 sg13_lv_nmos w=1.250u l=0.13u ng=1"
    replica = ch.footer_share(8)
    assert replica[0] == "XSW avss fen 0 0 sg13_lv_nmos w=10.000u l=0.13u ng=3"
    assert replica[-1] == "XLFEN 0 fen 0 0 sg13_lv_nmos w=20.000u l=0.13u"


# ============================================================================
# Composition
# ============================================================================

def timing(first_replica, repeat_replica, first_wordline, repeat_wordline):
    control = {
        "clock_wordline_first": first_wordline, "clock_replica_first": 0.79, "detector_sense_first": 0.17,
        "clock_wordline_repeat": repeat_wordline, "clock_replica_repeat": 0.76, "detector_sense_repeat": 0.16,
    }
    replica = {}
    for code in ch.CODES:
        replica[f"replica_detector_first_{code}"] = first_replica + 0.01 * code
        replica[f"replica_detector_repeat_{code}"] = repeat_replica + 0.01 * code
    return control, replica


def test_sense_timing_known_answer():
    clock_sense, after = ch.sense_timing(*timing(0.15, 0.14, 0.82, 0.80))
    assert clock_sense["first"][0] == pytest.approx(1.11)
    assert clock_sense["repeat"][7] == pytest.approx(1.13)
    assert after[0] == pytest.approx(0.26)
    assert after[7] == pytest.approx(0.33)


def test_sense_timing_takes_the_closer_state_in_both_orders():
    _, after = ch.sense_timing(*timing(0.15, 0.14, 0.82, 0.80))
    assert after[0] == pytest.approx(1.06 - 0.80)
    _, after = ch.sense_timing(*timing(0.15, 0.24, 0.89, 0.80))
    assert after[0] == pytest.approx(1.11 - 0.89)


def test_access_takes_the_slower_state_in_both_orders():
    clock_sense, _ = ch.sense_timing(*timing(0.15, 0.14, 0.82, 0.80))
    access = ch.access_times(clock_sense, [0.36] * 8)
    assert access[0] == pytest.approx(1.11 + 0.36)
    clock_sense, _ = ch.sense_timing(*timing(0.15, 0.24, 0.82, 0.80))
    access = ch.access_times(clock_sense, [0.36 + 0.01 * code for code in ch.CODES])
    assert access[3] == pytest.approx(0.76 + 0.27 + 0.16 + 0.39)


def test_missing_replica_code_fails():
    control, replica = timing(0.15, 0.14, 0.82, 0.80)
    del replica["replica_detector_repeat_5"]
    with pytest.raises(KeyError):
        ch.sense_timing(control, replica)


def test_column_result_takes_smaller_split_and_slower_q_in_both_orders():
    assert ch.column_result([(1, 0.60, 0.35), (0, -0.58, 0.37)]) == pytest.approx((0.58, 0.37))
    assert ch.column_result([(0, -0.61, 0.34), (1, 0.57, 0.36)]) == pytest.approx((0.57, 0.36))


def test_split_of_the_wrong_sign_stays_negative():
    assert ch.column_result([(1, -0.05, 0.35), (0, -0.58, 0.37)])[0] == pytest.approx(-0.05)


def test_column_result_needs_both_reads():
    with pytest.raises(MeasurementError, match="read of 1 and one of 0"):
        ch.column_result([(1, 0.60, 0.35), (1, 0.58, 0.37)])


# ============================================================================
# Parameter file and inputs
# ============================================================================

RESULT = ch.Characterization(vdd=1.08, access_ns=tuple(1.8 + 0.0164 * c for c in ch.CODES),
                             split_mv=tuple(500.0 + 23.4 * c for c in ch.CODES), snm_mv=213.94,
                             events={}, cpu_s=40.0)


def test_parameter_file_rows(tmp_path):
    path = tmp_path / "parameters.txt"
    ch.write_parameters(path, "tt", 1080, RESULT)
    ch.write_parameters(path, "ss_cold", 1080, RESULT)
    lines = path.read_text().splitlines()
    assert lines[0] == ch.HEADER
    assert len(lines) == 17
    assert lines[2].split() == ["tt", "1080", "1", "1.816", "523.4", "213.9"]
    assert lines[16].split()[:3] == ["ss_cold", "1080", "7"]


def test_parameter_file_rejects_a_corner_that_is_no_column(tmp_path):
    with pytest.raises(ValueError, match="corner name"):
        ch.write_parameters(tmp_path / "parameters.txt", "tt hot", 1080, RESULT)


def test_missing_butterfly_fails(tmp_path):
    with pytest.raises(MeasurementError, match="read SNM"):
        ch.read_snm(tmp_path, 1.08)


def test_start_line_on_a_missing_node_fails(tmp_path):
    (tmp_path / "column.log").write_text("Warning : IC on non-existent node - xc0.qb, ignored\n")
    with pytest.raises(MeasurementError, match="does not exist"):
        ch.check_log(tmp_path, "column")


def test_loads_are_summed_by_model_and_length():
    lines = ch.load("DET", "det", "vdd", [(ch.CONTROL, "timing_control", device, 1)
                                          for device in ("XPX1", "XPE1", "XPL1")])
    assert lines == ["XLDET0 vdd det vdd vdd sg13_lv_pmos w=1.200u l=0.13u",
                     "XLDET1 vdd det vdd vdd sg13_lv_pmos w=0.150u l=0.35u"]
