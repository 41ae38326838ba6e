# ----------------------------------------------------------------------------
# characterize.py  block characterization for the real-number model
# ----------------------------------------------------------------------------
"""Access time, bitline and latch splits, read SNM and minimum cycle of
atalis_sram32x8 per trim code.

Short decks of the macro's own blocks, each loaded as the top level loads
it, give the address path, the clock-to-wordline path, the replica delay at
every code, one column read and the output latch. A read is composed from
them at the half-supply crossings of the row select, the wordline, the
replica wordline, the detector, sense enable and the amplifier's output.
The minimum cycle is composed the same way from the control's clear and
precharge return and the replica bitline's recovery.
"""

import dataclasses
import pathlib
import re
import resource

from atalis_sram import snm
from atalis_sram.bench import ROOT, MeasurementError, control_latches, read_results, run_ngspice

CELLS = ROOT / "cells"
TOP = CELLS / "atalis_sram32x8.spice"
CONTROL = CELLS / "timing_control.spice"
REPLICA = CELLS / "replica_column.spice"
ARRAY = CELLS / "sram_array.spice"
BITCELL = CELLS / "sram_cell.spice"
DRIVER = CELLS / "wl_driver.spice"
FOOTER = CELLS / "array_footer.spice"

CODES = tuple(range(8))
ROWS = 16
COLUMNS = 16
BITS = 8
REGISTERS = 15
REPLICA_READ_CELLS = 8
REPLICA_CELLS = 16

# the read whose stages the project's read path table lists: row 9, column 0
ROW = 9
COLUMN = 0

PERIOD_NS = 10.0
EDGE_PS = 60.0
SOURCE_OHMS = "1k"
STATES = ("first", "repeat")


# ============================================================================
# Results
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Characterization:
    vdd: float
    access_ns: tuple
    split_mv: tuple
    latch_mv: tuple
    snm_mv: float
    cycle_ns: tuple
    events: dict
    cpu_s: float
    unresolved: tuple = ()


# ============================================================================
# Netlist reading
# ============================================================================

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?", text.lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def spice_lines(text: str) -> list:
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt_elements(path: pathlib.Path, name: str) -> dict:
    """Element name (upper case) to its tokens, within subcircuit name."""
    lines = spice_lines(pathlib.Path(path).read_text())
    elements, inside = {}, False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            inside = True
        elif keyword == ".ends" and inside:
            return elements
        elif inside and not keyword.startswith("."):
            elements[tokens[0].upper()] = tokens
    raise MeasurementError(f"{pathlib.Path(path).name}: subcircuit {name} not found or not closed")


def element(path: pathlib.Path, subckt: str, name: str) -> list:
    elements = subckt_elements(path, subckt)
    if name.upper() not in elements:
        raise MeasurementError(f"{pathlib.Path(path).name}: {name} not found in {subckt}")
    return elements[name.upper()]


def gate_devices(path: pathlib.Path, subckt: str, port: str, kind: str) -> list:
    """Transistors of a block whose gate is port, kind pmos or nmos."""
    return [name for name, tokens in subckt_elements(path, subckt).items()
            if name.startswith("X") and len(tokens) > 5 and tokens[2] == port and kind in tokens[5]]


def parameter(tokens: list, key: str) -> str:
    for token in tokens:
        if token.lower().startswith(key + "="):
            return token.split("=", 1)[1]
    raise MeasurementError(f"{tokens[0]} has no {key}")


def device_copy(path: pathlib.Path, subckt: str, name: str, new_name: str, nodes: str) -> str:
    """A transistor of a block, renamed and reconnected, with its own sizes."""
    tokens = element(path, subckt, name)
    return " ".join([new_name, nodes] + tokens[5:])


def width(path: pathlib.Path, subckt: str, name: str) -> float:
    return spice_number(parameter(element(path, subckt, name), "w")) * 1e6


def capacitor(path: pathlib.Path, subckt: str, name: str, node: str, scale: float = 1.0) -> str:
    """A wire capacitor of a block or the top level, moved onto node."""
    value = spice_number(element(path, subckt, name)[3]) * scale
    return f"{name} {node} 0 {value * 1e15:.4f}f"


def cell_wire(netlist: str, node: str) -> float:
    """Capacitance on node inside the simulated bitcell (its extracted wire)."""
    total = 0.0
    for name, tokens in subckt_elements(pathlib.Path(netlist), "sram_cell").items():
        if name.startswith("C") and node in tokens[1:3]:
            total += spice_number(tokens[3])
    return total


def array_column_wire(column: int, bl: str, blb: str) -> list:
    """The tile's bitline capacitors of one column, other lines taken to vss."""
    rename = {f"bl{column}": bl, f"blb{column}": blb}
    lines = []
    for name, tokens in subckt_elements(ARRAY, "sram_array").items():
        if name.startswith("C") and (tokens[1] in rename or tokens[2] in rename):
            nodes = [rename.get(tokens[1], "0"), rename.get(tokens[2], "0")]
            lines.append(f"{name} {nodes[0]} {nodes[1]} {tokens[3]}")
    return lines


