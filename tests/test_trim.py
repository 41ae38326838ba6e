# ----------------------------------------------------------------------------
# test_trim.py  production trim and March C- runs on the model
# ----------------------------------------------------------------------------
import pathlib
import shutil

import pytest

from atalis_sram import model, trim
from atalis_sram.characterize import Characterization, write_parameters
from atalis_sram.march import MarchError, read_march, run_march

CASES = pathlib.Path(__file__).resolve().parent / "cases"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")

RESULT = """\
march_reads = 160
march_failures = 0
march_done = 1
"""


# ============================================================================
# Trim on the model
# ============================================================================

@needs_icarus
def test_known_answer_takes_first_passing_code_plus_guard(tmp_path):
    assert trim.choose_code(tmp_path, CASES / "trim_known.txt", "tt", 1080) == 3


@needs_icarus
def test_corner_rows_are_kept_apart(tmp_path):
    assert trim.choose_code(tmp_path, CASES / "trim_known.txt", "ss_cold", 1080) == 1


@needs_icarus
def test_supply_rows_are_kept_apart(tmp_path):
    with pytest.raises(trim.TrimError, match="no trim code"):
        trim.choose_code(tmp_path, CASES / "trim_known.txt", "tt", 1200)


@needs_icarus
def test_no_passing_code_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no trim code"):
        trim.choose_code(tmp_path, CASES / "trim_none.txt", "tt", 1080)


@needs_icarus
def test_code_7_first_leaves_no_guard_step(tmp_path):
    with pytest.raises(trim.TrimError, match="guard step"):
        trim.choose_code(tmp_path, CASES / "trim_code7.txt", "tt", 1080)


@needs_icarus
def test_missing_corner_fails(tmp_path):
    with pytest.raises(MarchError, match="no code 0"):
        trim.choose_code(tmp_path, CASES / "trim_known.txt", "nocorner", 1080)


@needs_icarus
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MarchError, match="cannot open"):
        trim.choose_code(tmp_path, tmp_path / "absent.txt", "tt", 1080)


@needs_icarus
def test_command_prints_chosen_code(tmp_path, capsys):
    assert trim.main([str(CASES / "trim_known.txt"), "--corner", "tt", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "chosen_code = 3\n"


@needs_icarus
def test_command_exits_non_zero_without_a_code(tmp_path, capsys):
    assert trim.main([str(CASES / "trim_code7.txt"), "--corner", "tt", "--folder", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert "chosen_code" not in captured.out
    assert "guard step" in captured.err


# ============================================================================
# March counts
# ============================================================================

@needs_icarus
def test_every_read_fails_at_a_failing_code(tmp_path):
    assert run_march(tmp_path, CASES / "trim_known.txt", "tt", 1080, 0) == 160
    assert run_march(tmp_path, CASES / "trim_known.txt", "tt", 1080, 1) == 160
    assert run_march(tmp_path, CASES / "trim_known.txt", "tt", 1080, 2) == 0


@needs_icarus
def test_written_parameters_are_read_by_the_model(tmp_path):
    split = (60.0, 91.0, 120.0, 150.0, 180.0, 210.0, 240.0, 270.0)
    access = (1.5, 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2)
    result = Characterization(vdd=1.08, access_ns=access, split_mv=split, snm_mv=150.0, events={}, cpu_s=0.0)
    path = tmp_path / "parameters.txt"
    write_parameters(path, "tt", 1080, result)
    assert run_march(tmp_path, path, "tt", 1080, 0) == 160
    assert run_march(tmp_path, path, "tt", 1080, 1) == 0
    assert trim.choose_code(tmp_path, path, "tt", 1080) == 2


@needs_icarus
def test_model_bench_marches_at_the_chosen_and_slower_codes(tmp_path):
    assert model.march_at_trim(tmp_path, CASES / "trim_known.txt", "tt") == (3, 0)


@needs_icarus
def test_model_bench_marches_at_every_code_without_a_chosen_one(tmp_path):
    assert model.march_at_trim(tmp_path, CASES / "trim_none.txt", "tt") == (None, 8 * 160)
    assert model.march_at_trim(tmp_path, CASES / "trim_code7.txt", "tt") == (None, 7 * 160)


# ============================================================================
# Output reader
# ============================================================================

def test_reader_returns_failure_count():
    assert read_march(RESULT.replace("failures = 0", "failures = 17")) == 17


def test_reader_fails_on_missing_line():
    with pytest.raises(MarchError, match="march_failures missing"):
        read_march(RESULT.replace("march_failures = 0\n", ""))


def test_reader_fails_on_empty_output():
    with pytest.raises(MarchError, match="missing"):
        read_march("")


def test_reader_fails_on_garbled_value():
    with pytest.raises(MarchError, match="garbled"):
        read_march(RESULT.replace("failures = 0", "failures = x"))


def test_reader_fails_on_negative_value():
    with pytest.raises(MarchError, match="garbled"):
        read_march(RESULT.replace("failures = 0", "failures = -1"))


def test_reader_fails_when_done_is_not_reached():
    with pytest.raises(MarchError, match="never reached done"):
        read_march(RESULT.replace("done = 1", "done = 0"))


def test_reader_fails_on_short_march():
    with pytest.raises(MarchError, match="reads"):
        read_march(RESULT.replace("reads = 160", "reads = 0"))


def test_reader_fails_on_repeated_line():
    with pytest.raises(MarchError, match="twice"):
        read_march(RESULT + "march_failures = 3\n")


def test_parameter_rows_need_every_code(tmp_path):
    result = Characterization(vdd=1.08, access_ns=(1.5,) * 7, split_mv=(100.0,) * 8, snm_mv=150.0,
                              events={}, cpu_s=0.0)
    with pytest.raises(ValueError, match="every code"):
        write_parameters(tmp_path / "parameters.txt", "tt", 1080, result)
