#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  block benches at the crossings of supply and temperature
# ----------------------------------------------------------------------------

import argparse
import csv
import pathlib
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram.toml"
MAX_JOBS = 3

# ============================================================================
# Crossings and benches
# ============================================================================


@dataclass(frozen=True)
class Crossing:
    process: str
    corner: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.process}, {self.vdd:.2f} V, {self.temp:g} C"

    @property
    def folder(self):
        return f"{self.process}_{self.vdd:.2f}v_{self.temp:g}c"


# Each process runs on the lock's corner of that process, for its model
# sections, with supply and temperature moved by --at.
CROSSINGS = [
    Crossing("ss", "ss_cold", 1.32, -20),
    Crossing("ss", "ss_cold", 1.08, 85),
    Crossing("ff", "ff_hot",  1.08, 85),
    Crossing("ff", "ff_hot",  1.32, -20),
    Crossing("sf", "sf_cold", 1.32, 85),
    Crossing("fs", "fs_hot",  1.08, -20),
]
MACRO_CROSSINGS = CROSSINGS[:3]


@dataclass(frozen=True)
class Bench:
    name: str
    block: str
    options: tuple = ()
    weight: float = 1.0


# Weights are rough run times in seconds, used only to start the long runs
# first. The snm and write benches leave their mismatch rows out, while
# sa_offset keeps its 30 samples because its only row is a sigma.
BENCHES = [
    Bench("snm",        "cell read margin",        ("--samples", "0"), 5),
    Bench("write_trip", "cell and column write",   (),                 2),
    Bench("sa_offset",  "sense amplifier",         (),                 90),
    Bench("standby",    "footer and clamp",        (),                 40),
    Bench("leakage",    "whole macro idle",        (),                 60),
    Bench("powerup",    "timing control start-up", (),                 250),
    Bench("write",      "write path",              ("--samples", "0"), 45),
]
MACRO = Bench("macro", "whole macro", (), 400)

SKIPPED = {"snm_supply": "it sweeps the supply itself"}

# ============================================================================
# Limits
# ============================================================================


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    samples: int = 0
    statistic: str = "worst"
    corners: list = field(default_factory=list)

    @property
    def limit(self):
        words = []
        if self.minimum is not None:
            words.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            words.append(f"at most {self.maximum:g}")
        text = " and ".join(words) + (f" {self.unit}" if self.unit else "")
        if self.statistic != "worst":
            text = f"{self.statistic} of {self.samples}, {text}"
        if len(self.corners) == 1:
            text += f" (set at {self.corners[0]})"
        return text


def load_rows():
    with open(ROOT / CONFIG, "rb") as handle:
        project = tomllib.load(handle)
    with open(ROOT / project["include"], "rb") as handle:
        locked = tomllib.load(handle)

    rows = []
    for entry in locked.get("spec", []) + project.get("spec", []):
        bench, _, figure = entry["figure"].partition(".")
        rows.append(Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), entry.get("samples", 0),
                        entry.get("statistic", "worst"), entry.get("corners", [])))
    return rows


def load_pending():
    names = set()
    with open(ROOT / "signoff/pending") as handle:
        for line in handle:
            key = line.split(maxsplit=1)[0] if line.strip() else ""
            if key.startswith("sram:spec:"):
                names.add(key.split(":", 2)[2])
    return names


# ============================================================================
# Runs
# ============================================================================


@dataclass
class Outcome:
    crossing: Crossing
    bench: Bench
    summary: str = ""
    figures: dict = field(default_factory=dict)
    statuses: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    error: str = ""


def say(text):
    sys.stdout.write(f"crossings: {text}\n")
    sys.stdout.flush()


def run(crossing, bench, runs):
    try:
        return run_bench(crossing, bench, runs)
    except (OSError, ValueError, KeyError) as error:
        say(f"{crossing.label}: {bench.name} could not be run: {error}")
        return Outcome(crossing, bench, error=f"the run could not be made: {error}")


def command_of(crossing, bench, folder):
    return ["signoff", "sim", CONFIG, bench.name, "--corner", crossing.corner,
            "--at", f"vdd={crossing.vdd:g}", "--at", f"temp={crossing.temp:g}",
            "-j", "1", "--out", str(folder), *bench.options]


def run_bench(crossing, bench, runs):
    folder = runs / crossing.folder / bench.name
    command = command_of(crossing, bench, folder)
    say(f"{crossing.label}: {bench.name} started")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    log = " ".join(command) + "\n\n" + done.stdout + done.stderr
    (folder.parent / f"{bench.name}.log").write_text(log)
    say(f"{crossing.label}: {bench.name} finished, exit code {done.returncode}")
    return parse(crossing, bench, folder, log)


