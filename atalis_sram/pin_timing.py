# ----------------------------------------------------------------------------
# pin_timing.py  setup, hold, clock to q and cycle time
# ----------------------------------------------------------------------------
"""Pin timing of atalis_sram32x8 against clk.

Setup and hold come from block decks: each input register with the blocks
that its outputs drive. A data change is met when the register captures the
new value and every output it drives reaches half supply no more than
PUSHOUT later than with the data settled long before the edge. Clock to q and
the minimum cycle come from the whole macro, at the code that the production
trim chooses on the model and at code 7, which loads the replica most; the
longer is the corner's minimum cycle. One more run at BELOW_SHARE of it
shows which access fails first.
"""

import argparse
import dataclasses
import os
import resource
import sys

from atalis_sram.bench import (
    BITS, COLUMNS, CONTROL_CLOCK_FF, FLOP_CLOCK_FF, FLOPS, ROWS, MeasurementError, cell_names, control_latches,
    crossings, environment, final_cell_measures, hold_high,
    includes, macro_ports, read_results, read_waves, run_ngspice, run_ngspice_klu_first,
)
from atalis_sram.macro import (
    SLOWEST_CODE, Access, check_toggles, expected_array, initial_word, model_code, pin_levels, probes,
    start_state, word_cells,
)

# ============================================================================
# Settings
# ============================================================================

EDGE_PS      = 60.0     # source ramp of clk and every data pin
SOURCE_OHMS  = 1000     # data and control pins
Q_LOAD_FF    = 10.0     # each q pin
CLOCK_WIRE_FF = 15.0    # clock spine of the top level

PUSHOUT      = 0.10     # allowed growth of clock to output
SETTLED      = 0.10     # output within this share of the supply of its rail at the end

# register runs, in ns from the clock source's edge
REGISTER_EDGE_NS = 1.2
REGISTER_STOP_NS = 2.4
REGISTER_STEP_PS = 5.0
REACH_NS         = 0.8
LATE_NS          = 0.4
REGISTER_STEPS   = 8

# whole-macro runs
FIRST_EDGE_NS    = 1.0
RELAXED_PERIOD_NS = 6.0
MACRO_STEP_PS    = 20.0
CYCLE_STEPS      = 7
MIN_SPLIT_MV     = 60.0
BELOW_SHARE      = 0.8

# rows 3, 9 and 12 hold the same word at the start and sit in different predecode groups
ADDRESS_STANDBY = 0b00110
ADDRESS_WRITE   = 0b10010
ADDRESS_OTHER   = 0b11001


# ============================================================================
# Decks of the input registers
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Register:
    """An input register, the blocks it drives and the nodes that show its state.

    outputs lists (node, follows) pairs: follows is True for a node that goes
    high when the register captures a 1.
    """
    name: str
    pins: tuple
    outputs: tuple
    slaves: tuple
    body: tuple

    def clock_load(self) -> str:
        # Registers outside the deck load the clock pin as capacitors; the
        # edges are printed with the figures.
        flops = sum(line.split()[-1] == "input_flop" for line in self.body)
        control = any(line.split()[-1] == "timing_control" for line in self.body)
        load = (len(FLOPS) - flops) * FLOP_CLOCK_FF + (0 if control else CONTROL_CLOCK_FF)
        return f"CREG clk 0 {load:.2f}f"


def ties(levels: dict):
    """Static inputs, each through the pin resistance from a rail."""
    lines = []
    for net, level in levels.items():
        lines.append(f"Rtie_{net} {'vdd' if level else '0'} {net} {SOURCE_OHMS}")
    return lines


def control_instance():
    return [
        "XCTL clk ce weq a0q a0qb det pcb spcb fen wlenb rwl arm sae rdb0 rdb1 wr0 wr1 wlvdd vdd 0 "
        "timing_control",
        "CWLV wlvdd 0 20f",
    ]


def flop(name: str, pin: str, q: str, qb: str):
    return f"X{name} {pin} clk {q} {qb} vdd 0 input_flop"


def column_ios(count: int, pcb: str):
    lines = []
    for bit in range(count):
        lines.append(
            f"XIO{bit} bl{2 * bit} blb{2 * bit} bl{2 * bit + 1} blb{2 * bit + 1} rdb0 rdb1 wr0 wr1 "
            f"{pcb} d{bit}q d{bit}qb sa{bit} sab{bit} vdd 0 column_io")
    return lines


