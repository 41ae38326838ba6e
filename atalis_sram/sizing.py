# ----------------------------------------------------------------------------
# sizing.py  6T cell ratios from Seevinck's SNM expression
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import sys

import numpy as np

# ============================================================================
# Square-law expressions
# ============================================================================

RATIOS   = (1.5, 2.0, 2.5, 3.0)
PULLUPS  = (0.1, 0.2, 0.3, 0.4)
SUPPLIES = (1.08, 1.20, 1.32)


def snm_6t(r, q, vdd, vt):
    """Read SNM of the 6T cell in volts, eq. (2) of Seevinck, List and Lohstroh.

    r is beta_driver / beta_access and q is beta_pullup / beta_access. The
    slope k of the linearized inverter follows from eq. (B11) of Appendix B.
    ValueError is raised where Vr is not positive or where the radicand of k
    is not positive, because eq. (2) has no value there.
    """
    if r <= 0 or q <= 0:
        raise ValueError(f"ratios must be positive (r = {r}, q = {q})")

    vs = vdd - vt
    vr = vs - r / (r + 1) * vt
    if vr <= 0:
        raise ValueError(
            f"eq. (2) undefined at r = {r}, vdd = {vdd} V, vt = {vt} V: "
            f"Vr = {vr:.4g} V is not positive")
    radicand = r + 1 - (vs / vr) ** 2
    if radicand <= 0:
        raise ValueError(
            f"eq. (2) undefined at r = {r}, vdd = {vdd} V, vt = {vt} V: "
            f"radicand of k, r + 1 - Vs^2/Vr^2 = {radicand:.4g}, is not positive")

    k = r / (r + 1) * (math.sqrt((r + 1) / radicand) - 1)
    rq = r / q
    driver = (vdd - (2 * r + 1) / (r + 1) * vt) / (1 + r / (k * (r + 1)))
    pullup = (vdd - 2 * vt) / (1 + k * rq + math.sqrt(rq * (1 + 2 * k + rq * k * k)))
    return vt - (driver - pullup) / (k + 1)


def fit_vt(vgs, id, vgs_bias):
    """Square-law saturation threshold at vgs_bias.

    The tangent of sqrt(Id) against Vgs at vgs_bias is extrapolated to zero
    current. Id is taken as a magnitude.
    """
    vgs = np.asarray(vgs, dtype=float)
    root = np.sqrt(np.abs(np.asarray(id, dtype=float)))

    if vgs.shape != root.shape or vgs.ndim != 1 or vgs.size < 3:
        raise ValueError("vgs and id must be equal one-dimensional arrays of 3 or more points")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(root))):
        raise ValueError("vgs or id contains NaN or infinite values")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("vgs is not strictly increasing")
    if not vgs[0] <= vgs_bias <= vgs[-1]:
        raise ValueError(f"bias {vgs_bias} V is outside the sweep {vgs[0]} to {vgs[-1]} V")

    slope = np.interp(vgs_bias, vgs, np.gradient(root, vgs))
    if slope <= 0:
        raise ValueError(f"sqrt(Id) does not rise with Vgs at {vgs_bias} V")
    return float(vgs_bias - np.interp(vgs_bias, vgs, root) / slope)


def switching_threshold(ratio, vdd, vt):
    """Input at which a square-law inverter with beta_p / beta_n = ratio switches."""
    s = math.sqrt(ratio)
    return (vt + s * (vdd - vt)) / (1 + s)


def write_trip(r, q, vdd, vt):
    """Bitline voltage in volts at which a write flips the cell (square law).

    The low node is held at ground by its driver until the flip, and n- and
    p-channel devices have the same threshold vt. The high node is held by
    its pull-up in the linear region and pulled down by its access device,
    gate at vdd and source at the bitline, and the cell flips when that node
    reaches the switching threshold of the opposite inverter. A negative
    result means that the cell cannot be written with the bitline at 0 V.
    """
    if r <= 0 or q <= 0:
        raise ValueError(f"ratios must be positive (r = {r}, q = {q})")
    if vdd <= 2 * vt:
        raise ValueError(f"write trip undefined: vdd = {vdd} V is not above 2 vt = {2 * vt} V")

    vm = switching_threshold(q / r, vdd, vt)

    # pull-up current over beta_a at the flip
    vsd = vdd - vm
    pull = q * ((vdd - vt) * vsd - vsd * vsd / 2)

    overdrive = vdd - vt - vm
    if overdrive >= 0:
        drop = -overdrive + math.sqrt(overdrive * overdrive + 2 * pull)
        return vm - drop
    return vdd - vt - math.sqrt(2 * pull)


