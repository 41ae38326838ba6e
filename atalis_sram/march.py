# ----------------------------------------------------------------------------
# march.py  March C- on the real-number model under Icarus
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

from atalis_sram.bench import MINIMUM_CYCLE_TABLE, ROOT

SOURCES = ("rtl/atalis_sram32x8_model.sv", "rtl/march_cminus.sv", "rtl/march_run.sv")
TOP = "march_run"
IMAGE = "march.vvp"

WORDS = 32
READS = 5 * WORDS


class MarchError(RuntimeError):
    """The march could not be compiled or run, or its result is unreadable."""


# ============================================================================
# Result
# ============================================================================

def read_march(text: str) -> int:
    """Failure count of one march from the run's output.

    Each of march_reads, march_failures and march_done must appear exactly
    once as a whole number, with every read done and done raised.
    """
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(march_\w+)\s*=\s*(.*?)\s*$", line)
        if not match:
            continue
        name, raw = match.groups()
        if name in values:
            raise MarchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", raw):
            raise MarchError(f"{name}: garbled value {raw!r}")
        values[name] = int(raw)
    for name in ("march_reads", "march_failures", "march_done"):
        if name not in values:
            raise MarchError(f"{name} missing from the march output")
    if values["march_done"] != 1:
        raise MarchError("the march never reached done")
    if values["march_reads"] != READS:
        raise MarchError(f"{values['march_reads']} reads, not {READS}")
    if values["march_failures"] > READS:
        raise MarchError(f"{values['march_failures']} failures in {READS} reads")
    return values["march_failures"]


# ============================================================================
# Running
# ============================================================================

def compile_march(folder: pathlib.Path) -> pathlib.Path:
    image = (pathlib.Path(folder) / IMAGE).resolve()
    sources = [str(ROOT / name) for name in SOURCES]
    try:
        run = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + sources,
                             capture_output=True, text=True)
    except OSError as error:
        raise MarchError(f"iverilog could not run: {error}") from error
    (pathlib.Path(folder) / "march_compile.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not image.exists():
        raise MarchError(f"iverilog failed with exit {run.returncode}: {run.stderr.strip()[:400]}")
    return image


def run_march(folder: pathlib.Path, parameters: pathlib.Path, corner: str, vdd_mv: int, code: int,
              image: pathlib.Path = None, min_cycle: pathlib.Path = MINIMUM_CYCLE_TABLE) -> int:
    """Failing reads of the full March C- at one trim code on the model.

    The testbench stops itself after a fixed number of cycles, so a march
    that never finishes ends in an error rather than a hang. min_cycle is the
    minimum-cycle table that the model holds every access to, or None for a
    run that measures that cycle itself.
    """
    folder = pathlib.Path(folder)
    if image is None:
        image = compile_march(folder)
    arguments = [
        "vvp", "-N", str(pathlib.Path(image).resolve()),
        f"+sram_params={pathlib.Path(parameters).resolve()}",
        f"+sram_corner={corner}",
        f"+sram_vdd_mv={int(vdd_mv)}",
        f"+sram_code={int(code)}",
        f"+sram_min_cycle={pathlib.Path(min_cycle).resolve()}" if min_cycle else "+sram_no_min_cycle",
    ]
    try:
        run = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MarchError(f"vvp could not run: {error}") from error
    (folder / f"march_{corner}_{vdd_mv}_{code}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        reason = [line for line in (run.stdout + run.stderr).splitlines() if "FATAL" in line or "march_run:" in line]
        raise MarchError(f"march at code {code} failed with exit {run.returncode}: "
                         + (reason[0] if reason else "no message"))
    return read_march(run.stdout)