def subcircuits(text: str) -> dict:
    """Subcircuit name to the token lists of its elements."""
    found, current = {}, None
    for line in spice_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1:
            current = found.setdefault(tokens[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current.append(tokens)
    return found


def instance_of(tokens: list) -> str:
    """The subcircuit or model that an X line instantiates."""
    names = [token for token in tokens[1:] if "=" not in token]
    if not names:
        raise MeasurementError(f"{tokens[0]}: no subcircuit named")
    return names[-1]


def device_count(text: str) -> int:
    """Transistors that a deck instantiates, subcircuits flattened.

    The subcircuits come from the deck's own includes. An X line whose name
    none of them defines is a device of the kit, and so is an M line.
    """
    top, library, control, inside = [], {}, False, False
    for line in spice_lines(text)[1:]:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt"
        elif keyword == ".include" and not control:
            path = pathlib.Path(tokens[1].strip("'\""))
            try:
                library.update(subcircuits(path.read_text()))
            except OSError as error:
                raise MeasurementError(f"device count: {error}") from error
        elif not control and not inside and not keyword.startswith("."):
            top.append(tokens)
    library.update(subcircuits(text))

    def count(elements, depth):
        if depth > 20:
            raise MeasurementError("device count: subcircuits nest too deep")
        total = 0
        for tokens in elements:
            kind = tokens[0][0].upper()
            if kind == "M":
                total += 1
            elif kind == "X":
                name = instance_of(tokens)
                total += count(library[name], depth + 1) if name in library else 1
        return total

    return count(top, 0)


# ============================================================================
# Deck pieces
# ============================================================================

def includes(header: str, netlist: str, *upper: str):
    return [f".include {header}", f".include {netlist}"] + [f".include {CELLS / name}" for name in upper]


def pwl(name: str, node: str, points, vdd: float):
    """A source through a series resistor; points are (ns, fraction of vdd)."""
    text = " ".join(f"{t:.4f}n {v * vdd:.4f}" for t, v in points)
    return [f"V{name} {node}_src 0 pwl({text})", f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def steady(name: str, node: str, fraction: float, vdd: float):
    return [f"V{name} {node}_src 0 {fraction * vdd:.4f}", f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def static(name: str, node: str, high: bool, vdd: float):
    return steady(name, node, 1.0 if high else 0.0, vdd)


def load(name: str, node: str, at: str, parts) -> list:
    """Gates of devices outside the deck, summed by model and length.

    parts holds (file, subcircuit, device, count). Each sum becomes one
    device with its source and drain at node at.
    """
    widths = {}
    for path, subckt, device, count in parts:
        tokens = element(path, subckt, device)
        key = (tokens[5], parameter(tokens, "l"))
        widths[key] = widths.get(key, 0.0) + count * width(path, subckt, device)
    lines = []
    for index, ((model, length), total) in enumerate(sorted(widths.items())):
        bulk = "vdd" if "pmos" in model else "0"
        lines.append(f"XL{name}{index} {at} {node} {at} {bulk} {model} w={total:.3f}u l={length}")
    return lines


def row_load(name: str, node: str, cells: int, netlist: str):
    """Access gates and extracted wire of cells on a wordline. Half the access
    devices face a stored 0 and conduct, the other half stay off."""
    lines = load(f"{name}ON", node, "0", [(BITCELL, "sram_cell", "XPG1", cells)])
    lines += load(f"{name}OFF", node, "vdd", [(BITCELL, "sram_cell", "XPG2", cells)])
    wire = cells * cell_wire(netlist, "wl")
    if wire > 0:
        lines.append(f"C{name}W {node} 0 {wire * 1e15:.4f}f")
    return lines


def scaled_copy(path: pathlib.Path, subckt: str, name: str, new_name: str, nodes: str, count: int) -> str:
    """A transistor of a block as count of them in parallel, one device."""
    tokens = element(path, subckt, name)
    sizes = [f"w={count * width(path, subckt, name):.3f}u" if token.lower().startswith("w=") else token
             for token in tokens[6:]]
    return " ".join([new_name, nodes, tokens[5]] + sizes)


def read_row(node: str, cells: int, netlist: str):
    """Cells of a row being read, lumped into one: the access device on the
    side that holds 0, drawing its bitline's current into avss through the
    driver, and the one on the side that holds 1, off.

    Gate loads at a fixed bias made the top of the wordline's rise 40 mV
    slow at tt, and with it the split, because a conducting access device
    is in saturation with its source lifted, not a full channel at 0 V.
    """
    lines = [
        scaled_copy(BITCELL, "sram_cell", "XPG1", f"XRON{node}", f"vdd {node} {node}_q 0", cells),
        scaled_copy(BITCELL, "sram_cell", "XPD1", f"XRDN{node}", f"{node}_q vdd avss 0", cells),
        scaled_copy(BITCELL, "sram_cell", "XPG2", f"XROFF{node}", f"vdd {node} vdd 0", cells),
    ]
    wire = cells * cell_wire(netlist, "wl")
    if wire > 0:
        lines.append(f"CRW{node} {node} 0 {wire * 1e15:.4f}f")
    return lines


def replica_row_devices():
    """Replica cells on rwl, and copies of the column's other devices on it."""
    rename = {"rwl": "rwl", "vss": "0", "vdd": "vdd"}
    cells, copies = 0, []
    for name, tokens in subckt_elements(REPLICA, "replica_column").items():
        if not name.startswith("X"):
            continue
        if instance_of(tokens) == "sram_cell":
            cells += tokens[3] == "rwl"
        elif "rwl" in tokens[1:5]:
            if any(node not in rename for node in tokens[1:5]):
                raise MeasurementError(f"replica column: {name} joins rwl to a node that no deck holds")
            copies.append(" ".join([f"{name}C"] + [rename[node] for node in tokens[1:5]] + tokens[5:]))
    return cells, copies


def replica_row_load(netlist: str):
    """What the replica column puts on rwl, for a deck without the column.

    The devices that match rwl to a real row load it as much as the cells'
    own gates. Left out, they made the replica row 10 ps early at tt, so
    the model placed sense enable early and its split fell short of the
    macro's.
    """
    cells, copies = replica_row_devices()
    if cells != REPLICA_READ_CELLS:
        raise MeasurementError(f"replica column: {cells} cells on rwl, expected {REPLICA_READ_CELLS}")
    lines = load("RWON", "rwl", "0", [(BITCELL, "sram_cell", "XPG1", cells)])
    lines += load("RWOFF", "rwl", "vdd", [(BITCELL, "sram_cell", "XPG2", cells)])
    lines += copies
    lines.append(capacitor(REPLICA, "replica_column", "CRWL", "rwl"))
    wire = cells * cell_wire(netlist, "wl")
    if wire > 0:
        lines.append(f"CRWW rwl 0 {wire * 1e15:.4f}f")
    return lines


def footer_share(reading_cells: int, sharing_cells: int, idle_held: int, netlist: str):
    """The footer switch's share of a read, for a deck with fewer cells.

    Every read draws the current of the cells that read at once through
    the one footer, which lifts avss. A deck that reads reading_cells of
    sharing_cells gets that share of the switch's width, of the grid
    capacitance and of the idle cells on avss, so that avss rises as in the
    macro; idle_held counts the idle cells that the deck holds itself, and a
    deck that holds more than its share keeps them all. The replica row
    ends at the detector, before the selected row is up, so a row reads
    alone and the replica's cells read alone. The idle cells' drivers and
    wire hold most of the capacitance on avss. The rest of the switch stays
    on fen as a gate load.
    """
    share = reading_cells / sharing_cells
    idle = max(0, round(share * (ROWS * COLUMNS + REPLICA_CELLS - sharing_cells)) - idle_held)
    tokens = element(FOOTER, "array_footer", "XSW")
    switch_width = width(FOOTER, "array_footer", "XSW") * share
    fingers = max(1, round(int(parameter(tokens, "ng")) * share))
    others = [t for t in tokens[6:] if not t.lower().startswith(("w=", "ng="))]
    switch = ["XSW avss fen 0 0", tokens[5], f"w={switch_width:.3f}u"] + others + [f"ng={fingers}"]
    rest = (1 - share) * width(FOOTER, "array_footer", "XSW")
    lines = [
        " ".join(switch),
        device_copy(FOOTER, "array_footer", "XCL", "XCL", "avss 0 0 vdd"),
        capacitor(TOP, "atalis_sram32x8", "CAVSS", "avss", share),
    ]
    if rest > 0:
        lines.append(f"XLFEN 0 fen 0 0 {tokens[5]} w={rest:.3f}u {' '.join(others)}")
    if idle:
        lines += [
            scaled_copy(BITCELL, "sram_cell", "XPD1", "XIDLEON", "avss vdd avss 0", idle),
            scaled_copy(BITCELL, "sram_cell", "XPD2", "XIDLEOFF", "vdd avss avss 0", idle),
            f"CIDLE avss 0 {idle * cell_wire(netlist, 'avss') * 1e15:.4f}f",
        ]
    return lines


def pulses(name: str, node: str, accesses, rising: bool, vdd: float, delay_ns: float = 0.0):
    """A control line that changes at the start of each access and back after its end."""
    idle, active = (0.0, 1.0) if rising else (1.0, 0.0)
    points = [(0.0, idle)]
    for start, end in accesses:
        points += [(start, idle), (start + EDGE_PS / 1000, active)]
        if end is not None:
            points += [(end + delay_ns, active), (end + delay_ns + EDGE_PS / 1000, idle)]
    return pwl(name, node, points, vdd)


# The replica wordline must be down before precharge returns, as it is in
# the macro, or the replica cells fight the recovery of the bitline. The
# access is disarmed after precharge has returned, as the clear does it.
PRECHARGE_AFTER_NS = 1.0
DISARM_AFTER_NS = 0.5


def precharge_source(vdd: float, accesses, edge):
    """Precharge released at the start of each access and returned
    PRECHARGE_AFTER_NS after its end, along edge: (ns from the half-supply
    crossing, fraction of the swing fallen)."""
    points = [(0.0, 0.0)]
    for start, end in accesses:
        points += [(start, 0.0), (start + EDGE_PS / 1000, 1.0)]
        at = end + PRECHARGE_AFTER_NS
        points += [(at + offset, 1.0 - fallen) for offset, fallen in edge]
    return pwl("pcb", "pcb", points, vdd)


def enable_sources(vdd: float, accesses):
    """The arming (armb falls with the access) and the held stop (stopb falls
    at the end of each access and rises once the access is disarmed, after
    precharge has returned)."""
    arm = [(0.0, 1.0)]
    stop = [(0.0, 1.0)]
    for start, end in accesses:
        arm += [(start, 1.0), (start + EDGE_PS / 1000, 0.0)]
        if end is not None:
            stop += [(end, 1.0), (end + EDGE_PS / 1000, 0.0)]
            after = end + PRECHARGE_AFTER_NS + DISARM_AFTER_NS
            arm += [(after, 0.0), (after + EDGE_PS / 1000, 1.0)]
            stop += [(after + EDGE_PS / 1000, 0.0), (after + 2 * EDGE_PS / 1000, 1.0)]
    return pwl("armb", "armb", arm, vdd) + pwl("stopb", "stopb", stop, vdd)


def rail(vdd: float, accesses, reading_cells: int, sharing_cells: int, idle_held: int, netlist: str,
         release, precharge_edge=None):
    """Footer gate, wordline enable, the wordline rail, the row enable and the
    replica row driver, as in the control, for a deck with one real wl_driver.

    actb falls at the start of each access and rises at its end; fen, wlenb,
    the rail and the footer follow through copies of the control's own
    drivers. Precharge and the arming are released release[0] and
    release[1] ns after actb, as the control deck measured them. Where the
    accesses end, the stop ends the rows through the row enable and precharge
    returns along precharge_edge PRECHARGE_AFTER_NS later; otherwise the stop
    stays low and precharge stays released.
    """
    ending = all(end is not None for _, end in accesses)
    if not ending and any(end is not None for _, end in accesses):
        raise ValueError("either every access of a deck ends or none does")
    if ending and precharge_edge is None:
        raise ValueError("accesses that end need the precharge return edge")
    precharged = [(start + release[0], end) for start, end in accesses]
    armed = [(start + release[1], end) for start, end in accesses]
    lines = ["* footer gate and precharge release"]
    lines += pulses("actb", "actb", accesses, False, vdd)
    if ending:
        lines += precharge_source(vdd, precharged, precharge_edge)
    else:
        lines += pulses("pcb", "pcb", precharged, True, vdd)
    lines += pulses("arm", "arm", armed, True, vdd, PRECHARGE_AFTER_NS + DISARM_AFTER_NS)
    lines.append(device_copy(CONTROL, "timing_control", "XPF1", "XPF1", "fen actb vdd vdd"))
    lines.append(device_copy(CONTROL, "timing_control", "XNF1", "XNF1", "fen actb 0 0"))
    lines.append(capacitor(CONTROL, "timing_control", "CFEN", "fen"))
    lines += footer_share(reading_cells, sharing_cells, idle_held, netlist)

    lines.append("* arming and the held stop")
    lines += enable_sources(vdd, [(start, end if ending else None) for start, end in armed])
    lines.append(device_copy(CONTROL, "timing_control", "XPTB", "XPTB", "stop stopb vdd vdd"))
    lines.append(device_copy(CONTROL, "timing_control", "XNTB", "XNTB", "stop stopb 0 0"))

    lines.append("* wordline enable and rail, with the other fifteen drivers")
    # every deck reads, so the row enable's write input stays high and its
    # pull-up XPW0 is left out
    lines += static("rd", "rd", True, vdd)
    for device, nodes in (("XPW1", "rwlenb pcb vdd vdd"), ("XPW2", "rwlenb fen vdd vdd"),
                          ("XNW2", "rwlenb pcb xw2 0"), ("XNW3", "xw2 fen xw1 0"),
                          ("XNW1", "xw1 rd 0 0"),
                          ("XPW3", "wlenb pcb vdd vdd"), ("XPW4", "wlenb fen vdd vdd"),
                          ("XPW9", "wlenb stopb vdd vdd"), ("XNWA", "wlenb pcb xr1 0"),
                          ("XNWB", "xr1 fen xr2 0"), ("XNW9", "xr2 stopb 0 0"),
                          ("XPH", "wlvdd wlenb vdd vdd"), ("XNH", "wlvdd wlenb 0 0")):
        lines.append(device_copy(CONTROL, "timing_control", device, device, nodes))
    lines.append(capacitor(CONTROL, "timing_control", "CWLEN", "wlenb"))
    lines.append(capacitor(TOP, "atalis_sram32x8", "CWLV", "wlvdd"))
    lines += idle_drivers(ROWS - 1)

    lines.append("* replica row driver")
    for device, nodes in (("XPRW1", "yrw1 stop vdd vdd"), ("XPRW2", "yrw2 armb yrw1 vdd"),
                          ("XPRW3", "rwl rwlenb yrw2 vdd"), ("XNRW1", "rwl rwlenb 0 0"),
                          ("XNRW2", "rwl armb 0 0"), ("XNRW3", "rwl stop 0 0")):
        lines.append(device_copy(CONTROL, "timing_control", device, device, nodes))
    lines.append(capacitor(CONTROL, "timing_control", "CRWD", "rwl"))
    return lines


def idle_drivers(count: int):
    """Unselected wl_drivers: the pull-up on the rail, off with its row low,
    and the kill device's gate on wlenb."""
    tokens = element(DRIVER, "wl_driver", "XPO")
    pull_up = width(DRIVER, "wl_driver", "XPO") * count
    others = [t for t in tokens[6:] if not t.lower().startswith("w=")]
    lines = [" ".join(["XIDLE 0 vdd wlvdd vdd", tokens[5], f"w={pull_up:.3f}u"] + others)]
    lines += load("KILL", "wlenb", "0", [(DRIVER, "wl_driver", "XNK", count)])
    return lines


def hold(high: str, low: str, vdd: float):
    return [f".ic v({high})={vdd:.4f}", f".nodeset v({low})=0"]


def half(vdd: float) -> str:
    return f"{vdd / 2:.4f}"


# ============================================================================
# Clock
# ============================================================================
# Three reads a period apart: row 9 from idle (row 8 selected), row 8, and
# row 9 again, when the rail still sits near a PMOS threshold from the read
# before. The first and the last are measured.

CONTROL_EDGE_NS = 0.5
READS = 3


def clock_edges():
    return [CONTROL_EDGE_NS + index * PERIOD_NS for index in range(READS)]


def clock(vdd: float, flops: int, control_held: bool):
    """The bench's two clock inverters onto clk, with the clock inputs of the
    registers that the deck does not hold: flops input flops, and the timing
    control's own unless the deck holds the control."""
    points = [(0.0, 0.0)]
    for edge in clock_edges():
        points += [(edge, 0.0), (edge + EDGE_PS / 1000, 1.0),
                   (edge + PERIOD_NS / 2, 1.0), (edge + PERIOD_NS / 2 + EDGE_PS / 1000, 0.0)]
    text = " ".join(f"{t:.4f}n {v * vdd:.4f}" for t, v in points)
    lines = [
        "* clock through two inverters, with the other registers' clock inputs",
        f"Vclk clks 0 pwl({text})",
        "XPC1 clkn clks vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "XNC1 clkn clks 0 0 sg13_lv_nmos w=1u l=0.13u",
        "XPC2 clk clkn vdd vdd sg13_lv_pmos w=4u l=0.13u",
        "XNC2 clk clkn 0 0 sg13_lv_nmos w=2u l=0.13u",
        capacitor(TOP, "atalis_sram32x8", "CCLK", "clk"),
    ]
    flop = CELLS / "input_flop.spice"
    pull_up = [(flop, "input_flop", name, flops) for name in gate_devices(flop, "input_flop", "clk", "pmos")]
    pull_down = [(flop, "input_flop", name, flops) for name in gate_devices(flop, "input_flop", "clk", "nmos")]
    if not control_held:
        pull_up.append((CONTROL, "timing_control", "XPC1", 1))
        pull_down.append((CONTROL, "timing_control", "XNC1", 1))
    lines += load("CKP", "clk", "vdd", pull_up)
    lines += load("CKN", "clk", "0", pull_down)
    return lines


# ============================================================================
# Address deck
# ============================================================================
# The addr[1] register and the predecoder, each select loaded by its four
# wordline drivers. Row 9 is reached through the register's qb, the later of
# its outputs. The control deck takes the select edges from here. The select
# is still rising when the rail does, so its shape sets the wordline as much
# as its half-supply time, and each edge is recorded at ten levels.

ADDRESS_STOP_AFTER_NS = 1.5
SELECT_LEVELS = (10, 20, 30, 40, 50, 60, 70, 80, 90, 95)
ADDRESS_NAMES = tuple(
    [f"clock_at_{read}" for read in range(1, READS + 1)]
    + [f"select{row}_{read}_{level}" for row in (8, 9) for read in range(1, READS + 1) for level in SELECT_LEVELS]
)


def address_deck(vdd: float, header: str, netlist: str) -> str:
    edges = clock_edges()
    lines = ["atalis_sram32x8 characterization, address path"] + includes(header, netlist)
    lines += ["", f"Vdd vdd 0 {vdd:.4f}", ""]
    lines += clock(vdd, REGISTERS - 2, False)

    lines.append("* address register and predecode")
    change = [edge + PERIOD_NS / 2 for edge in edges[:2]]
    lines += pwl("a1", "addr1", [(0.0, 1.0), (change[0], 1.0), (change[0] + EDGE_PS / 1000, 0.0),
                                 (change[1], 0.0), (change[1] + EDGE_PS / 1000, 1.0)], vdd)
    lines.append("XFA1 addr1 clk a1q a1qb vdd 0 input_flop")
    for name, node, high in (("a2", "a2q", False), ("a2b", "a2qb", True), ("a3", "a3q", False),
                             ("a3b", "a3qb", True), ("a4", "a4q", True), ("a4b", "a4qb", False)):
        lines += static(name, node, high, vdd)
    lines.append("XPRE a1q a1qb a2q a2qb a3q a3qb a4q a4qb pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd 0 predecoder")

    lines.append("* four wordline drivers on each select that moves")
    drivers = ROWS // 4
    for node, nmos, pmos in (("pa0", "XNN1", "XPN1"), ("pa1", "XNN1", "XPN1"), ("pb2", "XNN2", "XPN2")):
        lines += load(f"{node.upper()}N", node, "0", [(DRIVER, "wl_driver", nmos, drivers)])
        lines += load(f"{node.upper()}P", node, "vdd", [(DRIVER, "wl_driver", pmos, drivers)])

    lines.append("* idle start: the register holds 0, row 8 selected")
    lines += hold("xfa1.s", "xfa1.sb", vdd)

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(clk) v(pa0) v(pa1)",
        f"tran 10p {edges[-1] + ADDRESS_STOP_AFTER_NS:.4f}n",
    ]
    for read in range(1, READS + 1):
        lines.append(f"meas tran clock_at_{read} when v(clk)={half(vdd)} rise={read}")
    for row, node, edges_of in ((9, "pa1", ("rise=1", "fall=1", "rise=2")),
                                (8, "pa0", ("fall=1", "rise=1", "fall=2"))):
        for read, which in enumerate(edges_of, start=1):
            for level in SELECT_LEVELS:
                fraction = level / 100 if which.startswith("rise") else 1 - level / 100
                lines.append(f"meas tran select{row}_{read}_{level} when v({node})={fraction * vdd:.4f} {which}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def select_edge(times, levels=SELECT_LEVELS):
    """Points (ns, fraction of the swing) of an edge crossing levels (percent)
    at times, carried on to both rails at the slopes of its outer segments."""
    fractions = [level / 100 for level in levels]
    if len(times) != len(levels):
        raise MeasurementError(f"an edge needs {len(levels)} crossings, not {len(times)}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("an edge does not cross its levels in order")
    start = times[0] - (times[1] - times[0]) * fractions[0] / (fractions[1] - fractions[0])
    stop = times[-1] + (times[-1] - times[-2]) * (1 - fractions[-1]) / (fractions[-1] - fractions[-2])
    return [(start, 0.0)] + list(zip(times, fractions)) + [(stop, 1.0)]


def select_source(name: str, node: str, address: dict, row: int, vdd: float):
    """A row select that follows every edge the address deck measured on it."""
    level = 1.0 if row == 8 else 0.0
    points = [(0.0, level)]
    for read in range(1, READS + 1):
        times = [1e9 * address[f"select{row}_{read}_{percent}"] for percent in SELECT_LEVELS]
        edge = select_edge(times)
        points += [(time, abs(level - fraction)) for time, fraction in edge]
        level = 1.0 - level
    return pwl(name, node, points, vdd)


# ============================================================================
# Control deck
# ============================================================================
# The same three reads, the row selects fed from sources placed by the
# address deck. The detector fires late in each read through a copy of the
# replica's detector, well after both wordlines are up, so that detector to
# sense enable is measured on its own. It stays high until precharge has
# returned, as it does in the macro, where the replica bitline recovers only
# after that, and on until the clear has run through.

DETECTOR_AFTER_NS = 3.5
DETECTOR_RAMP_PS = 150.0
DETECTOR_HIGH_NS = 4.0
CONTROL_STOP_AFTER_NS = DETECTOR_AFTER_NS + 3.0
SELECT_PLACEMENT_S = 5e-12

PRECHARGE_LEVELS = SELECT_LEVELS
CONTROL_NAMES = tuple(
    f"{event}_{state}" for state in STATES
    for event in ("clock_wordline", "clock_replica", "clock_detector", "detector_sense",
                  "select_at", "enable_at")
) + ("clock_active", "clock_close", "active_precharge", "active_arm", "detector_precharge", "precharge_at",
     "detector_fall_at", "detector_clear", "detector_amplifiers") + tuple(
    f"precharge_{level}" for level in PRECHARGE_LEVELS
)


def detector_source(vdd: float):
    """The replica bitline that feeds the detector copy: low from
    DETECTOR_AFTER_NS after each edge for DETECTOR_HIGH_NS."""
    ramp = DETECTOR_RAMP_PS / 1000
    points = [(0.0, 1.0)]
    for edge in clock_edges():
        fall = edge + DETECTOR_AFTER_NS
        points += [(fall, 1.0), (fall + ramp, 0.0)]
        points += [(fall + DETECTOR_HIGH_NS, 0.0), (fall + DETECTOR_HIGH_NS + ramp, 1.0)]
    return pwl("rbl", "rbl", points, vdd)


def control_deck(vdd: float, header: str, netlist: str, address: dict, write: bool = False) -> str:
    """The control deck's reads, or with write set its writes, in which the
    replica stays quiet and the detector low."""
    edges = clock_edges()
    lines = [f"atalis_sram32x8 characterization, control path, {'writes' if write else 'reads'}"]
    lines += includes(header, netlist)
    lines += ["", f"Vdd vdd 0 {vdd:.4f}", ""]
    lines += clock(vdd, REGISTERS - 1, True)

    # The select edges already carry the wire and the other drivers, so only
    # the two real drivers load the sources here.
    lines.append("* row selects from the address deck, pb2 held")
    lines += select_source("pa0", "pa0", address, 8, vdd)
    lines += select_source("pa1", "pa1", address, 9, vdd)
    lines += static("pb2", "pb2", True, vdd)

    lines.append("* control, accesses of column 0")
    lines += static("ce", "ce", True, vdd)
    lines += static("weq", "weq", write, vdd)
    lines += static("a0", "a0q", False, vdd)
    lines += static("a0b", "a0qb", True, vdd)
    lines.append("XCTL clk ce weq a0q a0qb det pcb spcb fen wlenb rwl arm sae rdb0 rdb1 wr0 wr1 wlvdd "
                 "vdd 0 timing_control")
    lines.append("XFOOT avss fen vdd 0 array_footer")
    lines.append(capacitor(TOP, "atalis_sram32x8", "CAVSS", "avss"))

    lines.append("* loads of the control's outputs")
    precharge = CELLS / "precharge.spice"
    amplifier = CELLS / "sense_amp.spice"
    column_io = CELLS / "column_io.spice"
    lines += load("PCB", "pcb", "vdd",
                  [(precharge, "precharge", device, COLUMNS) for device in ("XPB", "XPBB", "XPEQ")]
                  + [(REPLICA, "replica_column", "XPRE", 1)])
    lines += load("PCBF", "pcb", "0", [(column_io, "column_io", "XNF", BITS)])
    lines += load("SPCB", "spcb", "vdd", [(amplifier, "sense_amp", device, BITS)
                                          for device in gate_devices(amplifier, "sense_amp", "pcb", "pmos")])
    lines += load("ARM", "arm", "vdd", [(REPLICA, "replica_column", "XPRA", 1)])
    for kind, at in (("pmos", "vdd"), ("nmos", "0")):
        lines += load(f"SAE{kind[0].upper()}", "sae", at, [(amplifier, "sense_amp", device, BITS)
                                                         for device in gate_devices(amplifier, "sense_amp", "sae", kind)])
    for node in ("rdb0", "rdb1"):
        lines += load(node.upper(), node, "vdd", [(column_io, "column_io", device, BITS)
                                                  for device in ("XPR0", "XPR0B")])
    for node in ("wr0", "wr1"):
        lines += load(node.upper(), node, "0", [(column_io, "column_io", device, BITS)
                                                for device in ("XNW0", "XNW0B", "XNH1", "XNH1B")])

    lines.append("* rows 8 and 9, other drivers on the enable and rail")
    for row, select in ((8, "pa0"), (9, "pa1")):
        lines.append(f"XWL{row} {select} pb2 wlenb wl{row} wlvdd vdd 0 wl_driver")
        lines += row_load(f"ROW{row}", f"wl{row}", COLUMNS, netlist)
        lines.append(capacitor(ARRAY, "sram_array", f"CWL{row}", f"wl{row}"))
    lines.append(capacitor(TOP, "atalis_sram32x8", "CWLV", "wlvdd"))
    lines += idle_drivers(ROWS - 2)

    lines.append("* the replica column's rwl")
    lines += replica_row_load(netlist)

    lines.append("* detector copy, fed by a replica bitline that falls late in each read")
    lines += steady("rbl", "rbl", 1.0, vdd) if write else detector_source(vdd)
    lines.append(device_copy(REPLICA, "replica_column", "XPD1", "XPD1", "det rbl vdd vdd"))
    lines.append(device_copy(REPLICA, "replica_column", "XND1", "XND1", "det rbl 0 0"))

    lines.append("* idle start: the control holds 0, disarmed")
    lines += hold("xctl.s", "xctl.sb", vdd)
    lines += control_latches(vdd)

    level = half(vdd)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(clk) v(pa1) v(wlenb) v(wl9) v(rwl) v(det) v(sae) v(pcb) v(spcb) v(arm) v(xctl.act) v(xctl.actb) "
        "v(xctl.clr) v(xctl.ck)",
    ]
    if write:
        lines += [
            f"tran 10p {edges[0] + CONTROL_STOP_AFTER_NS:.4f}n",
            f"meas tran write_clear trig v(clk) val={level} rise=1 targ v(xctl.clr) val={level} fall=1",
            f"meas tran write_precharge trig v(clk) val={level} rise=1 targ v(pcb) val={level} fall=1",
            f"meas tran write_replica_max max v(rwl)",
            ".endc", ".end", "",
        ]
        return "\n".join(lines)
    lines.append(f"tran 10p {edges[-1] + CONTROL_STOP_AFTER_NS:.4f}n")
    for state, index in zip(STATES, (1, 3)):
        lines += [
            f"meas tran clock_wordline_{state} trig v(clk) val={level} rise={index} "
            f"targ v(wl9) val={level} rise={(index + 1) // 2}",
            f"meas tran clock_replica_{state} trig v(clk) val={level} rise={index} "
            f"targ v(rwl) val={level} rise={index}",
            f"meas tran clock_detector_{state} trig v(clk) val={level} rise={index} "
            f"targ v(det) val={level} rise={index}",
            f"meas tran detector_sense_{state} trig v(det) val={level} rise={index} "
            f"targ v(sae) val={level} rise={index}",
            f"meas tran select_at_{state} when v(pa1)={level} rise={(index + 1) // 2}",
            f"meas tran enable_at_{state} when v(wlenb)={level} fall={index}",
        ]
    lines += [
        f"meas tran clock_active trig v(clk) val={level} rise=1 targ v(xctl.act) val={level} rise=1",
        f"meas tran clock_close trig v(clk) val={level} rise=1 targ v(xctl.ck) val={level} rise=1",
        f"meas tran active_precharge trig v(xctl.actb) val={level} fall=1 targ v(pcb) val={level} rise=1",
        f"meas tran active_arm trig v(xctl.actb) val={level} fall=1 targ v(arm) val={level} rise=1",
        f"meas tran detector_precharge trig v(det) val={level} rise=1 targ v(pcb) val={level} fall=1",
        f"meas tran precharge_at when v(pcb)={level} fall=1",
        f"meas tran detector_fall_at when v(det)={level} fall=1",
        f"meas tran detector_clear trig v(det) val={level} rise=1 targ v(xctl.clr) val={level} fall=1",
        f"meas tran detector_amplifiers trig v(det) val={level} rise=1 targ v(spcb) val={level} fall=1",
    ]
    for percent in PRECHARGE_LEVELS:
        lines.append(f"meas tran precharge_{percent} when v(pcb)={(1 - percent / 100) * vdd:.4f} fall=1")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ============================================================================
# Replica deck
# ============================================================================
# The replica column at each code, its row driven from the rail beside row 9.
# Each code reads twice a period apart, because a trim load behind an on
# switch is left a threshold below vdd by the first read and gives up less
# charge in the second. The trim pins are altered between runs. Precharge
# returns after the first read along the edge that the control deck
# measured, and the recovery of the replica bitline until the detector falls
# is taken there.

RAIL_AT_NS = 0.3
READ_LENGTH_NS = 1.5
REPLICA_STOP_AFTER_NS = 1.7


def replica_names():
    names = [f"replica_detector_{state}_{code}" for state in STATES for code in CODES]
    return names + [f"precharge_detector_{code}" for code in CODES]


def precharge_edge(control: dict):
    """The control deck's precharge return as (ns from its half-supply
    crossing, fraction of the swing fallen)."""
    times = [control[f"precharge_{level}"] for level in PRECHARGE_LEVELS]
    middle = control["precharge_at"]
    return [(1e9 * (time - middle), fallen) for time, fallen in select_edge(times, PRECHARGE_LEVELS)]


# the control's gates on the detector: arming, stop, sense enable, replica row
DETECTOR_PMOS = ("XPR2", "XPT8", "XPE2", "XPRW1")
DETECTOR_NMOS = ("XNR2", "XNT7", "XNE1", "XNRW3")


def replica_deck(vdd: float, header: str, netlist: str, edge, release) -> str:
    accesses = [(RAIL_AT_NS + index * PERIOD_NS, RAIL_AT_NS + index * PERIOD_NS + READ_LENGTH_NS)
                for index in range(len(STATES))]
    lines = ["atalis_sram32x8 characterization, replica column"]
    lines += includes(header, netlist, "replica_column.spice")
    lines += ["", f"Vdd vdd 0 {vdd:.4f}", ""]
    lines += rail(vdd, accesses, REPLICA_READ_CELLS, REPLICA_READ_CELLS, REPLICA_CELLS - REPLICA_READ_CELLS,
                  netlist, release, edge)

    lines.append("* row 9")
    lines += static("pa", "pa", True, vdd)
    lines += static("pb", "pb", True, vdd)
    lines.append("XWL9 pa pb wlenb wl wlvdd vdd 0 wl_driver")
    lines += row_load("ROW", "wl", COLUMNS, netlist)
    lines.append(capacitor(ARRAY, "sram_array", f"CWL{ROW}", "wl"))

    lines.append("* replica column and the control's detector inputs")
    for bit in range(3):
        lines += static(f"trim{bit}", f"trim{bit}", False, vdd)
    lines.append("XREP rwl pcb arm trim0 trim1 trim2 det vdd avss 0 replica_column")
    lines += load("DETP", "det", "vdd", [(CONTROL, "timing_control", device, 1) for device in DETECTOR_PMOS])
    lines += load("DETN", "det", "0", [(CONTROL, "timing_control", device, 1) for device in DETECTOR_NMOS])

    level = half(vdd)
    stop = accesses[-1][0] + REPLICA_STOP_AFTER_NS
    lines += ["", ".control", "set num_threads=1", "save v(rwl) v(det) v(pcb) v(xrep.rbl)"]
    for code in CODES:
        for bit in range(3):
            lines.append(f"alter vtrim{bit} dc={vdd if (code >> bit) & 1 else 0.0:.4f}")
        lines.append(f"tran 10p {stop:.4f}n")
        for index, state in enumerate(STATES, start=1):
            lines.append(f"meas tran replica_detector_{state}_{code} trig v(rwl) val={level} rise={index} "
                         f"targ v(det) val={level} rise={index}")
        lines.append(f"meas tran precharge_detector_{code} trig v(pcb) val={level} fall=1 "
                     f"targ v(det) val={level} fall=1")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ============================================================================
# Column deck
# ============================================================================
# Column 0 with its sixteen cells, row 9 selected, read through the column
# mux into a sense amplifier that drives the output latch's input gates.
# Sense enable comes from a copy of the control's driver, whose input edge is
# placed so that sense enable follows the wordline by the delay that the
# control and replica decks give for the code.

COLUMN_STOP_AFTER_NS = 1.2
SETTLED_BEFORE_NS = 0.05
PLACEMENT_S = 2e-12

# The model fails a read whose split at sense enable is under 90 mV on the
# bitlines (section 6 of the atalis-sram architecture) or under 70 mV on the
# amplifier's latch nodes, six of its offset sigmas of up to 11.6 mV, so q
# need not resolve below either.
SPLIT_FAIL_MV = 90.0
LATCH_FAIL_MV = 70.0

LATCH = CELLS / "output_latch.spice"
AMPLIFIER = CELLS / "sense_amp.spice"


def sense_enable(vdd: float, sense_at_ns: float, amplifiers: int):
    """The control's sense enable driver, its wire and the amplifiers that the
    deck does not hold."""
    lines = ["* sense enable driver and the other amplifiers on it"]
    lines += pwl("saeb", "saeb", [(0.0, 1.0), (sense_at_ns, 1.0), (sense_at_ns + EDGE_PS / 1000, 0.0)], vdd)
    lines.append(device_copy(CONTROL, "timing_control", "XPE4", "XPE4", "sae saeb vdd vdd"))
    lines.append(device_copy(CONTROL, "timing_control", "XNE4", "XNE4", "sae saeb 0 0"))
    lines.append(capacitor(CONTROL, "timing_control", "CSAE", "sae"))
    for kind, at in (("pmos", "vdd"), ("nmos", "0")):
        lines += load(f"SAE{kind[0].upper()}", "sae", at, [(AMPLIFIER, "sense_amp", device, BITS - amplifiers)
                                                         for device in gate_devices(AMPLIFIER, "sense_amp", "sae", kind)])
    return lines


def latch_inputs(dout: str, doutb: str):
    """The output latch's gates on the amplifier's outputs. Every load device
    idles off, as the latch's own gates do between reads."""
    lines = load("DOUTP", dout, "vdd", [(LATCH, "output_latch", "XPR1", 1)])
    lines += load("DOUTN", dout, "0", [(LATCH, "output_latch", device, 1) for device in ("XNR1", "XNR4")])
    lines += load("DOUTBP", doutb, "vdd", [(LATCH, "output_latch", device, 1) for device in ("XPS1", "XPB1")])
    lines += load("DOUTBN", doutb, "0", [(LATCH, "output_latch", device, 1) for device in ("XNS1", "XNB2")])
    return lines


def column_deck(vdd: float, header: str, netlist: str, data: int, sense_at_ns: float, release) -> str:
    lines = [f"atalis_sram32x8 characterization, column read of {data}"] + includes(header, netlist)
    lines += ["", f"Vdd vdd 0 {vdd:.4f}", ""]
    lines += rail(vdd, [(RAIL_AT_NS, None)], COLUMNS, COLUMNS, ROWS - 1, netlist, release)
    lines += replica_row_load(netlist)

    lines.append("* row 9 driver and the rest of its row")
    lines += static("pa", "pa", True, vdd)
    lines += static("pb", "pb", True, vdd)
    lines.append("XWL9 pa pb wlenb wl wlvdd vdd 0 wl_driver")
    lines += read_row("wl", COLUMNS - 1, netlist)
    lines.append(capacitor(ARRAY, "sram_array", f"CWL{ROW}", "wl"))

    lines.append("* column 0 and its tile wire")
    for row in range(ROWS):
        wordline = "wl" if row == ROW else "0"
        lines.append(f"XC{row} bl blb {wordline} q{row} qb{row} vdd avss 0 sram_cell")
    lines += array_column_wire(COLUMN, "bl", "blb")
    lines.append("XPC bl blb pcb vdd precharge")

    lines.append("* column mux and write driver, column 1 of the pair precharged")
    for name, high in (("rdb0", False), ("rdb1", True), ("wr0", False), ("wr1", False),
                       ("din", False), ("dinb", True)):
        lines += static(name, name, high, vdd)
    lines.append("XIO bl blb vdd vdd rdb0 rdb1 wr0 wr1 pcb din dinb sa sab vdd 0 column_io")

    lines += sense_enable(vdd, sense_at_ns, 1)
    lines.append("* sense amplifier into the output latch's gates")
    lines.append("XSA sa sab sae pcb dout doutb vdd 0 sense_amp")
    lines += latch_inputs("dout", "doutb")

    lines.append("* start: alternating column")
    for row in range(ROWS):
        value = data if row == ROW else row % 2
        lines += hold(f"q{row}", f"qb{row}", vdd) if value else hold(f"qb{row}", f"q{row}", vdd)

    # An amplifier left near balance can lift both outputs past half supply
    # before one wins, so the last rise is taken, and the read counts only
    # where the outputs end apart.
    level = half(vdd)
    output, other = ("dout", "doutb") if data else ("doutb", "dout")
    stop = sense_at_ns + COLUMN_STOP_AFTER_NS
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(wl) v(sae) v(bl) v(blb) v(xsa.inner) v(xsa.innerb) v(dout) v(doutb)",
        f"tran 10p {stop:.4f}n",
        f"meas tran wordline_at when v(wl)={level} rise=1",
        f"meas tran sense_at when v(sae)={level} rise=1",
        f"meas tran wordline_sense trig v(wl) val={level} rise=1 targ v(sae) val={level} rise=1",
        "let pair = v(bl) - v(blb)",
        f"meas tran split find pair when v(sae)={level} rise=1",
        "let latchpair = v(xsa.inner) - v(xsa.innerb)",
        f"meas tran latch find latchpair when v(sae)={level} rise=1",
        f"meas tran sense_out trig v(sae) val={level} rise=1 targ v({output}) val={level} rise=last",
        f"let apart = v({output}) - v({other})",
        f"meas tran settled find apart at={stop - SETTLED_BEFORE_NS:.4f}n",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ============================================================================
# Output latch deck
# ============================================================================
# Two sense amplifiers on one sense enable, one reading a 1 and one a 0 from
# a fixed split, each into an output latch that holds the complement and
# drives the 10 fF pin load. The latch delay is taken from the amplifier's
# rising output to q.

# The amplifier's output edge barely depends on its input split, so one
# split near the least at code 1 serves every code.
LATCH_SPLIT_MV = 400.0
LATCH_SENSE_NS = 1.0
LATCH_STOP_AFTER_NS = 1.5
LATCH_NAMES = ("latch_q_1", "latch_q_0", "latch_sense_1", "latch_sense_0")


def latch_deck(vdd: float, header: str, netlist: str) -> str:
    lines = ["atalis_sram32x8 characterization, output latch"] + includes(header, netlist)
    lines += ["", f"Vdd vdd 0 {vdd:.4f}", ""]

    lines.append("* precharge released, amplifier inputs split")
    lines += pwl("pcb", "pcb", [(0.0, 0.0), (RAIL_AT_NS, 0.0), (RAIL_AT_NS + EDGE_PS / 1000, 1.0)], vdd)
    low = 1.0 - LATCH_SPLIT_MV / 1000 / vdd
    for data in (1, 0):
        lines += steady(f"sa{data}", f"sa{data}", 1.0 if data else low, vdd)
        lines += steady(f"sab{data}", f"sab{data}", low if data else 1.0, vdd)
    lines += sense_enable(vdd, LATCH_SENSE_NS, 2)

    lines.append("* amplifiers, output latches and q pin loads")
    for data in (1, 0):
        lines.append(f"XSA{data} sa{data} sab{data} sae pcb dout{data} doutb{data} vdd 0 sense_amp")
        lines.append(f"XOL{data} dout{data} doutb{data} q{data} vdd 0 output_latch")
        lines.append(f"CQ{data} q{data} 0 10f")

    lines.append("* start: each latch holds the complement of its data")
    lines += hold("xol1.stateb", "xol1.state", vdd)
    lines += hold("xol0.state", "xol0.stateb", vdd)

    level = half(vdd)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(sae) v(dout1) v(doutb0) v(q1) v(q0)",
        f"tran 10p {LATCH_SENSE_NS + LATCH_STOP_AFTER_NS:.4f}n",
        f"meas tran latch_q_1 trig v(dout1) val={level} rise=1 targ v(q1) val={level} rise=1",
        f"meas tran latch_q_0 trig v(doutb0) val={level} rise=1 targ v(q0) val={level} fall=1",
        f"meas tran latch_sense_1 trig v(sae) val={level} rise=1 targ v(dout1) val={level} rise=1",
        f"meas tran latch_sense_0 trig v(sae) val={level} rise=1 targ v(doutb0) val={level} rise=1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ============================================================================
# SNM deck
# ============================================================================
# Two cells in a read on the footer, the first with q forced and the second
# with qb forced, swept together. The bitlines are held at vdd through
# 100 ohm as in the snm bench. The whole footer is kept: the forcing source
# drives milliamperes through a cell's driver, which a share of the switch
# would turn into a lift of avss that no row shows.

SNM_STEP_MV = 2.0


def snm_deck(vdd: float, header: str, netlist: str) -> str:
    lines = ["atalis_sram32x8 characterization, read SNM"] + includes(header, netlist)
    lines += [
        "",
        f"Vdd vdd 0 {vdd:.4f}",
        "Rwl vdd wl 200",
        "Rfen vdd fen 200",
        "XFOOT avss fen vdd 0 array_footer",
        "",
        "XC1 bl1 blb1 wl q1 qb1 vdd avss 0 sram_cell",
        "XC2 bl2 blb2 wl q2 qb2 vdd avss 0 sram_cell",
        "Rbl1 vdd bl1 100",
        "Rblb1 vdd blb1 100",
        "Rbl2 vdd bl2 100",
        "Rblb2 vdd blb2 100",
        "",
        "Vforce force 0 0",
        "Rq1 force q1 1m",
        "Rqb2 force qb2 1m",
        "",
        ".control",
        "set num_threads=1",
        f"dc Vforce 0 {vdd:.4f} {SNM_STEP_MV / 1000:.4f}",
        "wrdata snm_q.dat v(qb1)",
        "wrdata snm_qb.dat v(q2)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ============================================================================
# Composition
# ============================================================================

def sense_timing(control: dict, replica: dict):
    """Clock to sense enable for each read state and code, and for each code
    the shortest time from the wordline to sense enable over the states."""
    clock_sense = {
        state: [control[f"clock_replica_{state}"] + replica[f"replica_detector_{state}_{code}"]
                + control[f"detector_sense_{state}"] for code in CODES]
        for state in STATES
    }
    after_wordline = [
        min(clock_sense[state][code] - control[f"clock_wordline_{state}"] for state in STATES)
        for code in CODES
    ]
    return clock_sense, after_wordline


def column_result(reads):
    """Smaller bitline and latch splits and slower sense enable to q of one
    code's reads.

    reads holds (data, bl - blb and inner - innerb at sense enable, sense
    enable to q) for a read of 1 and a read of 0; the delay is None where q
    never reached its value. A split of the wrong sign stays negative.
    """
    if sorted(read[0] for read in reads) != [0, 1]:
        raise MeasurementError("a code needs one read of 1 and one of 0")
    split = min(pair if data else -pair for data, pair, _, _ in reads)
    latch = min(pair if data else -pair for data, _, pair, _ in reads)
    delays = [read[3] for read in reads]
    if None in delays:
        if 1000 * split >= SPLIT_FAIL_MV and 1000 * latch >= LATCH_FAIL_MV:
            raise MeasurementError(f"q did not resolve with splits of {1000 * split:.1f} mV "
                                   f"and {1000 * latch:.1f} mV at the latch")
        return split, latch, None
    return split, latch, max(delays)


def access_times(clock_sense: dict, sense_q):
    """Clock to q per code, from the slower read state."""
    return [max(clock_sense[state][code] for state in STATES) + sense_q[code] for code in CODES]


WRITE_NAMES = ("write_clear", "write_precharge", "write_replica_max")


def cycle_times(control: dict, replica: dict, write: dict):
    """Minimum cycle per code: from an access's clock edge to the later of
    the clear's release and the replica detector's fall, less the clock to
    the closing of the active flop's master at the next edge.

    The master is held idle while the clear is on, so an edge whose master
    closes before the clear has ended is lost. In a read the detector rises
    at the later of the two read states, the clear runs from it as in the
    control deck, and the amplifiers' precharge returns; precharge returns
    after it as well, and the replica bitline then recovers until the
    detector falls as in the replica deck, which the next access needs
    before it is armed. A write's clear comes from its own stop, timed from
    the wordline rail, and it sets the cycle of a read that follows it.
    """
    cycles = []
    for code in CODES:
        detector = max(control[f"clock_replica_{state}"] + replica[f"replica_detector_{state}_{code}"]
                       for state in STATES)
        ready = max(control["detector_clear"], control["detector_amplifiers"],
                    control["detector_precharge"] + replica[f"precharge_detector_{code}"])
        cycles.append(max(detector + ready, write["write_clear"]) - control["clock_close"])
    return cycles


# ============================================================================
# Characterization
# ============================================================================

DECK_TABLE = "decks.txt"


def check_log(folder: pathlib.Path, name: str):
    """A start line on a node that is not there leaves a latch unset."""
    text = (folder / f"{name}.log").read_text()
    if "non-existent node" in text:
        raise MeasurementError(f"{name}.sp: a start line names a node that does not exist")


class Decks:
    """Runs the decks in one folder and keeps each deck's devices, runs and
    CPU time."""

    def __init__(self, folder: pathlib.Path):
        self.folder = pathlib.Path(folder)
        self.tally = {}

    def run(self, deck: str, name: str, text: str) -> str:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        output = run_ngspice(self.folder, name, text)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        check_log(self.folder, name)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        if deck in self.tally:
            devices, runs, total = self.tally[deck]
        else:
            devices, runs, total = device_count(text), 0, 0.0
        self.tally[deck] = (devices, runs + 1, total + cpu)
        return output

    def simulate(self, deck: str, name: str, text: str, names) -> dict:
        return read_results(self.run(deck, name, text), names)

    def table(self) -> str:
        lines = [f"{'# deck':<10} {'devices':>7} {'runs':>4} {'cpu_s':>6}"]
        for deck, (devices, runs, cpu) in self.tally.items():
            lines.append(f"{deck:<10} {devices:>7d} {runs:>4d} {cpu:>6.1f}")
        return "\n".join(lines) + "\n"


def read_snm(folder: pathlib.Path, vdd: float) -> float:
    try:
        result = snm.measure_files(folder / "snm_q.dat", folder / "snm_qb.dat", vdd)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"read SNM: {error}") from error
    return 1000 * result.snm


def sense_to_q(output: str, data: int, latch: dict, vdd: float):
    """Sense enable to q of a column read: the amplifier's output from the
    column deck and the latch's delay for the same data from the latch deck.
    None where the amplifier's outputs did not end at least half a supply
    apart in the direction of the data."""
    if re.search(r"meas tran sense_out .*failed", output):
        return None
    values = read_results(output, ["sense_out", "settled"])
    if values["settled"] < vdd / 2:
        return None
    return values["sense_out"] + latch[f"latch_q_{data}"]


def check_precharge(control: dict):
    """Precharge must return while the detector is still high, as in the
    macro, or the control deck's precharge return is not the macro's."""
    if control["detector_fall_at"] <= control["precharge_at"]:
        raise MeasurementError("control deck: the detector fell "
                               f"{1e12 * (control['precharge_at'] - control['detector_fall_at']):.0f} ps "
                               "before precharge returned")


def check_selects(address: dict, control: dict):
    """The control deck's row 9 select must cross half supply where the
    address deck saw it, in the first and the repeated read."""
    for state, read in zip(STATES, (1, READS)):
        offset = control[f"select_at_{state}"] - address[f"select9_{read}_50"]
        if abs(offset) > SELECT_PLACEMENT_S:
            raise MeasurementError(f"control deck, {state} read: row select placed {1e12 * offset:.1f} ps off")


def read_column(decks: Decks, vdd: float, header: str, netlist: str, code: int,
                target: float, at_ns: float, latch: dict, release):
    """Both reads of one code, sense enable target seconds after the wordline,
    each with its output latch's delay added."""
    reads = []
    for data in (1, 0):
        output = decks.run("column", f"column_{code}_{data}", column_deck(vdd, header, netlist, data, at_ns, release))
        values = read_results(output, ["wordline_sense", "split", "latch"])
        if abs(values["wordline_sense"] - target) > PLACEMENT_S:
            raise MeasurementError(f"column deck, code {code}: sense enable placed "
                                   f"{1e12 * (values['wordline_sense'] - target):.1f} ps off")
        reads.append((data, values["split"], values["latch"], sense_to_q(output, data, latch, vdd)))
    return column_result(reads)


def characterize(folder: pathlib.Path, vdd: float, header: str, netlist: str) -> Characterization:
    """Per-code access time, split and minimum cycle, and the read SNM, at
    supply vdd.

    A read from idle and a repeated read are composed for each code. The
    access time is the slower of the two and the split the smaller, since
    sense enable is placed in the column deck where it follows the wordline
    most closely.
    """
    folder = pathlib.Path(folder)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    decks = Decks(folder)

    # address, control and replica
    address = decks.simulate("address", "address", address_deck(vdd, header, netlist), ADDRESS_NAMES)
    control = decks.simulate("control", "control", control_deck(vdd, header, netlist, address), CONTROL_NAMES)
    check_selects(address, control)
    for state in STATES:
        if control[f"clock_detector_{state}"] < max(control[f"clock_wordline_{state}"],
                                                    control[f"clock_replica_{state}"]):
            raise MeasurementError(f"control deck, {state} read: the detector fired before the wordlines rose")
    check_precharge(control)
    release = (1e9 * control["active_precharge"], 1e9 * control["active_arm"])
    replica = decks.simulate("replica", "replica", replica_deck(vdd, header, netlist, precharge_edge(control), release),
                             replica_names())
    clock_sense, after_wordline = sense_timing(control, replica)

    write = decks.simulate("control", "control_write", control_deck(vdd, header, netlist, address, True),
                           WRITE_NAMES)
    if write["write_replica_max"] > vdd / 2:
        raise MeasurementError("control deck: the replica row rose in a write")
    cycles = cycle_times(control, replica, write)

    # output latch, sense enable driver delay, then each code
    latch = decks.simulate("latch", "latch", latch_deck(vdd, header, netlist), LATCH_NAMES)
    slowest_latch = max(latch["latch_q_1"], latch["latch_q_0"])
    sensed = [target for target in after_wordline if target > 0]
    if sensed:
        guess = RAIL_AT_NS + 1e9 * max(sensed) + 0.5
        placed = decks.simulate("column", "column_place", column_deck(vdd, header, netlist, 1, guess, release),
                                ["wordline_at", "sense_at"])
        driver = placed["sense_at"] - guess * 1e-9
    splits, latches, sense_q, unresolved = [], [], [], []
    for code, target in zip(CODES, after_wordline):
        # Sense enable at or before the wordline's half-supply point finds no
        # split, so the read fails in the model without a column run.
        if target <= 0:
            splits.append(0.0)
            latches.append(0.0)
            unresolved.append(code)
            sense_q.append(COLUMN_STOP_AFTER_NS * 1e-9 + slowest_latch)
            continue
        at_ns = 1e9 * (placed["wordline_at"] + target - driver)
        split, latch_split, delay = read_column(decks, vdd, header, netlist, code, target, at_ns, latch, release)
        splits.append(split)
        latches.append(latch_split)

        # A read that never resolves fails in the model on its split. Its
        # access is taken as the time the amplifier was watched in vain and
        # the slower latch, a lower bound.
        if delay is None:
            unresolved.append(code)
            delay = COLUMN_STOP_AFTER_NS * 1e-9 - driver + slowest_latch
        sense_q.append(delay)

    decks.run("snm", "snm", snm_deck(vdd, header, netlist))
    read_snm_mv = read_snm(folder, vdd)
    (folder / DECK_TABLE).write_text(decks.table())

    stop = resource.getrusage(resource.RUSAGE_CHILDREN)
    return Characterization(
        vdd=vdd,
        access_ns=tuple(1e9 * value for value in access_times(clock_sense, sense_q)),
        split_mv=tuple(1000 * value for value in splits),
        latch_mv=tuple(1000 * value for value in latches),
        snm_mv=read_snm_mv,
        cycle_ns=tuple(1e9 * value for value in cycles),
        events={
            **{f"{name}_ns": 1e9 * value for name, value in address.items()},
            **{f"{name}_ns": 1e9 * value for name, value in control.items()},
            **{f"{name}_ns": 1e9 * value for name, value in write.items() if name != "write_replica_max"},
            **{f"{name}_ns": 1e9 * value for name, value in replica.items()},
            **{f"{name}_ns": 1e9 * value for name, value in latch.items()},
            **{f"sense_q_{code}_ns": 1e9 * value for code, value in zip(CODES, sense_q)},
        },
        cpu_s=(stop.ru_utime + stop.ru_stime) - (start.ru_utime + start.ru_stime),
        unresolved=tuple(unresolved),
    )


# ============================================================================
# Parameter file
# ============================================================================

HEADER = "# corner  vdd_mv  code  access_ns  split_mv  latch_mv  snm_mv  cycle_ns"
PARAMETER_COLUMNS = tuple(HEADER.lstrip("# ").split())


def parameter_rows(corner: str, vdd_mv: int, result: Characterization):
    return [
        f"{corner:<9} {vdd_mv:<7d} {code:<5d} {access:<10.3f} {split:<9.1f} {latch:<9.1f} {result.snm_mv:<7.1f} "
        f"{cycle:.3f}"
        for code, access, split, latch, cycle in zip(CODES, result.access_ns, result.split_mv, result.latch_mv,
                                                     result.cycle_ns)
    ]


def write_parameters(path: pathlib.Path, corner: str, vdd_mv: int, result: Characterization):
    """Append one corner and supply to a parameter file, the header first if
    the file is new."""
    path = pathlib.Path(path)
    if not re.fullmatch(r"[A-Za-z]\w*", corner):
        raise ValueError(f"corner name {corner!r} cannot be a column of the parameter file")
    if any(len(values) != len(CODES)
           for values in (result.access_ns, result.split_mv, result.latch_mv, result.cycle_ns)):
        raise ValueError("a parameter row needs every code from 0 to 7")
    lines = [] if path.exists() and path.stat().st_size else [HEADER]
    lines += parameter_rows(corner, int(vdd_mv), result)
    with path.open("a") as handle:
        handle.write("\n".join(lines) + "\n")
