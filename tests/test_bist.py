# ----------------------------------------------------------------------------
# test_bist.py  readers of the bist and flow benches
# ----------------------------------------------------------------------------
import pathlib

import pytest

from atalis_sram import bist, flow

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ============================================================================
# Fault list
# ============================================================================

FAULT_LIST = """
# header
fault  stuck    stuck-at
edit   mem[address] = value;
to     begin mem[address] = value; mem[5][3] = 1'b0; end

fault  rise     transition
edit   mem[address] = value;
to     mem[address] = value & 8'hbf;

fault  decoder  address-decoder
edit   mem[address] = value;
to     mem[address ^ 5'd1] = value;
edit   q <= mem[addr];
to     q <= mem[addr ^ 5'd1];

fault  couple   coupling
edit   mem[address] = value;
to     begin mem[address] = value; mem[9] = 8'h00; end

fault  within   coupling
edit   mem[address] = value;
to     mem[address] = value | 8'h02;
miss   not sensitized by solid backgrounds
"""


def test_fault_list_reads_every_entry():
    faults = bist.parse_faults(FAULT_LIST)
    assert [fault.name for fault in faults] == ["stuck", "rise", "decoder", "couple", "within"]
    assert faults[2].edits == [
        ("mem[address] = value;", "mem[address ^ 5'd1] = value;"),
        ("q <= mem[addr];", "q <= mem[addr ^ 5'd1];"),
    ]
    assert faults[4].miss == "not sensitized by solid backgrounds"
    assert not faults[0].miss


@pytest.mark.parametrize("broken", [
    FAULT_LIST.replace("to     mem[address] = value & 8'hbf;\n", ""),
    FAULT_LIST.replace("fault  rise     transition", "fault  rise     transit"),
    FAULT_LIST.replace("fault  couple", "fault  stuck"),
    FAULT_LIST.replace("edit   mem[address] = value;\nto     begin mem[address] = value; mem[9]", "to     begin mem[address] = value; mem[9]"),
    FAULT_LIST.replace("fault  couple   coupling", "fault  couple   coupling\nmiss   listed miss"),
    FAULT_LIST + "flip   something\n",
    "edit mem[address] = value;\n" + FAULT_LIST,
])
def test_fault_list_garbled_fails(broken):
    with pytest.raises(bist.BenchError):
        bist.parse_faults(broken)


def test_the_project_list_covers_every_kind():
    faults = bist.parse_faults((ROOT / bist.FAULTS).read_text())
    for kind in bist.KINDS:
        assert sum(fault.kind == kind and not fault.miss for fault in faults) >= 3


def test_edit_must_occur_exactly_once():
    source = "a = b;\nc = d;\n"
    assert bist.apply_edits(source, [("c = d;", "c = ~d;")]) == "a = b;\nc = ~d;\n"
    with pytest.raises(bist.BenchError):
        bist.apply_edits(source, [("e = f;", "e = ~f;")])
    with pytest.raises(bist.BenchError):
        bist.apply_edits(source + "c = d;\n", [("c = d;", "c = ~d;")])


def test_project_edits_all_apply_to_the_model():
    model = (ROOT / bist.MODEL).read_text()
    for fault in bist.parse_faults((ROOT / bist.FAULTS).read_text()):
        assert bist.apply_edits(model, fault.edits) != model


# ============================================================================
# Result lines and judgement
# ============================================================================

CLEAN = ("bist_tb: finished 1 cycles 322 done 1 fail 0 accesses 320 "
         "sequence_errors 0 hold_errors 0 failed_reads 0")
RESET = "bist_reset_tb: checks 5 unknown_outputs 2 nonzero_outputs 0 setup_errors 0"


def run_line(**changes):
    fields = dict(finished=1, cycles=322, done=1, fail=0, accesses=320,
                  sequence_errors=0, hold_errors=0, failed_reads=0)
    fields.update(changes)
    return "bist_tb: " + " ".join(f"{name} {value}" for name, value in fields.items())


def test_run_line_known_answer():
    run = bist.read_run("noise\n" + CLEAN + "\n$finish called\n")
    assert run.passed and not run.flagged
    assert (run.cycles, run.accesses, run.failed_reads) == (322, 320, 0)
    flagged = bist.read_run(run_line(fail=1, failed_reads=3))
    assert flagged.flagged and not flagged.passed and flagged.failed_reads == 3


def test_unknown_fail_or_unfinished_run_is_neither():
    for run in (bist.read_run(run_line(fail="x")), bist.read_run(run_line(finished=0, done=0, fail=1))):
        assert not run.flagged and not run.passed


@pytest.mark.parametrize("output", ["", CLEAN.replace("cycles 322", "cycles"), CLEAN + "\n" + CLEAN,
                                    CLEAN.replace("bist_tb:", "bist:")])
def test_run_line_missing_or_garbled_fails(output):
    with pytest.raises(bist.BenchError):
        bist.read_run(output)


