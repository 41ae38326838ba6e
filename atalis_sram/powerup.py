# ----------------------------------------------------------------------------
# powerup.py  start-up of the timing control after a supply ramp
# ----------------------------------------------------------------------------
"""Supply ramp with the control forced into each of its states.

Every bitline, the replica bitline included, starts at 0 V, so the replica
detector reads a finished access at power-up. The control starts idle,
active (set, detector chain not yet through) or sensing (set, detector chain
and sense enable high), at trim codes 0 and 7. A case fails when the control
is not idle once the supply is up, or when the first read after that does not
give exactly one sense-enable pulse and return to idle.
"""

import sys

from atalis_sram.bench import (
    BITS, COLUMNS, MeasurementError, crossings, environment, includes,
    macro_ports, read_waves, run_ngspice,
)

RAMP_NS = 1.0
CHECK_NS = 3.0
EDGE_NS = 4.0
STOP_NS = 9.0
CODES = (0, 7)
STATES = ("idle", "active", "sense")


def forced(state: str, vdd: float):
    """.ic lines of the control and replica nodes for one start state."""
    high, low = f"{vdd:.4f}", "0"
    zero_lines = [f"v(xm.bl{c})=0 v(xm.blb{c})=0" for c in range(COLUMNS)]
    lines = [".ic " + " ".join(zero_lines), ".ic v(xm.xrep.rbl)=0"]
    if state == "idle":
        lines.append(f".ic v(xm.xctl.s)={high} v(xm.xctl.sb)={low} v(xm.xctl.act)={low}")
        return lines
    lines.append(f".ic v(xm.xctl.s)={low} v(xm.xctl.sb)={high} v(xm.xctl.actb)={low} v(xm.xctl.act)={high}")
    if state == "active":
        lines.append(f".ic v(xm.det)={low} v(xm.xctl.stop)={low} v(xm.xctl.stopd)={low} v(xm.sae)={low}")
    else:
        lines.append(f".ic v(xm.det)={high} v(xm.xctl.stop)={high} v(xm.xctl.stopd)={high} v(xm.sae)={high}")
    return lines


def deck(state: str, code: int, vdd: float, header: str, netlist: str) -> str:
    edge = EDGE_NS
    lines = [f"atalis_sram32x8 power-up, {state} start, code {code}"] + includes(header, netlist)
    lines += [
        "",
        f"Vdd vdd 0 pwl(0 0 {RAMP_NS}n {vdd})",
        "",
        "* clock through two inverters, one edge after the ramp",
        f"Vclk clks 0 pwl(0 0 {edge}n 0 {edge + 0.06}n {vdd} {edge + 2.5}n {vdd} {edge + 2.56}n 0)",
        "XPC1 clkn clks vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "XNC1 clkn clks 0 0 sg13_lv_nmos w=1u l=0.13u",
        "XPC2 clk clkn vdd vdd sg13_lv_pmos w=4u l=0.13u",
        "XNC2 clk clkn 0 0 sg13_lv_nmos w=2u l=0.13u",
        "",
        "* chip enable rises before the edge, a read of word 0",
        f"Vce ces 0 pwl(0 0 {edge - 1.5}n 0 {edge - 1.44}n {vdd})",
        "Rce ces ce 1k",
        "Vlow low 0 0",
    ]
    for name in ["we"] + [f"addr{b}" for b in range(5)] + [f"din{b}" for b in range(BITS)]:
        lines.append(f"R{name} low {name} 1k")
    for bit in range(3):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"Vtrim{bit} trim{bit} 0 pwl(0 0 {RAMP_NS}n {level})")
    lines += ["", f"XM {macro_ports()} atalis_sram32x8", ""]
    for bit in range(BITS):
        lines.append(f"CQ{bit} q{bit} 0 10f")
    lines += [""] + forced(state, vdd)
    lines += [
        "",
        ".option klu",
        ".control",
        "set num_threads=1",
        "save v(clk) v(xm.xctl.act) v(xm.sae)",
        f"tran 20p {STOP_NS}n uic",
        "wrdata waves.dat v(clk) v(xm.xctl.act) v(xm.sae)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def judge(time, clk, act, sae, vdd: float) -> bool:
    """True when the control came up idle and the first read completed."""
    import numpy

    half = vdd / 2
    idle_at_check = numpy.interp(CHECK_NS * 1e-9, time, act) < half
    edges = crossings(time, clk, half)
    if len(edges) != 1:
        raise MeasurementError("the clock edge is missing")
    pulses = crossings(time, sae, half)
    pulses = pulses[pulses > edges[0]]
    idle_at_end = act[-1] < half
    return bool(idle_at_check and len(pulses) == 1 and idle_at_end)


def main() -> int:
    failures = 0
    try:
        folder, vdd, header, netlist = environment()
        for code in CODES:
            for state in STATES:
                name = f"powerup_{state}_{code}"
                run_ngspice(folder, name, deck(state, code, vdd, header, netlist))
                (folder / "waves.dat").rename(folder / f"{name}.dat")
                time, (clk, act, sae) = read_waves(folder / f"{name}.dat", 3)
                if not judge(time, clk, act, sae, vdd):
                    failures += 1
                    print(f"powerup: {state} start at code {code} failed", file=sys.stderr)
    except (MeasurementError, OSError) as error:
        print(f"powerup bench: {error}", file=sys.stderr)
        return 1
    print(f"startup_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
