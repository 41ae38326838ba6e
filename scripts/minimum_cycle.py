#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# minimum_cycle.py  minimum-cycle table from the pin-timing runs
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from atalis_sram.bench import (  # noqa: E402
    MINIMUM_CYCLE_COLUMNS, MINIMUM_CYCLE_TABLE, MeasurementError, minimum_cycle_rows, read_results,
)

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SLOWEST_CODE = 7


def corner_row(log: pathlib.Path, corner: str) -> str:
    """One table row from the printed figures of a pin-timing run."""
    try:
        text = log.read_text()
    except OSError as error:
        raise MeasurementError(f"{corner}: {error}") from error
    values = read_results(text, ["chosen_code", "min_cycle_ns"])
    chosen = int(values["chosen_code"])
    names = [f"min_cycle_code{chosen}_ns", f"min_cycle_code{SLOWEST_CODE}_ns"]
    values.update(read_results(text, names))
    return (f"{corner:<9} {chosen:<12d} {values[names[0]]:<16.3f} {values[names[1]]:<15.3f} "
            f"{values['min_cycle_ns']:.3f}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the minimum-cycle table from pin-timing runs.")
    parser.add_argument("runs", type=pathlib.Path, nargs="+",
                        help="signoff sim output folders of the pin_timing bench; a corner is taken from the first that has it")
    args = parser.parse_args(argv)
    lines = [
        "# Minimum clock period of atalis_sram32x8 per corner, written by scripts/minimum_cycle.py",
        f"# from the pin_timing bench ({', '.join(run.name for run in args.runs)}); the longest is the macro's minimum cycle.",
        "# " + "  ".join(MINIMUM_CYCLE_COLUMNS),
    ]
    try:
        for corner in CORNERS:
            logs = [run / "spec" / "pin_timing" / corner / "command.log" for run in args.runs]
            found = [log for log in logs if log.exists()]
            lines.append(corner_row(found[0] if found else logs[0], corner))
        text = "\n".join(lines) + "\n"
        staged = MINIMUM_CYCLE_TABLE.with_suffix(".new")
        staged.write_text(text)
        minimum_cycle_rows(staged)
        staged.replace(MINIMUM_CYCLE_TABLE)
    except MeasurementError as error:
        print(f"minimum_cycle: {error}", file=sys.stderr)
        return 1
    print(f"wrote {MINIMUM_CYCLE_TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