def test_reset_line():
    reset = bist.read_reset(RESET)
    assert (reset.unknown_outputs, reset.nonzero_outputs, reset.setup_errors) == (2, 0, 0)
    with pytest.raises(bist.BenchError):
        bist.read_reset(RESET.replace("checks 5", "checks 4"))
    with pytest.raises(bist.BenchError):
        bist.read_reset(RESET.replace("unknown_outputs 2 ", ""))


def test_failures_count_each_check():
    faults = bist.parse_faults(FAULT_LIST)
    clean, reset = bist.read_run(CLEAN), bist.read_reset(RESET)
    caught, missed = bist.read_run(run_line(fail=1)), bist.read_run(CLEAN)
    good = [(fault, missed if fault.miss else caught) for fault in faults]
    assert bist.failures(clean, reset, good) == 0

    # an unlisted miss, and a listed miss that was caught
    bad = [(fault, missed if not fault.miss else caught) for fault in faults]
    assert bist.failures(clean, reset, bad) == len(faults)

    assert bist.failures(bist.read_run(run_line(fail=1)), reset, good) == 1
    assert bist.failures(bist.read_run(run_line(failed_reads=1)), reset, good) == 1
    assert bist.failures(bist.read_run(run_line(finished=0, done=0)), reset, good) == 1
    assert bist.failures(bist.read_run(run_line(sequence_errors=4)), reset, good) == 1
    assert bist.failures(bist.read_run(run_line(accesses=319)), reset, good) == 1
    assert bist.failures(bist.read_run(run_line(hold_errors=1)), reset, good) == 1
    assert bist.failures(clean, bist.read_reset(RESET.replace("nonzero_outputs 0", "nonzero_outputs 3")), good) == 1


# ============================================================================
# Reset test on a controller with an unreset register
# ============================================================================

def test_reset_test_counts_unreset_address(tmp_path):
    source = (ROOT / bist.CONTROLLER).read_text()
    broken = source.replace("            addr    <= 5'd0;\n            ce      <= 1'b0;", "            ce      <= 1'b0;", 1)
    assert broken != source
    (tmp_path / "march_cminus.sv").write_text(broken)
    output = bist.simulate(tmp_path, "bist_reset_tb", [tmp_path / "march_cminus.sv", ROOT / bist.TESTBENCH])
    assert bist.read_reset(output).unknown_outputs == 5

    output = bist.simulate(tmp_path / "intact", "bist_reset_tb", [ROOT / bist.CONTROLLER, ROOT / bist.TESTBENCH])
    assert bist.read_reset(output).unknown_outputs == 0


# ============================================================================
# Flow reports
# ============================================================================

def report(first: str, second: str) -> str:
    return f"""
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 4.88

==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Path Group: asynchronous
Corner: fast
                                  {first}   slack (MET)

Path Group: clk
Corner: slow
                                  {second}   slack (VIOLATED)

==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
Path Group: clk
Corner: slow
                                  7.04   slack (MET)
"""


def test_worst_slack_in_both_orders():
    assert flow.worst_slack(report("0.15", "-0.06"), "finish report_checks -path_delay min") == -0.06
    assert flow.worst_slack(report("-0.06", "0.15"), "finish report_checks -path_delay min") == -0.06
    assert flow.worst_slack(report("0.15", "0.06"), "finish report_checks -path_delay max") == 7.04


@pytest.mark.parametrize("text", [
    report("0.15", "0.06").replace("Corner: fast", "Corner: typ"),
    report("0.15", "0.06").replace("Corner: fast\n", "").replace("Corner: slow\n", ""),
    report("0.15", "0.06").replace("finish report_checks -path_delay min", "finish report_checks"),
    report("0.15", "0.06").replace("0.15   slack (MET)", "slack (MET)").replace("0.06   slack", "slack"),
])
def test_worst_slack_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "finish report_checks -path_delay min")


ROUTE_LOG = """
[INFO DRT-0199]   Number of violations = 48.
[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0199]   Number of violations = {last}.
"""
DRC_ENTRY = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def test_route_violations_take_the_last_pass():
    assert flow.route_violations(ROUTE_LOG.format(last=0), "") == 0
    assert flow.route_violations(ROUTE_LOG.format(last=2), DRC_ENTRY * 2) == 2


@pytest.mark.parametrize("log, drc", [
    ("[INFO DRT-0180] Post processing.\n", ""),
    (ROUTE_LOG.format(last=0), DRC_ENTRY),
    (ROUTE_LOG.format(last=3), DRC_ENTRY),
])
def test_route_violations_missing_or_inconsistent_fail(log, drc):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, drc)


def test_derates_must_be_both_five_percent():
    flow.check_derates("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(flow.FlowError):
        flow.check_derates("set_timing_derate -early 0.9500\n")
    with pytest.raises(flow.FlowError):
        flow.check_derates("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n")
