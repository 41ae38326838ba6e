# ----------------------------------------------------------------------------
# write.py  write integrity bench on one bit's columns
# ----------------------------------------------------------------------------
"""Write cells of one bit's pair of columns in turn and judge each as its row falls.

The other seven bits are present only as gates on the control's shared nets.
"""

import dataclasses
import os
import resource
import sys

from atalis_sram.bench import (
    COLUMNS, FLOP_CLOCK_FF, FLOPS, MeasurementError, control_latches, corner_cycle, crossings, environment, hold_high,
    includes, minimum_cycle_rows, read_results, read_waves, run_ngspice, run_ngspice_klu_first, temperature, transient,
)
from atalis_sram.characterize import (
    ARRAY, REPLICA_CELLS, TOP, capacitor, footer_share, gate_devices, load, row_load, spice_lines, subckt_elements,
)
from atalis_sram.macro import Access, clock_pwl, edge_times_ns, pin_levels, pwl

ROWS = 16
BIT_COLUMNS = (0, 1)
RELAXED_PERIOD_NS = 6.0
CYCLE_GUARD = 1.10
LOW_NODE_SHARE = 0.10
TRIP_STEP_MV = 1.0

FIGURES = ("lost_writes", "write_low_node_pct", "write_high_margin_mv", "driver_lead_ps", "write_cells")


# ============================================================================
# Pattern
# ============================================================================
# Four writes in rows of the four pb groups and both columns, 0s and 1s, each
# cell starting with the opposite value, and a read of row 6 before it is
# written. Bit 0's data pin alone matters.

def initial_cell(row: int, column: int) -> int:
    return (row + column) % 2


def address(row: int, column: int) -> int:
    return (row << 1) | column


def pattern(fast_period: float):
    return [
        Access(True, address(3, 0), 0, 0, RELAXED_PERIOD_NS),
        Access(True, address(9, 1), 1, 0, fast_period),
        Access(False, address(6, 0), 0, 0, fast_period),
        Access(True, address(6, 0), 1, 0, fast_period),
        Access(True, address(12, 1), 0, 0, fast_period),
    ]


def expected_cells(accesses):
    cells = {(r, c): initial_cell(r, c) for r in range(ROWS) for c in BIT_COLUMNS}
    for access in accesses:
        if access.write:
            cells[(access.address >> 1, access.address & 1)] = access.data & 1
    return cells


def check_pattern(accesses):
    """Every write must flip its cell, and every read see the stored value."""
    cells = {(r, c): initial_cell(r, c) for r in range(ROWS) for c in BIT_COLUMNS}
    for access in accesses:
        cell = (access.address >> 1, access.address & 1)
        if access.write:
            if cells[cell] == access.data & 1:
                raise ValueError(f"write of {access.address:#x} does not flip its cell")
            cells[cell] = access.data & 1
        elif cells[cell] != access.data & 1:
            raise ValueError(f"read of {access.address:#x} expects the wrong value")


# ============================================================================
# Netlist of the macro
# ============================================================================

def instances(block: str):
    """Instance lines of block in the top level, as token lists."""
    found = [tokens for name, tokens in subckt_elements(TOP, "atalis_sram32x8").items()
             if name.startswith("X") and tokens[-1] == block]
    if not found:
        raise MeasurementError(f"no {block} in the top level")
    return found


def instance_line(tokens) -> str:
    return " ".join("0" if token == "vss" else token for token in tokens)


def block_ports(path, block: str):
    for line in spice_lines(path.read_text()):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1] == block:
            return tokens[2:]
    raise MeasurementError(f"{path.name}: subcircuit {block} not found")


def shared_gate_loads(block: str, present: int):
    """Gates that the top level's absent instances of block put on the nets
    every instance shares, PMOS at vdd and NMOS at ground."""
    path = TOP.parent / f"{block}.spice"
    found = instances(block)
    ports = block_ports(path, block)
    shared = {}
    for index, port in enumerate(ports):
        nets = {tokens[1 + index] for tokens in found}
        if len(nets) == 1 and not nets & {"vdd", "vss"}:
            shared[port] = nets.pop()
    absent = len(found) - present
    lines = []
    for port, net in shared.items():
        tag = f"{block[:2].upper()}{net.upper()}"
        for kind, at in (("pmos", "vdd"), ("nmos", "0")):
            devices = gate_devices(path, block, port, kind)
            if devices:
                lines += load(f"{tag}{kind[0].upper()}", net, at, [(path, block, name, absent) for name in devices])
    return lines