def read_back(crossing, bench, runs):
    folder = runs / crossing.folder / bench.name
    log = folder.parent / f"{bench.name}.log"
    if not log.exists():
        return Outcome(crossing, bench, error=f"no log of an earlier run in {folder.parent}")
    return parse(crossing, bench, folder, log.read_text())


def parse(crossing, bench, folder, log):
    outcome = Outcome(crossing, bench)
    for line in log.splitlines():
        if match := re.match(rf"{bench.name} {crossing.corner} \S+ \S+( mismatch)?: (.*)$", line):
            outcome.summary = match[2]
            outcome.figures = dict(re.findall(r"(\w+)=(.*?)(?=, \w+=|$)", match[2]))
        elif match := re.match(r"row (\S+), ([^:]+): (.*)$", line):
            outcome.statuses[match[1]] = (match[2], match[3])
    if errors := [line for line in log.splitlines() if "SIGNOFF ERROR" in line]:
        outcome.error = errors[0]
    elif not outcome.figures:
        outcome.error = outcome.summary or "the run printed no figures"

    table = folder / "spec" / "values.csv"
    if table.exists():
        with open(table) as handle:
            for entry in csv.DictReader(handle):
                outcome.values[entry["row"]] = float(entry["value"])
    return outcome


# ============================================================================
# Report
# ============================================================================


def status_of(row, outcome, pending):
    status, detail = outcome.statuses.get(row.name, ("not measured", outcome.error or "no row line was printed"))
    word = status.replace(" on the schematic", "")
    word = {"missed": "unmet"}.get(word, word)
    if word == "not measured":
        word = "pending" if row.name in pending else "not measured"
        return word, detail
    return word, ""


def cause_of(detail):
    # Run folders and the repeated run count are left out, because every
    # row of a failed run carries the same words.
    if not detail:
        return "limit not met"
    detail = re.sub(r"^\d+ of \d+ runs gave no value: at [^,]+, ", "", detail)
    detail = re.sub(r"; see \S+$", "", detail)
    return detail.replace("|", "/")


def format_value(value):
    return f"{value:.4g}"


def table_lines(outcomes, rows, pending):
    lines = ["| Crossing | Bench | Row or figure | Value | Limit | Status |",
             "|----------|-------|---------------|-------|-------|--------|"]
    problems = []
    for outcome in outcomes:
        bench = outcome.bench
        judged = [row for row in rows if row.bench == bench.name
                  and not (row.samples and "--samples" in bench.options)]
        shown = set()
        for row in judged:
            word, detail = status_of(row, outcome, pending)
            value = outcome.values.get(row.name)
            text = format_value(value) + (f" {row.unit}" if row.unit else "") if value is not None else "none"
            lines.append(f"| {outcome.crossing.label} | {bench.name} | {row.name} | {text} | "
                         f"{row.limit} | {word} |")
            shown.add(row.figure)
            if word == "unmet" and len(row.corners) == 1:
                detail = f"the specification sets this limit at {row.corners[0]} alone"
            if word not in ("met", "pending"):
                problems.append((outcome, row, word, text, detail))
        for name, printed in outcome.figures.items():
            if name not in shown:
                printed = re.sub(r"\(sigma (\S+)\)", r", sigma \1", printed.replace("..", " to "))
                lines.append(f"| {outcome.crossing.label} | {bench.name} | {name} | {printed} | none | printed |")
        if outcome.error and not judged:
            lines.append(f"| {outcome.crossing.label} | {bench.name} | none | none | none | failed run |")
            problems.append((outcome, None, "failed run", "none", outcome.error))
    return lines, problems


def simulated():
    with open(ROOT / CONFIG, "rb") as handle:
        drawn = [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]
    cells = f"the extracted {', '.join(drawn)} and the schematics of the other blocks" if drawn \
        else "the schematic cells"
    loads = "the drawn tile's extracted" if (ROOT / "tables/tile_loads.csv").exists() else "estimated"
    return f"{cells}, with {loads} bitline and wordline wire loads"


def kit_passives():
    pattern = re.compile(r"\b(rsil|rppd|rhigh|cap_cmim|cap_rfcmim|sg13_lv_svaricap)\b", re.I)
    return sorted({path.name for path in (ROOT / "cells").glob("*.spice") if pattern.search(path.read_text())})


def commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
    return described or "an unknown commit"