# ============================================================================
# Device table
# ============================================================================

def read_table(path):
    """Rows of a gm/ID table keyed by (corner, w_um, l_um, vds_v)."""
    columns = ["corner", "w_um", "l_um", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "gm_over_id"]
    sweeps = {}
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != columns:
        raise ValueError(f"{path}: columns are {reader.fieldnames}, expected {columns}")

    for number, row in enumerate(reader, 2):
        try:
            key = (row["corner"], float(row["w_um"]), float(row["l_um"]), float(row["vds_v"]))
            point = (float(row["vgs_v"]), float(row["id_a"]))
        except (TypeError, ValueError):
            raise ValueError(f"{path}: row {number} is not readable") from None
        sweeps.setdefault(key, []).append(point)

    if not sweeps:
        raise ValueError(f"{path}: no data")
    return {key: np.array(sorted(points)) for key, points in sweeps.items()}


def corner_vt(sweeps, corner, width, length, bias):
    """Threshold of one corner, fitted at bias times the corner's supply."""
    keys = [key for key in sweeps if key[0] == corner]
    vdd = max(key[3] for key in keys)
    w = min({key[1] for key in keys}, key=lambda value: abs(value - width))
    l = min({key[2] for key in keys}, key=lambda value: abs(value - length))
    vds = min({key[3] for key in keys}, key=lambda value: abs(value - bias * vdd))
    points = sweeps[(corner, w, l, vds)]
    return fit_vt(points[:, 0], points[:, 1], bias * vdd), (w, l, vds, bias * vdd)


# ============================================================================
# Command line
# ============================================================================

def _millivolts(function, *args):
    try:
        return f"{1e3 * function(*args):9.1f}"
    except ValueError:
        return f"{'undefined':>9}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atalis_sram.sizing",
                                     description="SNM from eq. (2) and write trip over r and q")
    parser.add_argument("--table", default="tables/gmid_nmos.csv", help="NMOS gm/ID table")
    parser.add_argument("--width", type=float, default=0.42, help="device width for the fit, um")
    parser.add_argument("--length", type=float, default=0.13, help="device length for the fit, um")
    parser.add_argument("--bias", type=float, default=0.5,
                        help="Vgs and Vds of the fit as a fraction of the corner's supply")
    parser.add_argument("--typical", default="tt", help="corner of the spread table")
    args = parser.parse_args(argv)

    try:
        sweeps = read_table(args.table)
        corners = list(dict.fromkeys(key[0] for key in sweeps))
        if args.typical not in corners:
            raise ValueError(f"{args.table}: no corner named {args.typical}")
        thresholds = {}
        for corner in corners:
            thresholds[corner] = corner_vt(sweeps, corner, args.width, args.length, args.bias)
    except (OSError, ValueError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1

    header = (f"{'r':>5} {'q':>5}"
              + "".join(f" {'snm ' + format(v, '.2f'):>9}" for v in SUPPLIES)
              + "".join(f" {'trip ' + format(v, '.2f'):>10}" for v in SUPPLIES))

    # SNM and write trip per corner
    for corner in corners:
        vt, (w, l, vds, vgs) = thresholds[corner]
        print(f"corner {corner}: vt = {1e3 * vt:.1f} mV "
              f"(w = {w} um, l = {l} um, vds = {vds} V, vgs = {vgs:.3f} V), values in mV")
        print(header)
        for r in RATIOS:
            for q in PULLUPS:
                snms = "".join(" " + _millivolts(snm_6t, r, q, v, vt) for v in SUPPLIES)
                trips = "".join("  " + _millivolts(write_trip, r, q, v, vt) for v in SUPPLIES)
                print(f"{r:5.1f} {q:5.1f}{snms}{trips}")
        print()

    # spread over supply at the typical corner
    vt = thresholds[args.typical][0]
    print(f"SNM spread from {SUPPLIES[0]:.2f} to {SUPPLIES[-1]:.2f} V at {args.typical}, mV")
    print(f"{'r':>5} {'q':>5} {'spread':>9}")
    for r in RATIOS:
        for q in PULLUPS:
            try:
                values = [snm_6t(r, q, v, vt) for v in SUPPLIES]
                spread = f"{1e3 * (max(values) - min(values)):9.1f}"
            except ValueError:
                spread = f"{'undefined':>9}"
            print(f"{r:5.1f} {q:5.1f} {spread}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