def array_wire():
    """The tile's capacitors on the two columns, their cells and rows; nodes
    outside the deck are taken to ground."""
    ours = {f"{side}{c}" for side in ("bl", "blb") for c in BIT_COLUMNS}
    ours |= {f"{side}{r}_{c}" for side in ("q", "qb") for r in range(ROWS) for c in BIT_COLUMNS}
    ours |= {f"wl{r}" for r in range(ROWS)}
    lines = []
    for name, tokens in subckt_elements(ARRAY, "sram_array").items():
        if name.startswith("C") and (tokens[1] in ours or tokens[2] in ours):
            nodes = [token if token in ours else "0" for token in tokens[1:3]]
            lines.append(f"{name} {nodes[0]} {nodes[1]} {tokens[3]}")
    return lines


# ============================================================================
# Deck
# ============================================================================

REGISTER_PINS = (("FWE", "we", "weq", "weqb"),) + tuple(
    (f"FA{b}", f"addr{b}", f"a{b}q", f"a{b}qb") for b in range(5)) + (("FD0", "din0", "d0q", "d0qb"),)


def probes(accesses):
    """Nodes that the writes are judged on, in the order they are written."""
    saved = ["clk", "q0", "wr0", "wr1", "pcb", "xctl.detw", "wlvdd"]
    saved += [f"{side}{c}" for c in BIT_COLUMNS for side in ("bl", "blb")]
    for access in accesses:
        row, column = access.address >> 1, access.address & 1
        saved += [f"wl{row}", f"q{row}_{column}", f"qb{row}_{column}"]
    return list(dict.fromkeys(saved))


def deck(accesses, code: int, vdd: float, header: str, netlist: str) -> str:
    check_pattern(accesses)
    edges = edge_times_ns(accesses)
    stop_ns = edges[-1] + 0.5
    pins = pin_levels(accesses)

    lines = ["atalis_sram32x8 write bench, bit 0"] + includes(header, netlist) + [
        "",
        f"Vdd vdd 0 {vdd}",
        "",
        "* clock through two inverters, as in the macro bench",
        f"Vclk clks 0 {clock_pwl(edges, vdd)}",
        "XPC1 clkn clks vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "XNC1 clkn clks 0 0 sg13_lv_nmos w=1u l=0.13u",
        "XPC2 clk clkn vdd vdd sg13_lv_pmos w=4u l=0.13u",
        "XNC2 clk clkn 0 0 sg13_lv_nmos w=2u l=0.13u",
        capacitor(TOP, "atalis_sram32x8", "CCLK", "clk"),
        f"CREG clk 0 {(len(FLOPS) - len(REGISTER_PINS)) * FLOP_CLOCK_FF:.2f}f",
        "",
        "* pins through 1 kOhm",
    ]
    for name in ["ce", "we"] + [f"addr{b}" for b in range(5)] + ["din0"]:
        lines.append(f"V{name} {name}s 0 {pwl(pins[name], edges, vdd)}")
        lines.append(f"R{name} {name}s {name} 1k")
    for bit in range(3):
        lines.append(f"Vtrim{bit} trim{bit} 0 {vdd * ((code >> bit) & 1):.4f}")

    lines += ["", "* registers"]
    lines += [f"X{name} {pin} clk {q} {qb} vdd 0 input_flop" for name, pin, q, qb in REGISTER_PINS]

    lines += ["", "* control, footer and replica"]
    lines += [instance_line(instances("timing_control")[0])]
    lines.append(capacitor(TOP, "atalis_sram32x8", "CWLV", "wlvdd"))
    # the switch and grid in the share of the two columns, so that avss
    # rises as in the macro; the replica reads before the row and not in a
    # write, so the row's sixteen cells share the footer alone
    idle_held = ROWS * len(BIT_COLUMNS) - len(BIT_COLUMNS) + REPLICA_CELLS
    lines += footer_share(len(BIT_COLUMNS), COLUMNS, idle_held, netlist)
    lines += [instance_line(instances("replica_column")[0])]

    lines += ["", "* row decode, every driver"]
    lines += [instance_line(tokens) for tokens in instances("predecoder")]
    lines += [instance_line(tokens) for tokens in instances("wl_driver")]
    lines.append("* the other fourteen columns' access gates on every row")
    for row in range(ROWS):
        lines += row_load(f"ROW{row}", f"wl{row}", COLUMNS - len(BIT_COLUMNS), netlist)

    lines += ["", "* columns 0 and 1"]
    for row in range(ROWS):
        for column in BIT_COLUMNS:
            lines.append(f"XC{row}_{column} bl{column} blb{column} wl{row} q{row}_{column} qb{row}_{column} "
                         "vdd avss 0 sram_cell")
    lines += array_wire()

    lines += ["", "* bit 0's periphery"]
    lines += [instance_line(t) for t in instances("precharge") if t[1] in ("bl0", "bl1")]
    lines += [instance_line(instances("column_io")[0])]
    lines += [instance_line(instances("sense_amp")[0])]
    lines += [instance_line(instances("output_latch")[0]), "CQ0 q0 0 10f"]

    lines += ["", "* gates of the other bits on the shared control nets"]
    lines += shared_gate_loads("precharge", len(BIT_COLUMNS))
    lines += shared_gate_loads("column_io", 1)
    lines += shared_gate_loads("sense_amp", 1)

    lines += ["", "* start state"]
    lines += cell_states_of_pair(vdd)
    for name, _, _, _ in REGISTER_PINS:
        lines += hold_high(f"x{name.lower()}.s", f"x{name.lower()}.sb", vdd)
    lines += hold_high("xctl.s", "xctl.sb", vdd)
    lines += control_latches(vdd)
    read_value = next(a.data & 1 for a in accesses if not a.write)
    lines += hold_high("xol0.stateb", "xol0.state", vdd) if read_value else hold_high("xol0.state", "xol0.stateb", vdd)

    saved = probes(accesses)
    cells = [f"v(q{r}_{c})" for r in range(ROWS) for c in BIT_COLUMNS]
    lines += transient([f"v({name})" for name in saved], cells, 10, stop_ns)
    lines += [f"meas tran cell_{r}_{c} find v(q{r}_{c}) at={stop_ns - 0.05}n"
              for r in range(ROWS) for c in BIT_COLUMNS]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cell_states_of_pair(vdd: float):
    lines = []
    for row in range(ROWS):
        for column in BIT_COLUMNS:
            q, qb = f"q{row}_{column}", f"qb{row}_{column}"
            lines += hold_high(q, qb, vdd) if initial_cell(row, column) else hold_high(qb, q, vdd)
    return lines