def write_doc(path, outcomes, rows, pending):
    lines, problems = table_lines(outcomes, rows, pending)
    passives = kit_passives()
    revision = commit()
    state = "with changes not yet committed" if revision.endswith("-dirty") else "as committed"

    text = ["# Crossings of the supply and temperature ranges", ""]
    text.append(
        "The sign-off corners pair each process with one end of the supply range and one end of the "
        "temperature range. The runs below take each process to the other pairings that the ranges "
        "allow (1.08 to 1.32 V, -20 to 85 C), with every block's shortest bench run once at each "
        "crossing and the whole macro at the first three. They are made outside CI by `make crossings`. "
        f"Every run simulated {simulated()}. The figures were taken on {revision.removesuffix('-dirty')} "
        f"({state}).")
    text.append("")

    text += ["## Crossings", "",
             "Each crossing uses the models of the locked corner of the same process, and sets the "
             "supply and temperature in its place.", "",
             "| Process | Corner models | Supply | Temperature | Macro run |",
             "|---------|---------------|--------|-------------|-----------|"]
    for crossing in CROSSINGS:
        macro = "yes" if crossing in MACRO_CROSSINGS else "no"
        text.append(f"| {crossing.process} | {crossing.corner} | {crossing.vdd:.2f} V | {crossing.temp:g} C | {macro} |")
    text.append("")

    text += ["## Benches", "", "| Bench | Block | Run |", "|-------|-------|-----|"]
    for bench in BENCHES + [MACRO]:
        if bench.name == "snm":
            run_text = "nominal, the mismatch row left out"
        elif bench.name == "sa_offset":
            run_text = "30 mismatch samples, offset sigma"
        else:
            run_text = "nominal"
        text.append(f"| {bench.name} | {bench.block} | {run_text} |")
    text.append("")
    for name, reason in SKIPPED.items():
        text.append(f"The `{name}` bench is not run at the crossings, because {reason}.")
    text.append(
        "Rows whose limit the specification sets at one corner alone are judged here against the same "
        "limit, which is marked with that corner. A figure that no row judges is shown as printed.")
    text.append("")

    text += ["## Results", ""] + lines + [""]

    text += ["## Rows not met", ""]
    if problems:
        text += ["| Crossing | Bench | Rows | Value | Status | Cause |",
                 "|----------|-------|------|-------|--------|-------|"]
        groups = {}
        for outcome, row, word, value, detail in problems:
            key = (outcome.crossing.label, outcome.bench.name, value, word, cause_of(detail))
            groups.setdefault(key, []).append(row.name if row else "none")
        for (label, bench, value, word, cause), names in groups.items():
            text.append(f"| {label} | {bench} | {', '.join(names)} | {value} | {word} | {cause} |")
    else:
        text.append("Every row was met at every crossing.")
    pending_rows = sorted({row.name for outcome in outcomes for row in rows
                           if row.bench == outcome.bench.name and row.name in pending})
    if pending_rows:
        names = ", ".join(f"`{name}`" for name in pending_rows)
        verb = "is" if len(pending_rows) == 1 else "are"
        text.append("")
        text.append(f"The pending list holds {names}, which {verb} not built yet, so no figure is printed.")
    text.append("")

    text += ["## Passives", ""]
    if passives:
        text.append("The cells " + ", ".join(passives) + " contain kit passives, whose corners must "
                    "also be crossed with the transistor corners.")
    else:
        text.append("The design contains no kit resistor or capacitor, so there is no case of passive "
                    "corners crossed with transistor corners.")
    text.append("")

    path.write_text("\n".join(text))
    return problems


# ============================================================================
# Main
# ============================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the block benches at the crossings of the ranges")
    parser.add_argument("--runs", default="build/crossings", help="folder for the run folders")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--report-only", action="store_true",
                        help="write the document from the logs of the last runs")
    args = parser.parse_args(argv)

    jobs = min(max(args.jobs, 1), MAX_JOBS)
    runs = (ROOT / args.runs).resolve()
    rows = load_rows()
    pending = load_pending()

    work = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    work += [(crossing, MACRO) for crossing in MACRO_CROSSINGS]
    if args.bench:
        work = [item for item in work if item[1].name in args.bench]
    order = {item: index for index, item in enumerate(work)}

    if args.report_only:
        outcomes = [read_back(crossing, bench, runs) for crossing, bench in work]
    else:
        # long runs first, so the three workers finish together
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(run, crossing, bench, runs)
                       for crossing, bench in sorted(work, key=lambda item: -item[1].weight)]
            outcomes = [future.result() for future in futures]
    outcomes.sort(key=lambda outcome: (CROSSINGS.index(outcome.crossing), order[(outcome.crossing, outcome.bench)]))

    problems = write_doc(ROOT / args.doc, outcomes, rows, pending)
    print(f"crossings: wrote {args.doc}, {len(problems)} rows not met or not measured")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
