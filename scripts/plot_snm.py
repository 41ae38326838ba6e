#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_snm.py  read butterfly and SNM against supply
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from figure_file import save, source_names  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from atalis_sram.snm import SUPPLIES, measure_files, read_wrdata  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "sram"
PICTURE = ROOT / "doc" / "sram_snm.png"

#  corner     colour
COLOURS = {
    "tt":      "#202020",
    "ss_cold": "#2050d0",
    "ff_hot":  "#d02020",
    "sf_cold": "#20a0a0",
    "fs_hot":  "#d08020",
}

#  temperature  line
LINES = {-20: ":", 27: "-", 85: "--"}

# the snm and snm_supply benches share one circuit, and the post script rounds to 0.01 mV
AGREE_MV = 0.5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ============================================================================
# Run folders
# ============================================================================

def corners():
    limits = tomllib.loads((ROOT / "signoff" / "sram.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def case_point(name: str, table: dict):
    """Corner, temperature and supply of a case folder, or None for a mismatch sample."""
    if re.search(r"_sample_\d+$", name):
        return None
    corner = re.split(r"_(?:temp|vdd)_", name)[0]
    if corner not in table:
        raise ValueError(f"case {name}: unknown corner {corner}")
    temp = re.search(r"_temp_(" + NUMBER + ")", name)
    vdd = re.search(r"_vdd_(" + NUMBER + ")", name)
    return (corner,
            float(temp.group(1)) if temp else float(table[corner]["temp"]),
            float(vdd.group(1)) if vdd else float(table[corner]["vdd"]))


def figures(path: pathlib.Path, names) -> dict:
    """Figures printed as `name = number` in a post script's log."""
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if not re.fullmatch(NUMBER, match.group(2)) or not math.isfinite(float(match.group(2))):
                raise ValueError(f"{path}: garbled {match.group(1)}")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def cases(runs, bench: str):
    folders = []
    for run in runs:
        folders += sorted(p for p in (run / "spec" / bench).glob("*") if p.is_dir())
    return folders


def add(series, corner, temp, vdd, value, folder):
    """One point of a corner's curve at one temperature; two benches must agree on it."""
    points = series.setdefault((corner, temp), {})
    if vdd in points and abs(points[vdd] - value) > AGREE_MV:
        raise ValueError(f"{folder}: {value} mV at {vdd} V against {points[vdd]} mV from another case")
    points[vdd] = value


def collect(runs):
    """Butterfly cases of the snm bench and (corner, temp) -> {vdd: snm_mv}."""
    table = corners()
    butterflies = []
    series = {}
    for folder in cases(runs, "snm"):
        point = case_point(folder.name, table)
        if point is None:
            continue
        value = figures(folder / "post.log", ["read_snm_mv"])["read_snm_mv"]
        butterflies.append((value, point, folder))
        add(series, point[0], point[1], point[2], value, folder)
    for folder in cases(runs, "snm_supply"):
        point = case_point(folder.name, table)
        if point is None:
            continue
        names = [f"snm_{tag}_mv" for tag, _ in SUPPLIES]
        values = figures(folder / "post.log", names)
        for tag, vdd in SUPPLIES:
            add(series, point[0], point[1], vdd, values[f"snm_{tag}_mv"], folder)
    if not butterflies:
        raise ValueError("no case of the snm bench in " + ", ".join(str(run) for run in runs))
    return butterflies, series


# ============================================================================
# Picture
# ============================================================================

def draw(butterflies, series, picture: pathlib.Path, source: str):
    value, (corner, temp, vdd), folder = min(butterflies, key=lambda item: item[0])
    forced_q, read_qb = read_wrdata(folder / "vtc_q.dat")
    forced_qb, read_q = read_wrdata(folder / "vtc_qb.dat")

    # the curves drawn must be those that gave the printed SNM
    again = 1e3 * measure_files(folder / "vtc_q.dat", folder / "vtc_qb.dat").snm
    if abs(again - value) > AGREE_MV:
        raise ValueError(f"{folder}: the curves give {again:.2f} mV, the post script printed {value} mV")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.6, 3.9))
    left.plot(forced_q, read_qb, color="#2050d0", label="q forced")
    left.plot(read_q, forced_qb, color="#d02020", label="qb forced")
    left.set_xlim(0, vdd)
    left.set_ylim(0, vdd)
    left.set_aspect("equal")
    left.set_xlabel("q (V)")
    left.set_ylabel("qb (V)")
    left.set_title(f"Read butterfly, {corner}, {temp:g} C, {vdd:g} V\nSNM {value:.1f} mV", fontsize=9)
    left.legend(fontsize=7, loc="upper right", frameon=False)

    for (corner, temp), points in sorted(series.items(), key=lambda item: (list(COLOURS).index(item[0][0])
                                                                          if item[0][0] in COLOURS else 9, item[0][1])):
        points = sorted(points.items())
        right.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3,
                   color=COLOURS.get(corner, "#808080"), linestyle=LINES.get(round(temp), "-."),
                   label=f"{corner}, {temp:g} C")
    right.axhline(130, color="#808080", linewidth=0.8)
    right.text(1.085, 131, "130 mV row", fontsize=7, color="#606060", va="bottom")
    right.set_xlabel("vdd (V)")
    right.set_ylabel("read SNM (mV)")
    right.set_title("Read SNM against supply", fontsize=9)
    right.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)

    save(figure, picture, source)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Draw the read butterfly and SNM against supply")
    parser.add_argument("runs", nargs="*", type=pathlib.Path, default=[DEFAULT_RUN],
                        help="signoff run or sim folders holding spec/snm and spec/snm_supply")
    parser.add_argument("--output", type=pathlib.Path, default=PICTURE)
    args = parser.parse_args(argv)

    runs = [run.resolve() for run in args.runs]
    try:
        for run in runs:
            if not (run / "spec").is_dir():
                raise ValueError(f"{run} holds no spec folder")
        butterflies, series = collect(runs)
        draw(butterflies, series, args.output, source_names(runs))
    except (OSError, ValueError) as error:
        print(f"plot_snm: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
