# ----------------------------------------------------------------------------
# bench.py  shared pieces of the whole-macro benches
# ----------------------------------------------------------------------------
"""Deck building, simulator runs and result reading for command benches.

The sign-off tool hands a command bench its corner header and the leaf
blocks' netlist; the array, replica column and top level are included here
from cells/.
"""

import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

ROWS = 16
COLUMNS = 16
BITS = 8

UPPER_CELLS = ("sram_array.spice", "replica_column.spice", "atalis_sram32x8.spice")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasurementError(RuntimeError):
    """A figure that a bench needs is missing or cannot be read."""


# ============================================================================
# Deck pieces
# ============================================================================

def includes(header: str, netlist: str):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / name}" for name in UPPER_CELLS]
    return lines


def macro_ports() -> str:
    return (
        "clk ce we " + " ".join(f"addr{b}" for b in range(5)) + " "
        + " ".join(f"din{b}" for b in range(BITS)) + " trim0 trim1 trim2 "
        + " ".join(f"q{b}" for b in range(BITS)) + " vdd 0"
    )


def hold_high(high: str, low: str, vdd: float):
    """Start a latch with node high at vdd.

    The high side is held by .ic, which is exact because a pull-up holds it at
    vdd. The low side is only node-set, so that it settles where its pull-down
    leaves it: in a cell that is the standby avss, which an .ic at 0 V would
    drag down.
    """
    return [f".ic v({high})={vdd:.4f}", f".nodeset v({low})=0"]


def cell_states(value_of, vdd: float, prefix: str = "xm.xarr"):
    """Start lines for every array cell in the state value_of(row, column)."""
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            q, qb = f"{prefix}.q{row}_{column}", f"{prefix}.qb{row}_{column}"
            lines += hold_high(q, qb, vdd) if value_of(row, column) else hold_high(qb, q, vdd)
    return lines


FLOPS = ["xfwe"] + [f"xfa{b}" for b in range(5)] + [f"xfd{b}" for b in range(BITS)]

# Clock-pin load of a register that a deck leaves out, in proportion to the
# charge its clock input draws over an edge at ss_cold
FLOP_CLOCK_FF = 4.2
CONTROL_CLOCK_FF = 1.5


def idle_control(vdd: float, held: int = 0):
    """Start lines for the slaves of every input register, holding held, and
    the control idle, whose active flop is cleared after every access.

    Masters are left free, because they follow their inputs while the clock is low.
    """
    lines = []
    for flop in FLOPS:
        high, low = f"xm.{flop}.s", f"xm.{flop}.sb"
        lines += hold_high(high, low, vdd) if held == 0 else hold_high(low, high, vdd)
    lines += hold_high("xm.xctl.s", "xm.xctl.sb", vdd)
    return lines + control_latches(vdd, "xm.")


# disarmed, not stopped and sense enable low
CONTROL_LATCHES = (("xctl.armb", "arm"), ("xctl.stopb", "xctl.stop"), ("xctl.saeb", "sae"))


def control_latches(vdd: float, prefix: str = "", armed: bool = False):
    """Start lines for the control's arming, stop and sense-enable latches,
    idle, or armed for a control that starts active with the detector low,
    where the disarmed start fights the arming and the operating point
    fails."""
    lines = []
    for high, low in CONTROL_LATCHES:
        if armed and high.endswith("armb"):
            high, low = low, high
        lines += hold_high(prefix + high, prefix + low, vdd)
    return lines


def output_latch_states(word: int, vdd: float, prefix: str = "xm"):
    """Start lines for the output latches holding q = word."""
    lines = []
    for bit in range(BITS):
        state, stateb = f"{prefix}.xol{bit}.state", f"{prefix}.xol{bit}.stateb"
        lines += hold_high(state, stateb, vdd) if (word >> bit) & 1 else hold_high(stateb, state, vdd)
    return lines


def transient(vectors, stored, step_ps: float, stop_ns: float):
    """The control block's transient: vectors are saved and written to
    waves.dat, stored only saved, and the point count printed."""
    return [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(list(vectors) + list(stored)),
        f"tran {step_ps:g}p {stop_ns}n",
        "wrdata waves.dat " + " ".join(vectors),
        "let points = length(time)",
        'echo "points = $&points"',
    ]


def final_cell_measures(at_ns: float, prefix: str = "xm.xarr"):
    return [
        f"meas tran cell_{r}_{c} find v({prefix}.q{r}_{c}) at={at_ns}n"
        for r in range(ROWS) for c in range(COLUMNS)
    ]


def cell_names():
    return [f"cell_{r}_{c}" for r in range(ROWS) for c in range(COLUMNS)]


# ============================================================================
# Minimum cycle
# ============================================================================
# The pin-timing bench measures the shortest clock period at every corner;
# scripts/minimum_cycle.py writes the table, and its longest period is the
# macro's minimum cycle.

MINIMUM_CYCLE_TABLE = ROOT / "tables" / "minimum_cycle.txt"
MINIMUM_CYCLE_COLUMNS = ("corner", "chosen_code", "cycle_chosen_ns", "cycle_code7_ns", "cycle_ns")