def trip_deck(vdd: float, header: str, netlist: str) -> str:
    """Transfer curves of both half-cells of a lone cell, row off and lines at vdd.

    Node q of the first cell and qb of the second are driven by the sweep, so
    qbo is the half-cell that drives qb and qo the one that drives q."""
    step = TRIP_STEP_MV / 1000
    return "\n".join([
        "atalis_sram32x8 write bench, half-cell trip points",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd}",
        "Vin in 0 0",
        "XTQ vdd vdd 0 in qbo vdd 0 0 sram_cell",
        "XTB vdd vdd 0 qo in vdd 0 0 sram_cell",
        ".control",
        "set num_threads=1",
        f"dc Vin 0 {vdd} {step}",
        "wrdata trip.dat v(qbo) v(qo)",
        ".endc",
        ".end",
        "",
    ])


# ============================================================================
# Results
# ============================================================================

def trip_points(sweep, qbo, qo):
    """Input at which each half-cell's output equals its input: (drives qb, drives q)."""
    points = []
    for output in (qbo, qo):
        found = crossings(sweep, output - sweep, 0.0, rising=False)
        if len(found) != 1:
            raise MeasurementError(f"half-cell transfer curve crosses its input {len(found)} times")
        points.append(float(found[0]))
    return tuple(points)


@dataclasses.dataclass
class WriteResult:
    row: int
    column: int
    value: int
    lost: bool
    low_node: float
    high_margin: float
    lead: float
    row_up: float
    flip: float
    row_down: float


def value_at(time, values, at: float) -> float:
    import numpy

    return float(numpy.interp(at, time, values))


def judge_write(access, start, stop, time, waves, vdd, trips, final) -> WriteResult:
    """One write, judged between its clock edge start and the next, stop."""
    row, column, value = access.address >> 1, access.address & 1, access.data & 1
    window = (time >= start) & (time <= stop)
    t = time[window]
    wordline = waves[f"wl{row}"][window]
    q, qb = waves[f"q{row}_{column}"][window], waves[f"qb{row}_{column}"][window]
    line = waves[f"blb{column}" if value else f"bl{column}"][window]
    half = vdd / 2

    rises = crossings(t, wordline, half)
    falls = crossings(t, wordline, half, rising=False)
    row_up = rises[0] if len(rises) else stop
    later = falls[falls > row_up]
    row_down = later[0] if len(later) else stop
    line_falls = crossings(t, line, half, rising=False)
    line_fall = line_falls[0] if len(line_falls) else stop

    high, low = (q, qb) if value else (qb, q)
    trip = trips[0] if value else trips[1]
    low_node = value_at(t, low, row_down)
    high_margin = value_at(t, high, row_down) - trip
    flips = crossings(t, high - low, 0.0)
    flip = flips[0] if len(flips) else stop

    lost = (
        len(rises) != 1 or len(falls) != 1
        or low_node > LOW_NODE_SHARE * vdd or high_margin < 0
        or (final > half) != bool(value)
    )
    return WriteResult(row, column, value, lost, low_node, high_margin, row_up - line_fall,
                       row_up - start, flip - start, row_down - start)


