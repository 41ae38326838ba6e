# ----------------------------------------------------------------------------
# leakage.py  whole-macro idle current per bit
# ----------------------------------------------------------------------------
"""Idle current of atalis_sram32x8 at its vdd pin, divided by 256.

A checkerboard is stored and the clock and chip enable are low. The input
registers keep the last edge's we, addr and din, and the pins may have moved
since, so every register holds 0 or every register holds 1, with every other
pin (we, addr, din and trim) low or high through 1 kOhm from a source of its
own. A checkerboard word reads as 0x00 or 0xff, and the output latches leak
differently in the two states. The bench runs all eight states and reports
the worst.

Each transient starts from the operating point of its state, with the cells
held at their values, so avss, the bitlines and every other floating node
start settled; the current is averaged once the cells have been released.
"""

import sys

from atalis_sram.bench import (
    BITS, COLUMNS, ROWS, MeasurementError, cell_names, cell_states, environment,
    final_cell_measures, idle_control, output_latch_states, includes, macro_ports, read_results, run_ngspice_klu_first,
)

SETTLE_NS = 20.0
AVERAGE_FROM_NS = 10.0
CONTROL_PINS = ["clk", "ce"]
DATA_PINS = ["we"] + [f"addr{b}" for b in range(5)] + [f"din{b}" for b in range(BITS)] + [
    "trim0", "trim1", "trim2"]

# (registers hold, pins high, q high)
STATES = [(held, pins, q_high) for held in (0, 1) for pins in (False, True) for q_high in (False, True)]


def checkerboard(row: int, column: int) -> int:
    return (row + column) % 2


def state_name(held: int, pins_high: bool, q_high: bool) -> str:
    return f"r{held}_p{int(pins_high)}_q{int(q_high)}"


def deck(vdd: float, header: str, netlist: str, held: int, pins_high: bool, q_high: bool) -> str:
    lines = ["atalis_sram32x8 idle leakage"] + includes(header, netlist) + ["", f"Vdd vdd 0 {vdd}", ""]
    lines.append("* clk and ce low, the other inputs at their own level, each through 1 kOhm")
    lines.append("Vlow low 0 0")
    lines.append(f"Vpins pins 0 {vdd if pins_high else 0}")
    lines += [f"R{name} low {name} 1k" for name in CONTROL_PINS]
    lines += [f"R{name} pins {name} 1k" for name in DATA_PINS]
    lines += ["", f"XM {macro_ports()} atalis_sram32x8", ""]
    for bit in range(BITS):
        lines.append(f"CQ{bit} q{bit} 0 10f")
    lines += ["", f"* checkerboard, registers holding {held}, control idle"] + cell_states(checkerboard, vdd)
    lines += idle_control(vdd, held)
    lines.append(f"* output latches holding q = {int(q_high)}")
    lines += output_latch_states(0xFF if q_high else 0x00, vdd)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save i(Vdd) " + " ".join(f"v(xm.xarr.q{r}_{c})" for r in range(ROWS) for c in range(COLUMNS)),
        f"tran 100p {SETTLE_NS}n",
        f"meas tran idle_current avg i(Vdd) from={AVERAGE_FROM_NS}n to={SETTLE_NS}n",
    ]
    lines += final_cell_measures(SETTLE_NS)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def idle_current(folder, vdd: float, header: str, netlist: str, state) -> float:
    """Settled idle current in A in one state of STATES."""
    name = f"leakage_{state_name(*state)}"
    output = run_ngspice_klu_first(folder, name, deck(vdd, header, netlist, *state))
    values = read_results(output, ["idle_current"] + cell_names())
    flipped = sum(
        1 for r in range(ROWS) for c in range(COLUMNS)
        if (values[f"cell_{r}_{c}"] > vdd / 2) != bool(checkerboard(r, c))
    )
    if flipped:
        raise MeasurementError(f"{flipped} cells lost the checkerboard while idle in state {state_name(*state)}")
    return -values["idle_current"]


def main() -> int:
    try:
        folder, vdd, header, netlist = environment()
        currents = {state: idle_current(folder, vdd, header, netlist, state) for state in STATES}
    except (MeasurementError, OSError) as error:
        print(f"leakage bench: {error}", file=sys.stderr)
        return 1
    current = max(currents.values())
    print(f"leak_per_bit_na = {current / (ROWS * COLUMNS) * 1e9:.6g}")
    print(f"idle_current_na = {current * 1e9:.6g}")
    for state, value in currents.items():
        print(f"idle_current_{state_name(*state)}_na = {value * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