def minimum_cycle_rows(path: pathlib.Path = MINIMUM_CYCLE_TABLE) -> dict:
    """Corner to its row of the minimum-cycle table."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"minimum cycle: {error}") from error
    rows = {}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(MINIMUM_CYCLE_COLUMNS) or not all(re.fullmatch(NUMBER, f) for f in fields[1:]):
            raise MeasurementError(f"minimum cycle: garbled row {line!r}")
        values = [float(f) for f in fields[2:]]
        if min(values) <= 0 or not math.isclose(values[2], max(values[:2]), abs_tol=5e-4):
            raise MeasurementError(f"minimum cycle: row {line!r} is not the longer of its two periods")
        if fields[0] in rows:
            raise MeasurementError(f"minimum cycle: corner {fields[0]} listed twice")
        rows[fields[0]] = dict(zip(MINIMUM_CYCLE_COLUMNS[1:], [int(fields[1])] + values))
    if not rows:
        raise MeasurementError("minimum cycle: the table has no row")
    return rows


def minimum_cycle(path: pathlib.Path = MINIMUM_CYCLE_TABLE) -> float:
    """The macro's minimum clock period in ns, the longest over the corners."""
    return max(row["cycle_ns"] for row in minimum_cycle_rows(path).values())


CORNERS_FILE = ROOT / "signoff" / "sram.limits.toml"


def corner_cycle(corner: str, vdd: float, temp: float, path: pathlib.Path = MINIMUM_CYCLE_TABLE,
                 corners: pathlib.Path = CORNERS_FILE) -> float:
    """The minimum clock period in ns that a run is held to.

    A run at a corner's own supply and temperature takes that corner's row.
    A run elsewhere, at a crossing of the ranges, takes the macro's minimum
    cycle, because no row was measured there and a corner's row can be
    shorter than the crossing needs.
    """
    import tomllib

    rows = minimum_cycle_rows(path)
    if corner not in rows:
        raise MeasurementError(f"minimum cycle: no row for corner {corner!r}")
    try:
        lock = tomllib.loads(pathlib.Path(corners).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"corners: {error}") from error
    own = [entry for entry in lock.get("corner", []) if entry.get("name") == corner]
    if len(own) != 1:
        raise MeasurementError(f"corners: {corner!r} is not one corner of {pathlib.Path(corners).name}")
    if math.isclose(own[0]["vdd"], vdd, abs_tol=1e-6) and math.isclose(own[0]["temp"], temp, abs_tol=1e-6):
        return rows[corner]["cycle_ns"]
    return max(row["cycle_ns"] for row in rows.values())


def temperature() -> float:
    """The run's temperature that the sign-off tool gives."""
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"sign-off environment incomplete: {error}") from error


# ============================================================================
# Running
# ============================================================================

def spiceinit(folder: pathlib.Path):
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder: pathlib.Path, name: str, text: str) -> str:
    """Write and run one deck; the simulator's output, or MeasurementError."""
    (folder / f"{name}.sp").write_text(text)
    spiceinit(folder)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"ngspice failed on {name}.sp with exit {run.returncode}")
    return run.stdout


OPERATING_POINT_FAILED = "operating point could not be simulated"


def run_ngspice_klu_first(folder: pathlib.Path, name: str, text: str) -> str:
    """Run a whole-macro deck with KLU, and again without it where KLU fails.

    KLU halves a macro transient's run time, and it finds the idle operating
    point at sf, 1.32 V, 85 C where the default solver's gmin stepping runs
    on for over ten minutes. It fails some operating points that the default
    solver finds, so such a run is repeated without it.
    """
    try:
        output = run_ngspice(folder, name, text.replace(".control", ".option klu\n.control", 1))
        if OPERATING_POINT_FAILED not in output:
            return output
    except MeasurementError:
        pass
    return run_ngspice(folder, name, text)


def environment():
    """Folder, supply, header and netlist that the sign-off tool gives."""
    try:
        return (
            pathlib.Path(os.environ["SIGNOFF_DIR"]),
            float(os.environ["SIGNOFF_VDD"]),
            os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"],
        )
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"sign-off environment incomplete: {error}") from error


# ============================================================================
# Results
# ============================================================================

def read_results(text: str, names) -> dict:
    """Values printed as `name = number` in simulator output.

    Every name must be present as a finite number; a missing, garbled or
    contradicting entry raises MeasurementError.
    """
    values = {}
    wanted = set(names)
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in wanted:
            continue
        name, raw = match.groups()
        if not re.fullmatch(NUMBER, raw):
            raise MeasurementError(f"{name}: garbled value {raw!r}")
        value = float(raw)
        if not math.isfinite(value):
            raise MeasurementError(f"{name}: value is not finite")
        if name in values and values[name] != value:
            raise MeasurementError(f"{name}: printed twice with different values")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError("missing: " + ", ".join(missing[:8]))
    return values


def read_waves(path: pathlib.Path, count: int):
    """Columns of an ngspice wrdata file: time, then one value per vector."""
    import numpy

    try:
        data = numpy.loadtxt(path)
    except ValueError as error:
        raise MeasurementError(f"{path.name}: garbled: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise MeasurementError(f"{path.name}: expected {count} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def crossings(time, values, level, rising=True):
    """Interpolated times at which values cross level."""
    import numpy

    above = values > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