def bitline_ties(count: int):
    return ties({f"{side}{column}": 1 for column in range(2 * count) for side in ("bl", "blb")})


def registers():
    """Every input register, each with the blocks that its outputs drive."""
    precharge = [f"XPC{c} bl{c} blb{c} pcb vdd precharge" for c in range(COLUMNS)]
    ce = Register(
        "ce", ("ce",), (("xctl.actb", False),), ("xctl",),
        tuple(control_instance() + ["XFOOT avss fen vdd 0 array_footer", "CAVSS avss 0 50f"] + precharge
              + column_ios(BITS, "pcb")
              + ties({"weq": 0, "a0q": 0, "a0qb": 1, "det": 0})
              + ties({f"d{b}q": 0 for b in range(BITS)}) + ties({f"d{b}qb": 1 for b in range(BITS)})),
    )
    we = Register(
        "we", ("we",), (("weq", True),), ("xfwe",),
        tuple([flop("FWE", "we", "weq", "weqb")] + control_instance()
              + ties({"ce": 0, "a0q": 0, "a0qb": 1, "det": 0})),
    )
    addr0 = Register(
        "addr0", ("addr0",), (("a0q", True), ("a0qb", False)), ("xfa0",),
        tuple([flop("FA0", "addr0", "a0q", "a0qb")] + control_instance()
              + ties({"ce": 0, "weq": 0, "det": 0})),
    )
    row = Register(
        "addr_row", tuple(f"addr{b}" for b in range(1, 5)),
        tuple((f"a{b}q{suffix}", suffix == "") for b in range(1, 5) for suffix in ("", "b")),
        tuple(f"xfa{b}" for b in range(1, 5)),
        tuple([flop(f"FA{b}", f"addr{b}", f"a{b}q", f"a{b}qb") for b in range(1, 5)]
              + ["XPRE a1q a1qb a2q a2qb a3q a3qb a4q a4qb pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd 0 predecoder"]),
    )
    din = Register(
        "din", ("din0",), (("d0q", True), ("d0qb", False)), ("xfd0",),
        tuple([flop("FD0", "din0", "d0q", "d0qb")] + column_ios(1, "pcb")
              + ties({"pcb": 0, "rdb0": 1, "rdb1": 1, "wr0": 0, "wr1": 0}) + bitline_ties(1)),
    )
    return [ce, we, addr0, row, din]


def clock_driver(vdd: float, edges_ns, period_ns: float):
    """The clock source through two inverters onto the clk pin and its spine."""
    points = [(0.0, 0.0)]
    ramp = EDGE_PS / 1000
    for rise in edges_ns:
        fall = rise + period_ns / 2
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    text = " ".join(f"{t:.4f}n {v:.4f}" for t, v in points)
    return [
        f"Vclk clks 0 pwl({text})",
        "XPC1 clkn clks vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "XNC1 clkn clks 0 0 sg13_lv_nmos w=1u l=0.13u",
        "XPC2 clk clkn vdd vdd sg13_lv_pmos w=4u l=0.13u",
        "XNC2 clk clkn 0 0 sg13_lv_nmos w=2u l=0.13u",
        f"CCLK clk 0 {CLOCK_WIRE_FF}f",
    ]


def step_pwl(first: float, second: float, at_ns: float, vdd: float) -> str:
    ramp = EDGE_PS / 1000
    return (f"pwl(0 {first * vdd:.4f} {at_ns - ramp / 2:.4f}n {first * vdd:.4f} "
            f"{at_ns + ramp / 2:.4f}n {second * vdd:.4f})")


