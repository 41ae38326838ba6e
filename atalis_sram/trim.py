# ----------------------------------------------------------------------------
# trim.py  production trim code from March C- on the model
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

from atalis_sram.bench import MINIMUM_CYCLE_TABLE
from atalis_sram.march import MarchError, compile_march, run_march

TRIM_VDD_MV = 1080
CODES = range(8)
GUARD_STEPS = 1


class TrimError(RuntimeError):
    """No code can be chosen."""


def choose_code(folder: pathlib.Path, parameters: pathlib.Path, corner: str,
                vdd_mv: int = TRIM_VDD_MV, log=None, min_cycle=MINIMUM_CYCLE_TABLE) -> int:
    """First code whose march passes, plus the guard step.

    TrimError when no code passes, the guard step would leave trim[2:0] or the
    guard code fails;
    MarchError when a march cannot be run or read.
    """
    image = compile_march(folder)
    for code in CODES:
        failures = run_march(folder, parameters, corner, vdd_mv, code, image, min_cycle)
        if log:
            log(f"code {code}: {failures} failing reads")
        if failures == 0:
            chosen = code + GUARD_STEPS
            if chosen > CODES[-1]:
                raise TrimError(f"{corner} at {vdd_mv} mV: the first passing code is {code}, "
                                f"so the guard step does not fit in trim[2:0]")

            # A slower code that fails means the codes are out of order.
            guard_failures = run_march(folder, parameters, corner, vdd_mv, chosen, image, min_cycle)
            if log:
                log(f"code {chosen}: {guard_failures} failing reads")
            if guard_failures:
                raise TrimError(f"{corner} at {vdd_mv} mV: code {code} passes but the guard code "
                                f"{chosen} fails March C-, so the codes are out of order")
            return chosen
    raise TrimError(f"{corner} at {vdd_mv} mV: no trim code passes March C- on the model")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m atalis_sram.trim",
                                     description="Choose the trim code on the real-number model")
    parser.add_argument("parameters", type=pathlib.Path, help="parameter file of the model")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd-mv", type=int, default=TRIM_VDD_MV)
    parser.add_argument("--folder", type=pathlib.Path, required=True, help="run folder")
    args = parser.parse_args(argv)

    def log(text):
        print(f"trim: {text}", file=sys.stderr)

    try:
        args.folder.mkdir(parents=True, exist_ok=True)
        chosen = choose_code(args.folder, args.parameters, args.corner, args.vdd_mv, log)
    except (TrimError, MarchError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    print(f"chosen_code = {chosen}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
