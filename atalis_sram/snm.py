# ----------------------------------------------------------------------------
# snm.py  static noise margin from half-cell transfer curves
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from typing import NamedTuple

import numpy as np

# ============================================================================
# Measurement
# ============================================================================

SPAN_TOLERANCE = 0.02
RISE_TOLERANCE = 1e-3
MIN_SWING      = 0.5
MIN_POINTS     = 8

SUPPLIES = (("1p08", 1.08), ("1p20", 1.20), ("1p32", 1.32))


class NoiseMargin(NamedTuple):
    snm: float
    lobe_low: float
    lobe_high: float


def _curve(name, vin, vout, top):
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)

    if vin.ndim != 1 or vout.ndim != 1:
        raise ValueError(f"{name}: input and output must be one-dimensional")
    if vin.size != vout.size:
        raise ValueError(f"{name}: input has {vin.size} points, output {vout.size}")
    if vin.size < MIN_POINTS:
        raise ValueError(f"{name}: {vin.size} points, at least {MIN_POINTS} needed")
    if np.any(np.diff(vin) <= 0):
        raise ValueError(f"{name}: input is not strictly increasing")

    if vin[0] > SPAN_TOLERANCE * top or vin[-1] < (1 - SPAN_TOLERANCE) * top:
        raise ValueError(
            f"{name}: sweep from {vin[0]:.4g} V to {vin[-1]:.4g} V does not span "
            f"0 to {top:.4g} V within {100 * SPAN_TOLERANCE:.0f}% (truncated sweep)")

    floor = np.minimum.accumulate(vout)
    rise = np.max(vout - floor)
    if rise > RISE_TOLERANCE * top:
        where = vin[np.argmax(vout - floor)]
        raise ValueError(
            f"{name}: output rises by {1e3 * rise:.3g} mV near {where:.4g} V "
            f"(non-monotonic curve)")

    swing = vout[0] - vout[-1]
    if swing < MIN_SWING * top:
        raise ValueError(
            f"{name}: output swings {swing:.4g} V, less than half of {top:.4g} V, "
            f"so it is not the transfer curve of a working half-cell")

    return vin, floor


def _lobe(difference):
    inner = difference[1:-1]
    peaks = (inner >= difference[:-2]) & (inner >= difference[2:]) & (inner > 0)
    if not np.any(peaks):
        return 0.0
    return float(np.max(inner[peaks])) / math.sqrt(2)


def snm(vin1, vout1, vin2, vout2, vdd=None):
    """Static noise margin of a cell from its two half-cell transfer curves.

    Curve 1 is vout1 = F1(vin1), with the first storage node (q) forced and
    the second (qb) recorded. Curve 2 is vout2 = F2(vin2), with qb forced and q
    recorded. The two curves may use different grids. Curve 2 is mirrored
    into the plane of curve 1, both are rotated by 45 degrees, and the
    difference of the two curves along the rotated axis is formed, as in
    Section IV of Seevinck, List and Lohstroh, "Static-Noise Margin Analysis
    of MOS SRAM Cells". Each lobe's largest square has the extreme of that
    difference as its diagonal, so its side is the extreme over sqrt(2).

    lobe_low is the square of the state in which curve 1's input node is low
    (q = 0, qb = 1), and lobe_high that of the other state. snm is the smaller
    of the two. Every value is in volts.

    The supply is vdd when given, otherwise the largest voltage in the four
    arrays. ValueError is raised for arrays of unequal length, NaN, an input
    that is not strictly increasing, an output that rises by more than 0.1%
    of the supply, a sweep that does not reach within 2% of 0 V and of the
    supply, and a curve whose output swings less than half the supply. The
    last is a butterfly with one lobe that comes from a bench fault (a node
    that is not forced or not recorded), not from a cell.

    A butterfly of two full-swing curves that cross only once belongs to a
    cell with a single stable state. Its missing lobe is reported as 0 and
    the SNM is 0, because a read of the lost state flips the cell. A lobe
    counts only at an interior extreme of the difference curve, so the open
    ends of a read butterfly do not show up as a small false lobe.
    """
    arrays = [np.asarray(a, dtype=float) for a in (vin1, vout1, vin2, vout2)]
    if any(a.size == 0 for a in arrays):
        raise ValueError("empty curve")
    for name, array in zip(("vin1", "vout1", "vin2", "vout2"), arrays):
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} contains NaN or infinite values")
    top = float(vdd) if vdd is not None else max(float(np.max(a)) for a in arrays)
    if top <= 0:
        raise ValueError(f"supply {top:.4g} V is not positive")

    x1, y1 = _curve("curve 1", arrays[0], arrays[1], top)
    x2, y2 = _curve("curve 2", arrays[2], arrays[3], top)

    # rotated frame
    u1 = (x1 - y1) / math.sqrt(2)
    v1 = (x1 + y1) / math.sqrt(2)
    u2 = ((y2 - x2) / math.sqrt(2))[::-1]
    v2 = ((y2 + x2) / math.sqrt(2))[::-1]

    # difference on the union grid
    start = max(u1[0], u2[0])
    stop = min(u1[-1], u2[-1])
    if stop <= start:
        raise ValueError("the two curves do not overlap in the rotated frame")
    grid = np.union1d(u1, u2)
    grid = np.union1d(grid[(grid > start) & (grid < stop)], [start, stop])
    difference = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)

    low = _lobe(difference)
    high = _lobe(-difference)
    return NoiseMargin(min(low, high), low, high)


# ============================================================================
# Post scripts
# ============================================================================

def read_wrdata(path):
    """Sweep and value columns of an ngspice wrdata file of one vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def measure_files(q_path, qb_path, vdd=None):
    vin1, vout1 = read_wrdata(q_path)
    vin2, vout2 = read_wrdata(qb_path)
    return snm(vin1, vout1, vin2, vout2, vdd)


def post(folder):
    result = measure_files(os.path.join(folder, "vtc_q.dat"),
                           os.path.join(folder, "vtc_qb.dat"))
    print(f"read_snm_mv = {1e3 * result.snm:.2f}")


def post_supply(folder):
    values = []
    for tag, vdd in SUPPLIES:
        result = measure_files(os.path.join(folder, f"vtc_q_{tag}.dat"),
                               os.path.join(folder, f"vtc_qb_{tag}.dat"), vdd)
        values.append((tag, 1e3 * result.snm))

    for tag, value in values:
        print(f"snm_{tag}_mv = {value:.2f}")
    spread = max(v for _, v in values) - min(v for _, v in values)
    print(f"snm_spread_mv = {spread:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atalis_sram.snm",
                                     description="SNM from butterfly curves in $SIGNOFF_DIR")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--post", action="store_true", help="read vtc_q.dat and vtc_qb.dat")
    mode.add_argument("--post-supply", action="store_true",
                      help="read the curves at 1.08, 1.20 and 1.32 V")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        if args.post:
            post(folder)
        else:
            post_supply(folder)
    except (OSError, ValueError) as error:
        print(f"snm: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