def register_deck(register: Register, old: int, new: int, change_ns: float, mode: str,
                  vdd: float, header: str, netlist: str) -> str:
    """One capture: the slaves start holding old, the edge must take new.

    In mode "setup" the pins move from old to new at change_ns from the edge;
    in mode "hold" they hold new from the start and return to old then.
    """
    at = REGISTER_EDGE_NS + change_ns
    first, second = (old, new) if mode == "setup" else (new, old)
    lines = [f"{register.name} register, {mode}, {old} to {new}"]
    lines += [f".include {header}", f".include {netlist}", "", f"Vdd vdd 0 {vdd}", ""]
    # one edge; the clock stays high to the end of the run
    lines += clock_driver(vdd, [REGISTER_EDGE_NS], 2 * (REGISTER_EDGE_NS + REGISTER_STOP_NS))
    lines.append("")
    for pin in register.pins:
        lines.append(f"V{pin} {pin}s 0 {step_pwl(first, second, at, vdd)}")
        lines.append(f"R{pin} {pin}s {pin} {SOURCE_OHMS}")
    lines += [register.clock_load(), ""] + list(register.body) + [""]

    # slave holding old; the input flop's q is the inverse of its slave node s,
    # the active flop's act the same as its sb
    for slave in register.slaves:
        high, low = (f"{slave}.s", f"{slave}.sb") if old == 0 else (f"{slave}.sb", f"{slave}.s")
        lines += hold_high(high, low, vdd)
    if any(line.startswith("XCTL ") for line in register.body):
        lines += control_latches(vdd, armed="xctl" in register.slaves and old == 1)

    nodes = ["clk"] + list(register.pins) + [node for node, _ in register.outputs]
    vectors = " ".join(f"v({node})" for node in nodes)
    stop = REGISTER_EDGE_NS + REGISTER_STOP_NS
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran {REGISTER_STEP_PS}p {stop}n 0 {REGISTER_STEP_PS}p",
        f"wrdata register.dat {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ============================================================================
# Capture criterion
# ============================================================================

def output_delay(time, values, edge: float, rising: bool, vdd: float):
    """Clock edge to the output's one half-supply crossing, or None.

    The output must cross once, in the expected direction, after the edge,
    never cross back, and end within SETTLED of its rail.
    """
    after = time >= edge
    if after.sum() < 2:
        raise MeasurementError("no simulated point after the clock edge")
    t, v = time[after], values[after]
    wanted = crossings(t, v, vdd / 2, rising)
    unwanted = crossings(t, v, vdd / 2, not rising)
    end = v[-1] / vdd
    settled = end > 1 - SETTLED if rising else end < SETTLED
    if len(wanted) != 1 or len(unwanted) or not settled:
        return None
    return float(wanted[0] - edge)


def pin_edge(time, values, vdd: float, rising: bool) -> float:
    """The one half-supply crossing of a pin."""
    edges = crossings(time, values, vdd / 2, rising)
    if len(edges) != 1:
        raise MeasurementError(f"expected one {'rising' if rising else 'falling'} edge, found {len(edges)}")
    return float(edges[0])


@dataclasses.dataclass(frozen=True)
class Capture:
    delays: tuple       # clock to each output, None where not captured
    clock: float        # clk at half supply
    data_first: float   # earliest data pin at half supply
    data_last: float    # latest
    clock_transition: float


def read_capture(register: Register, old: int, new: int, mode: str, time, vectors, vdd: float) -> Capture:
    pins = len(register.pins)
    clock = pin_edge(time, vectors[0], vdd, True)
    data_rising = (new > old) if mode == "setup" else (old > new)
    data = [pin_edge(time, vectors[1 + k], vdd, data_rising) for k in range(pins)]
    delays = []
    for index, (_, follows) in enumerate(register.outputs):
        rising = bool(new) == follows
        delays.append(output_delay(time, vectors[1 + pins + index], clock, rising, vdd))
    return Capture(tuple(delays), clock, min(data), max(data), clock_transition(time, vectors[0], vdd))


def met(capture: Capture, reference: Capture) -> bool:
    """Captured, and no output later than PUSHOUT beyond its reference delay."""
    for delay, base in zip(capture.delays, reference.delays):
        if delay is None or delay > (1 + PUSHOUT) * base:
            return False
    return True


def bisect(trial, good: float, bad: float, steps: int):
    """Last passing point and its result after steps halvings of [good, bad].

    trial(x) returns a result when x passes and None when it fails. Both ends
    are taken on trust, so a search in which no tried point failed, or none
    passed, did not bracket its boundary and raises MeasurementError.
    """
    result = None
    failed = False
    for _ in range(steps):
        middle = (good + bad) / 2
        outcome = trial(middle)
        if outcome is None:
            bad = middle
            failed = True
        else:
            good = middle
            result = outcome
    if result is None or not failed:
        raise MeasurementError(f"search did not bracket its boundary, ending between {good:.4g} and {bad:.4g}")
    return good, result


# ============================================================================
# Setup and hold
# ============================================================================

