# ----------------------------------------------------------------------------
# leakage.py  whole-macro idle current per bit
# ----------------------------------------------------------------------------
"""Idle current of atalis_sram32x8 at its vdd pin, divided by 256.

A checkerboard is stored, the clock and chip enable are low and every other
pin is at 0 V. The transient starts from the operating point of that state,
with the cells held at their values, so avss, the bitlines and every other
floating node start settled; the current is averaged once the cells have
been released.

A checkerboard word reads as 0x00 or 0xff, and the output latches leak
differently in the two states, so the bench runs both and reports the worse.
"""

import sys

from atalis_sram.bench import (
    BITS, COLUMNS, ROWS, MeasurementError, cell_names, cell_states, environment,
    final_cell_measures, idle_control, output_latch_states, includes, macro_ports, read_results, run_ngspice_klu_first,
)

SETTLE_NS = 20.0
AVERAGE_FROM_NS = 10.0
PINS = ["clk", "ce", "we"] + [f"addr{b}" for b in range(5)] + [f"din{b}" for b in range(BITS)] + [
    "trim0", "trim1", "trim2"]


def checkerboard(row: int, column: int) -> int:
    return (row + column) % 2


def deck(vdd: float, header: str, netlist: str, q_high: bool) -> str:
    lines = ["atalis_sram32x8 idle leakage"] + includes(header, netlist) + ["", f"Vdd vdd 0 {vdd}", ""]
    lines.append("* every input low through 1 kOhm")
    lines.append("Vlow low 0 0")
    for name in PINS:
        lines.append(f"R{name} low {name} 1k")
    lines += ["", f"XM {macro_ports()} atalis_sram32x8", ""]
    for bit in range(BITS):
        lines.append(f"CQ{bit} q{bit} 0 10f")
    lines += ["", "* checkerboard, control idle"] + cell_states(checkerboard, vdd)
    lines += idle_control(vdd)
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


def idle_current(folder, vdd: float, header: str, netlist: str, q_high: bool) -> float:
    """Settled idle current in A with the output latches at q_high."""
    name = f"leakage_q{int(q_high)}"
    output = run_ngspice_klu_first(folder, name, deck(vdd, header, netlist, q_high))
    values = read_results(output, ["idle_current"] + cell_names())
    flipped = sum(
        1 for r in range(ROWS) for c in range(COLUMNS)
        if (values[f"cell_{r}_{c}"] > vdd / 2) != bool(checkerboard(r, c))
    )
    if flipped:
        raise MeasurementError(f"{flipped} cells lost the checkerboard while idle, q = {int(q_high)}")
    return -values["idle_current"]


def main() -> int:
    try:
        folder, vdd, header, netlist = environment()
        currents = [idle_current(folder, vdd, header, netlist, q_high) for q_high in (False, True)]
    except (MeasurementError, OSError) as error:
        print(f"leakage bench: {error}", file=sys.stderr)
        return 1
    current = max(currents)
    print(f"leak_per_bit_na = {current / (ROWS * COLUMNS) * 1e9:.6g}")
    print(f"idle_current_na = {current * 1e9:.6g}")
    print(f"idle_current_q0_na = {currents[0] * 1e9:.6g}")
    print(f"idle_current_q1_na = {currents[1] * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
