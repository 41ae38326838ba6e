# ----------------------------------------------------------------------------
# standby.py  hold SNM of a cell at the standby array bias
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from atalis_sram.snm import measure_files

# ============================================================================
# Post script
# ============================================================================

Q_FILE = "vtc_q.dat"
QB_FILE = "vtc_qb.dat"


def hold_snm(folder):
    """Hold SNM in volts from the two butterfly sweeps in folder."""
    result = measure_files(os.path.join(folder, Q_FILE), os.path.join(folder, QB_FILE))
    return result.snm


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atalis_sram.standby",
                                     description="hold SNM from the curves in $SIGNOFF_DIR")
    parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("standby: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        value = hold_snm(folder)
    except (OSError, ValueError) as error:
        print(f"standby: error: {error}", file=sys.stderr)
        return 1

    print(f"hold_snm_mv = {1e3 * value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