def capture_run(folder, register, old, new, change_ns, mode, vdd, header, netlist) -> Capture:
    name = f"{register.name}_{mode}_{old}{new}"
    run_ngspice(folder, name, register_deck(register, old, new, change_ns, mode, vdd, header, netlist))
    return read_register_run(folder / "register.dat", register, old, new, mode, vdd)


def read_register_run(path, register: Register, old: int, new: int, mode: str, vdd: float) -> Capture:
    count = 1 + len(register.pins) + len(register.outputs)
    time, vectors = read_waves(path, count)
    return read_capture(register, old, new, mode, time, vectors, vdd)


def characterize(folder, register: Register, vdd, header, netlist):
    """Setup and hold in s for a captured 1 and a captured 0, and the reference runs."""
    setups, holds, references = [], [], []
    for old, new in ((0, 1), (1, 0)):
        reference = capture_run(folder, register, old, new, -REACH_NS, "setup", vdd, header, netlist)
        if not met(reference, reference):
            raise MeasurementError(f"{register.name}: the register does not capture {new} with settled data")
        references.append(reference)

        def trial(change, mode):
            capture = capture_run(folder, register, old, new, change, mode, vdd, header, netlist)
            return capture if met(capture, reference) else None

        _, setup = bisect(lambda x: trial(x, "setup"), -REACH_NS, LATE_NS, REGISTER_STEPS)
        _, hold = bisect(lambda x: trial(x, "hold"), REACH_NS, -LATE_NS, REGISTER_STEPS)
        setups.append(setup.clock - setup.data_last)
        holds.append(hold.data_first - hold.clock)
        delays = ", ".join(f"{1e9 * delay:.3f}" for delay in reference.delays)
        print(f"{register.name} {old} to {new}: setup {1e9 * setups[-1]:.4f} ns, hold {1e9 * holds[-1]:.4f} ns, "
              f"clock to outputs {delays} ns", file=sys.stderr)
    return setups, holds, references


#   pin     registers
PIN_REGISTERS = {
    "ce":   ("ce",),
    "we":   ("we",),
    "addr": ("addr0", "addr_row"),
    "din":  ("din",),
}


def pin_figures(setups: dict, holds: dict) -> dict:
    """Worst setup and hold in ns of each pin over its registers and both data values."""
    figures = {}
    for pin, names in PIN_REGISTERS.items():
        figures[f"{pin}_setup_ns"] = 1e9 * max(value for name in names for value in setups[name])
        figures[f"{pin}_hold_ns"] = 1e9 * max(value for name in names for value in holds[name])
    return figures


# ============================================================================
# Whole macro
# ============================================================================

def pattern(code: int):
    """Read from standby, write, read it back, read another row.

    Every read returns the complement of the one before it, and the write
    flips every cell of its word.
    """
    word = initial_word(ADDRESS_STANDBY)
    for address in (ADDRESS_WRITE, ADDRESS_OTHER):
        if initial_word(address) != word:
            raise ValueError(f"address {address:#x} does not start with the standby word")
    return [
        Access(False, ADDRESS_STANDBY, word, code),
        Access(True, ADDRESS_WRITE, word ^ 0xFF, code),
        Access(False, ADDRESS_WRITE, word ^ 0xFF, code),
        Access(False, ADDRESS_OTHER, word, code),
    ]


def edge_ns(index: int, period: float) -> float:
    return FIRST_EDGE_NS + index * period


def pin_pwl(levels, period: float, vdd: float) -> str:
    """A pin that changes half a period before each edge."""
    ramp = EDGE_PS / 1000
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        change = edge_ns(index, period) - period / 2
        points += [(change - ramp / 2, points[-1][1]), (change + ramp / 2, level)]
    return "pwl(" + " ".join(f"{t:.4f}n {v * vdd:.4f}" for t, v in points) + ")"


def macro_stop_ns(accesses, period: float) -> float:
    return round(edge_ns(len(accesses), period) + 0.5, 4)


def cell_check_ns(accesses, period: float) -> float:
    # A measure at the run's last time point can fall outside it by rounding,
    # so the cells are read a little earlier.
    return round(macro_stop_ns(accesses, period) - 0.05, 4)


