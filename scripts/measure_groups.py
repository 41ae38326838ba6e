#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure_groups.py  per-group leakage, read energy and access stages
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from atalis_sram import leakage, macro  # noqa: E402
from atalis_sram.bench import (  # noqa: E402
    BITS, MeasurementError, crossings, read_results, read_waves, run_ngspice_klu_first,
)

# ============================================================================
# Groups
# ============================================================================
# Each group gets its own supply. Top-level instances are matched by name;
# control devices that drive another group's lines are moved to that group's
# supply, so that pcb counts with the precharge, sae with the sense
# amplifiers and the wordline rail header with the wordlines.

#   key          title                                   top-level instances       control devices
GROUPS = [
    ("flops",     "Input flops and clock wiring",         r"XF(WE|A\d|D\d)",       None),
    ("decode",    "Predecode, WL drivers, wordline",      r"XPRE|XWL\d+",            r"X[PN]H\w*"),
    ("precharge", "Precharge and bitline restore",        r"XPC\d+|XIO\d+",          r"X[PN]P\d"),
    ("replica",   "Replica and trim loads",               r"XREP|XWLR|XRW[PK]",      r"X[PN]RW\d"),
    ("sense",     "Sense amplifiers and sense enable",    r"XSA\d+",                 r"X[PN]E\d"),
    ("output",    "Output latches and q",                 r"XOL\d+",                 None),
    ("control",   "Timing control and footer",            r"XCTL|XFOOT",             None),
    ("array",     "Array",                                r"XARR",                   None),
]

CONTROL_CELL = "timing_control"
TOP_CELL = "atalis_sram32x8.spice"

# blocks and top level are read from here; another folder lets an earlier
# revision be measured against the present array
CELLS = ROOT / "cells"

# read of row 9 at the fixed code, whose stages the access budget lists;
# the code is the one that the production trim chooses at tt
STAGE_ACCESS = 3
STAGE_ROW = 9
STAGE_CODE = 4

# Each event lists the nodes that can show it, first choice first, so the
# table can be read on the present control and the one before it.
#   event                            (node, rising) choices
STAGES = [
    ("Clock edge",                    [("clk", True)]),
    ("Active state",                  [("xm.xctl.act", True)]),
    ("Predecode pa",                  [("xm.pa1", True)]),
    ("Predecode pb",                  [("xm.pb2", True)]),
    ("Footer gate up",                [("xm.fen", True)]),
    ("Precharge released",            [("xm.pcb", True)]),
    ("Armed",                         [("xm.arm", True), ("xm.xctl.ready", True)]),
    ("Wordline enable",               [("xm.wlenb", False), ("xm.wlen", True)]),
    ("Replica wordline",              [("xm.rwl", True)]),
    ("Wordline at half supply",       [(f"xm.wl{STAGE_ROW}", True)]),
    ("Replica detector",              [("xm.det", True)]),
    ("Sense enable",                  [("xm.sae", True)]),
    ("Stop",                          [("xm.xctl.stop", True)]),
    ("Wordline enable falls",         [("xm.wlenb", True), ("xm.wlen", False)]),
    ("Wordline falls",                [(f"xm.wl{STAGE_ROW}", False)]),
    ("Sense enable falls",            [("xm.sae", False)]),
    ("Active state clears",           [("xm.xctl.act", False)]),
    ("Precharge returns",             [("xm.pcb", False)]),
    ("Amplifier precharge returns",   [("xm.spcb", False), ("xm.pcb", False)]),
]

# row read before the stage read, whose wordline must stay low
PREVIOUS_ROW = 6


def supply(key: str) -> str:
    return f"vdd_{key}"


# ============================================================================
# Corner header and netlist
# ============================================================================