def evaluate(accesses, time, waves, vdd, trips, final_cells):
    """Figures of the run; waves maps a probe name to its values."""
    edges = crossings(time, waves["clk"], vdd / 2)
    if len(edges) < len(accesses):
        raise MeasurementError("clock edges missing")
    ends = list(edges[1:len(accesses)]) + [time[-1]]
    results, read_errors, half_selected = [], 0, []
    for access, start, stop in zip(accesses, edges, ends):
        row, column = access.address >> 1, access.address & 1
        if access.write:
            results.append(judge_write(access, start, stop, time, waves, vdd, trips,
                                       final_cells[(row, column)]))
            window = (time >= start) & (time <= stop)
            other = 1 - column
            half_selected.append(min(waves[f"bl{other}"][window].min(), waves[f"blb{other}"][window].min()))
        else:
            if (value_at(time, waves["q0"], stop) > vdd / 2) != bool(access.data & 1):
                read_errors += 1
    if not results:
        raise MeasurementError("no write in the pattern")
    written = {(r.row, r.column) for r in results}
    expected = expected_cells(accesses)
    disturbed = sum(
        1 for cell, value in expected.items()
        if cell not in written and (final_cells[cell] > vdd / 2) != bool(value)
    )
    # The falling row couples the low node a few millivolts below ground,
    # which counts as ground.
    figures = {
        "lost_writes": sum(r.lost for r in results),
        "write_low_node_pct": 100 * max(0.0, max(r.low_node for r in results)) / vdd,
        "write_high_margin_mv": 1000 * min(r.high_margin for r in results),
        "driver_lead_ps": 1e12 * min(r.lead for r in results),
        "write_cells": len(results),
        "read_errors": read_errors,
        "disturbed_cells": disturbed,
        "half_selected_low_mv": 1000 * min(half_selected),
        "trip_q_mv": 1000 * trips[1],
        "trip_qb_mv": 1000 * trips[0],
    }
    for index, r in enumerate(results):
        figures[f"write{index}_lead_ps"] = 1e12 * r.lead
        figures[f"write{index}_row_up_ns"] = 1e9 * r.row_up
        figures[f"write{index}_flip_ns"] = 1e9 * r.flip
        figures[f"write{index}_row_down_ns"] = 1e9 * r.row_down
        figures[f"write{index}_low_node_mv"] = 1000 * r.low_node
        figures[f"write{index}_high_margin_mv"] = 1000 * r.high_margin
    return figures


# ============================================================================
# Command
# ============================================================================

def main() -> int:
    try:
        folder, vdd, header, netlist = environment()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        fast_period = CYCLE_GUARD * corner_cycle(corner, vdd, temperature())
        code = minimum_cycle_rows()[corner]["chosen_code"]

        run_ngspice(folder, "trip", trip_deck(vdd, header, netlist))
        sweep, (qbo, qo) = read_waves(folder / "trip.dat", 2)
        trips = trip_points(sweep, qbo, qo)

        accesses = pattern(fast_period)
        output = run_ngspice_klu_first(folder, "write", deck(accesses, code, vdd, header, netlist))
        names = [f"cell_{r}_{c}" for r in range(ROWS) for c in BIT_COLUMNS]
        values = read_results(output, ["points"] + names)
        saved = probes(accesses)
        time, vectors = read_waves(folder / "waves.dat", len(saved))
        waves = dict(zip(saved, vectors))
        final = {(r, c): values[f"cell_{r}_{c}"] for r in range(ROWS) for c in BIT_COLUMNS}
        figures = evaluate(accesses, time, waves, vdd, trips, final)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"write bench: {error}", file=sys.stderr)
        return 1
    figures["fast_period_ns"] = fast_period
    figures["chosen_code"] = code
    figures["points"] = values["points"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name in FIGURES + tuple(name for name in figures if name not in FIGURES):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