def macro_deck(accesses, period: float, vdd: float, header: str, netlist: str) -> str:
    count = len(accesses)
    initial_q = accesses[0].data ^ 0xFF
    check_toggles(accesses, initial_q)

    pins = pin_levels(accesses)
    codes = {a.code for a in accesses}
    if len(codes) != 1:
        raise ValueError("the pattern must hold one trim code")
    code = codes.pop()

    lines = [f"atalis_sram32x8 cycle at {period:.4f} ns"] + includes(header, netlist) + ["", f"Vdd vdd 0 {vdd}", ""]
    lines += clock_driver(vdd, [edge_ns(k, period) for k in range(count + 1)], period)[:-1]
    lines.append("")
    for name, levels in pins.items():
        lines.append(f"V{name} {name}s 0 {pin_pwl(levels, period, vdd)}")
        lines.append(f"R{name} {name}s {name} {SOURCE_OHMS}")
    lines += ties({f"trim{bit}": (code >> bit) & 1 for bit in range(3)})
    lines += ["", f"XM {macro_ports()} atalis_sram32x8", ""]
    lines += [f"CQ{bit} q{bit} 0 {Q_LOAD_FF}f" for bit in range(BITS)]

    lines += start_state(initial_q, vdd)

    vectors = " ".join(f"v({name})" for name in probes()[:MACRO_VECTORS])
    cells = " ".join(f"v(xm.xarr.q{r}_{c})" for r in range(ROWS) for c in range(COLUMNS))
    stop = macro_stop_ns(accesses, period)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save {vectors} {cells}",
        f"tran {MACRO_STEP_PS}p {stop:.4f}n",
        f"wrdata cycle.dat {vectors}",
        "let points = length(time)",
        'echo "points = $&points"',
    ]
    lines += final_cell_measures(cell_check_ns(accesses, period))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


MACRO_VECTORS = 2 + BITS + 2 * COLUMNS


@dataclasses.dataclass
class CycleResult:
    failures: list
    access_ns: float
    split_mv: float


def evaluate_cycle(accesses, time, vectors, vdd: float, final_cells) -> CycleResult:
    """Check every access of a run and the array at its end.

    A read must give exactly one sense-enable pulse before the next edge, a
    split of at least MIN_SPLIT_MV at it, and every q bit at its new level,
    reached in one crossing, by the next edge. A write gives no pulse.
    """
    import numpy

    clk, sae = vectors[0], vectors[1]
    q = vectors[2:2 + BITS]
    bl = vectors[2 + BITS:2 + BITS + COLUMNS]
    blb = vectors[2 + BITS + COLUMNS:2 + BITS + 2 * COLUMNS]
    half = vdd / 2
    edges = crossings(time, clk, half)
    if len(edges) != len(accesses) + 1:
        raise MeasurementError(f"{len(edges)} clock edges, expected {len(accesses) + 1}")
    pulses_all = crossings(time, sae, half)

    failures = []
    access = 0.0
    split = float("inf")
    for index, item in enumerate(accesses):
        start, stop = edges[index], edges[index + 1]
        pulses = pulses_all[(pulses_all > start) & (pulses_all < stop)]
        if item.write:
            if len(pulses):
                failures.append(f"access {index}: sense enable fired on a write")
            continue
        if len(pulses) != 1:
            failures.append(f"access {index}: {len(pulses)} sense-enable pulses")
            continue
        window = (time > start) & (time <= stop)
        for bit, (_, column) in enumerate(word_cells(item.address)):
            value = (item.data >> bit) & 1
            pair = numpy.interp(pulses[0], time, bl[column]) - numpy.interp(pulses[0], time, blb[column])
            split = min(split, 1000 * (pair if value else -pair))
            level = numpy.interp(stop, time, q[bit])
            arrivals = crossings(time[window], q[bit][window], half, rising=bool(value))
            returns = crossings(time[window], q[bit][window], half, rising=not value)
            if (level > half) != bool(value) or len(arrivals) != 1 or len(returns):
                failures.append(f"access {index}: q{bit} not valid at the next edge")
                continue
            access = max(access, float(arrivals[0] - start))
    if split < MIN_SPLIT_MV:
        failures.append(f"split {split:.1f} mV at sense enable")

    expected = expected_array(accesses)
    disturbed = sum(1 for cell, value in expected.items() if (final_cells[cell] > half) != bool(value))
    if disturbed:
        failures.append(f"{disturbed} cells differ from the pattern at the end")
    return CycleResult(failures, 1e9 * access, split)