def corners():
    limits = tomllib.loads((ROOT / "signoff" / "sram.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def configuration():
    return tomllib.loads((ROOT / "signoff" / "sram.toml").read_text())


# the kit's diode library has no skewed sections; sf and fs take its typical
DIODE_CORNERS = ("tt", "ss", "ff")


def header(corner: dict, options: str) -> str:
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    lines = [
        f"* {corner['name']}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}",
        f".lib {models / 'cornerHBT.lib'} hbt_{corner.get('hbt', 'typ')}",
        f".lib {models / 'cornerDIO.lib'} dio_{process if process in DIODE_CORNERS else 'tt'}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".option seed=1 {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def logical_lines(text: str):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def move_supply(line: str, net: str) -> str:
    tokens = line.split()
    return " ".join([tokens[0]] + [net if token == "vdd" else token for token in tokens[1:]])


def grouped_control(text: str) -> str:
    """The control cell with its cross-group drivers on their groups' supplies."""
    out = []
    for line in logical_lines(text):
        name = line.split()[0] if line.strip() else ""
        for key, _, _, devices in GROUPS:
            if devices and re.fullmatch(devices, name):
                line = move_supply(line, supply(key))
                break
        out.append(line)
    return "\n".join(out) + "\n"


def grouped_top(text: str) -> str:
    out = []
    for line in logical_lines(text):
        name = line.split()[0].upper() if line.strip() else ""
        for key, _, instances, _ in GROUPS:
            if re.fullmatch(instances, name):
                line = move_supply(line, supply(key))
                break
        out.append(line)
    return "\n".join(out) + "\n"


def extracted_cells(schematic: bool):
    """Drawn cells whose extracted netlist the benches simulate, as in signoff."""
    if schematic:
        return {}
    found = {}
    for entry in configuration().get("cell", []):
        path = ROOT / "build" / "extracted" / f"{entry['name']}.spice"
        if entry.get("layout") and path.exists():
            found[entry["name"]] = path
    return found


def netlist(folder: pathlib.Path, schematic: bool = False) -> pathlib.Path:
    config = configuration()
    pattern = config["library"]["schematic"]
    drawn = extracted_cells(schematic)
    parts = []
    for cell in config["library"]["cells"]:
        text = (drawn.get(cell) or CELLS / pathlib.Path(pattern.format(cell=cell)).name).read_text()
        parts.append(grouped_control(text) if cell == CONTROL_CELL else text)
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    top = folder / TOP_CELL
    top.write_text(grouped_top((CELLS / TOP_CELL).read_text()))
    return path


def grouped_deck(text: str, folder: pathlib.Path, vdd: float) -> str:
    """A bench deck with the top level swapped and one supply per group."""
    text = text.replace(str(ROOT / "cells" / TOP_CELL), str(folder / TOP_CELL))
    sources = [f".global {' '.join(supply(key) for key, *_ in GROUPS)}", f"Vdd vdd 0 {vdd}"]
    sources += [f"V{supply(key)} {supply(key)} 0 {vdd}" for key, *_ in GROUPS]
    text = text.replace(f"Vdd vdd 0 {vdd}\n", "\n".join(sources) + "\n", 1)
    lines = []
    for line in text.splitlines():
        if re.match(r"XPC[12] ", line):
            line = move_supply(line, supply("flops"))
        lines.append(line)
    return "\n".join(lines)


def currents():
    return ["i(Vdd)"] + [f"i(V{supply(key)})" for key, *_ in GROUPS]


# ============================================================================
# Runs
# ============================================================================

def present(node: str, cells: pathlib.Path, top: pathlib.Path) -> bool:
    """True when the netlists in use hold node."""
    parts = node.split(".")
    if len(parts) == 1:
        return True
    text = top.read_text() if len(parts) == 2 else cells.read_text()
    return parts[-1] in re.split(r"\s+", text)


def stage_nodes(cells: pathlib.Path, top: pathlib.Path):
    """(event, node, rising) with the first choice present, node None if none is."""
    chosen = []
    for event, choices in STAGES:
        found = [(node, rising) for node, rising in choices if present(node, cells, top)]
        chosen.append((event,) + (found[0] if found else (None, True)))
    return chosen


def read_run(folder: pathlib.Path, corner: dict, options: str, extra=(), schematic=False):
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(corner, options))
    cells = netlist(folder, schematic)
    vdd = float(corner["vdd"])
    # the relaxed part of the macro bench's pattern
    accesses = macro.pattern(STAGE_CODE)[:3 + len(macro.read_codes(STAGE_CODE))]
    text = grouped_deck(macro.deck(accesses, vdd, str(head), str(cells)), folder, vdd)
    events = stage_nodes(cells, folder / TOP_CELL)
    nodes = {node for _, node, _ in events if node} | {f"q{b}" for b in range(BITS)}
    nodes = sorted(nodes | {f"xm.wl{PREVIOUS_ROW}"} | set(extra))
    control = [
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({node})" for node in nodes) + " " + " ".join(currents()),
        f"tran {macro.STEP_PS}p {macro.edge_times_ns(accesses)[-1] + 0.5}n",
        "wrdata waves.dat " + " ".join(f"v({node})" for node in nodes) + " " + " ".join(currents()),
        ".endc",
        ".end",
        "",
    ]
    text = text[:text.index(".control")] + "\n".join(control)
    run_ngspice_klu_first(folder, "groups", text)
    time, vectors = read_waves(folder / "waves.dat", len(nodes) + len(currents()))
    waves = dict(zip(nodes + currents(), vectors))
    return accesses, vdd, time, waves, events


def read_energy(accesses, vdd, time, waves, events):
    """pJ per group, averaged over the reads at the fixed code."""
    edges = crossings(time, waves["clk"], vdd / 2)
    reads = [i for i, a in enumerate(accesses) if not a.write and a.code == STAGE_CODE]
    energy = {}
    for name in currents():
        total = sum(macro.cycle_energy(time, waves[name], edges[index], edges[index] + macro.PERIOD_NS * 1e-9, vdd)
                    for index in reads)
        energy[name] = 1e12 * total / len(reads)
    return energy


def stages(accesses, vdd, time, waves, chosen):
    """ns after the clock edge of each event of the stage read."""
    edges = crossings(time, waves["clk"], vdd / 2)
    start = edges[STAGE_ACCESS]
    stop = start + macro.PERIOD_NS * 1e-9
    events = []
    for event, node, rising in chosen:
        if node is None:
            events.append((event, None))
            continue
        found = crossings(time, waves[node], vdd / 2, rising=rising)
        found = found[(found >= start) & (found < stop)]
        events.append((event, 1e9 * (found[0] - start) if len(found) else None))
    arrivals = []
    access = accesses[STAGE_ACCESS]
    for bit in range(BITS):
        rising = bool((access.data >> bit) & 1)
        found = crossings(time, waves[f"q{bit}"], vdd / 2, rising=rising)
        found = found[(found > start) & (found < stop)]
        if len(found):
            arrivals.append(found[0] - start)
    events.append(("q at half supply, last bit", 1e9 * max(arrivals) if arrivals else None))
    window = (time >= start) & (time < stop)
    events.append((f"Row {PREVIOUS_ROW} wordline, highest (V)", float(waves[f"xm.wl{PREVIOUS_ROW}"][window].max())))
    return events


def idle_run(folder: pathlib.Path, corner: dict, options: str, state, schematic=False):
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(corner, options))
    cells = netlist(folder, schematic)
    vdd = float(corner["vdd"])
    text = grouped_deck(leakage.deck(vdd, str(head), str(cells), *state), folder, vdd)
    control = [
        ".control",
        "set num_threads=1",
        "save " + " ".join(currents()),
        f"tran 100p {leakage.SETTLE_NS}n",
    ]
    names = []
    for name in currents():
        label = "idle_" + name[3:-1].lower()
        names.append(label)
        control.append(f"meas tran {label} avg {name} from={leakage.AVERAGE_FROM_NS}n to={leakage.SETTLE_NS}n")
    control += [".endc", ".end", ""]
    text = text[:text.index(".control")] + "\n".join(control)
    values = read_results(run_ngspice_klu_first(folder, "idle", text), names)
    return {name: -1e9 * values["idle_" + name[3:-1].lower()] for name in currents()}


# ============================================================================
# Tables
# ============================================================================

def group_rows(values: dict):
    rows = [(title, values[f"i(V{supply(key)})"]) for key, title, *_ in GROUPS]
    rows.append(("Left on the common vdd", values["i(Vdd)"]))
    return rows


def table(title: str, unit: str, columns: dict) -> str:
    names = list(columns)
    lines = [f"| {title} | " + " | ".join(f"{name} ({unit})" for name in names) + " |"]
    lines.append("|" + "---|" * (len(names) + 1))
    keys = [row for row, _ in group_rows(next(iter(columns.values())))]
    for index, row in enumerate(keys):
        cells = [f"{group_rows(columns[name])[index][1]:.3f}" for name in names]
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    totals = [f"{sum(v for _, v in group_rows(columns[name])):.3f}" for name in names]
    lines.append("| Total | " + " | ".join(totals) + " |")
    return "\n".join(lines)


def stage_table(columns: dict) -> str:
    names = list(columns)
    lines = ["| Event | " + " | ".join(f"{name} (ns)" for name in names) + " |"]
    lines.append("|" + "---|" * (len(names) + 1))
    for index, (event, _) in enumerate(next(iter(columns.values()))):
        cells = []
        for name in names:
            value = columns[name][index][1]
            cells.append("none" if value is None else f"{value:.2f}")
        lines.append(f"| {event} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# ============================================================================
# Command
# ============================================================================

def main() -> int:
    global CELLS
    parser = argparse.ArgumentParser(description="per-group idle current, read energy and access stages")
    parser.add_argument("--out", default=str(ROOT / "build" / "groups"))
    parser.add_argument("--energy", default="tt,ss_cold", help="corners of the read runs")
    parser.add_argument("--idle", default="ff_hot", help="corners of the idle runs")
    parser.add_argument("--state", default="r0_p0_q1",
                        help="idle state of the leakage bench: registers, pins and q (r0_p0_q1 holds 0, pins low, q = 0xff)")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--schematic", action="store_true", help="simulate every block's schematic")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the block and top-level netlists")
    parser.add_argument("--save", default="", help="more nodes to keep in the read runs' waves.dat")
    args = parser.parse_args()

    CELLS = pathlib.Path(args.cells).resolve()
    out = pathlib.Path(args.out)
    table_of = corners()
    options = configuration()["spice"]["options"]
    reads = [c for c in args.energy.split(",") if c]
    extra = [node for node in args.save.split(",") if node]
    drawn = sorted(extracted_cells(args.schematic))
    label = f"extracted {', '.join(drawn)}, other blocks schematic" if drawn else "schematic"
    idles = [c for c in args.idle.split(",") if c]
    states = {leakage.state_name(*state): state for state in leakage.STATES}
    if args.state not in states:
        print(f"measure_groups: no idle state {args.state}; states are {', '.join(states)}", file=sys.stderr)
        return 1

    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        read_jobs = {c: pool.submit(read_run, out / f"read_{c}", table_of[c], options, extra, args.schematic) for c in reads}
        idle_jobs = {c: pool.submit(idle_run, out / f"idle_{c}", table_of[c], options, states[args.state], args.schematic) for c in idles}
        try:
            read_results_ = {c: job.result() for c, job in read_jobs.items()}
            idle_results = {c: job.result() for c, job in idle_jobs.items()}
        except (MeasurementError, OSError, ValueError) as error:
            print(f"measure_groups: {error}", file=sys.stderr)
            return 1

    report = []
    if idle_results:
        run = ", ".join(idle_results)
        report += [f"Idle current by group, leakage bench state {args.state} (checkerboard, clock and ce low), "
                   f"{run}, {label}, averaged from {leakage.AVERAGE_FROM_NS:g} to {leakage.SETTLE_NS:g} ns.", "",
                   table("Group", "nA", idle_results), ""]
        for corner, values in idle_results.items():
            report.append(f"Per bit at {corner}: {sum(values.values()) / 256:.4f} nA")
        report.append("")
    if read_results_:
        energies = {c: read_energy(*result) for c, result in read_results_.items()}
        run = ", ".join(read_results_)
        report += [f"Energy per read by group, macro bench pattern, {run}, {label}, "
                   f"reads at code {STAGE_CODE} (one clock period each).", "",
                   table("Group", "pJ", energies), ""]
        timings = {c: stages(*result) for c, result in read_results_.items()}
        report += [f"Access stages, macro bench pattern, read of row {STAGE_ROW} at code {STAGE_CODE} "
                   f"(access {STAGE_ACCESS}), {label}, ns after the clock edge at the macro pin.", "",
                   stage_table(timings), ""]
    text = "\n".join(report)
    (out / "groups.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