def cycle_run(folder, accesses, period, vdd, header, netlist):
    name = f"cycle_{accesses[0].code}_{1000 * period:.0f}ps"
    output = run_ngspice_klu_first(folder, name, macro_deck(accesses, period, vdd, header, netlist))
    values = read_results(output, ["points"] + cell_names())
    time, vectors = read_waves(folder / "cycle.dat", MACRO_VECTORS)
    final = {(r, c): values[f"cell_{r}_{c}"] for r in range(ROWS) for c in range(COLUMNS)}
    result = evaluate_cycle(accesses, time, vectors, vdd, final)
    steps = values["points"] * period / macro_stop_ns(accesses, period)
    return result, steps, clock_transition(time, vectors[0], vdd)


def clock_transition(time, clk, vdd: float) -> float:
    """10 to 90 percent rise time of the first clock edge at the pin, in ps."""
    low = crossings(time, clk, 0.1 * vdd)
    high = crossings(time, clk, 0.9 * vdd)
    if not len(low) or not len(high) or high[0] < low[0]:
        raise MeasurementError("clock edge at the pin not found")
    return 1e12 * float(high[0] - low[0])


# ============================================================================
# Command
# ============================================================================

def cycle_search(folder, code: int, vdd: float, header: str, netlist: str) -> dict:
    """Clock to q and split at the relaxed period, and the shortest period
    that still works, at one trim code."""
    accesses = pattern(code)
    relaxed, steps, transition = cycle_run(folder, accesses, RELAXED_PERIOD_NS, vdd, header, netlist)
    if relaxed.failures:
        raise MeasurementError(f"code {code} fails at {RELAXED_PERIOD_NS} ns: " + "; ".join(relaxed.failures))

    def trial(period):
        result, _, _ = cycle_run(folder, accesses, period, vdd, header, netlist)
        print(f"code {code}, cycle {period:.4f} ns: " + ("; ".join(result.failures) or "works"), file=sys.stderr)
        return None if result.failures else result

    shortest, _ = bisect(trial, RELAXED_PERIOD_NS, relaxed.access_ns, CYCLE_STEPS)
    return {
        f"clk_to_q_code{code}_ns": relaxed.access_ns,
        f"split_code{code}_mv": relaxed.split_mv,
        f"min_cycle_code{code}_ns": shortest,
        "steps_per_cycle": steps,
        "clk_transition_ps": transition,
        "cycle_resolution_ns": (RELAXED_PERIOD_NS - relaxed.access_ns) / 2 ** CYCLE_STEPS,
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m atalis_sram.pin_timing")
    parser.add_argument("--code", type=int, choices=range(8),
                        help="trim code of the reads, in place of the chosen code and code 7")
    args = parser.parse_args(argv)

    figures = {}
    try:
        folder, vdd, header, netlist = environment()

        setups, holds, transitions = {}, {}, []
        for register in registers():
            setups[register.name], holds[register.name], references = characterize(
                folder, register, vdd, header, netlist)
            transitions += [reference.clock_transition for reference in references]
        figures.update(pin_figures(setups, holds))
        figures["register_clk_transition_ps"] = max(transitions)

        if args.code is None:
            # this bench measures the cycle that the minimum-cycle table holds,
            # so its trim runs on the model without that table
            chosen, _ = model_code(folder, os.environ.get("SIGNOFF_CORNER", ""), vdd, header, netlist,
                                   min_cycle=None)
            codes = sorted({chosen, SLOWEST_CODE})
        else:
            chosen, codes = args.code, [args.code]
        figures["chosen_code"] = chosen
        resolution = []
        for code in codes:
            found = cycle_search(folder, code, vdd, header, netlist)
            resolution.append(found.pop("cycle_resolution_ns"))
            figures.update(found)
        figures["clk_to_q_ns"] = figures[f"clk_to_q_code{chosen}_ns"]
        figures["min_cycle_ns"] = max(figures[f"min_cycle_code{code}_ns"] for code in codes)
        figures["cycle_resolution_ns"] = max(resolution)
        figures["cycle_search_steps"] = CYCLE_STEPS

        # below the minimum cycle, at the code that recovers last
        below = BELOW_SHARE * figures["min_cycle_ns"]
        result, _, _ = cycle_run(folder, pattern(codes[-1]), below, vdd, header, netlist)
        for failure in result.failures:
            print(f"below the minimum cycle, {below:.4f} ns: {failure}", file=sys.stderr)
        figures["below_cycle_ns"] = below
        figures["below_cycle_failures"] = len(result.failures)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"pin_timing bench: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
