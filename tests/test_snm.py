# ----------------------------------------------------------------------------
# test_snm.py  butterfly SNM measurement and its post script
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from atalis_sram.snm import snm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ============================================================================
# Reference curves
# ============================================================================


def rload_half_cell(vin, r, vdd, vt):
    """Square-law driver against a saturated access load, resistor neglected."""
    vs = vdd - vt
    overdrive = vin - vt
    vout = np.full_like(vin, vs)

    on = overdrive > 0
    saturated = on & (vs - math.sqrt(r) * overdrive >= overdrive)
    vout[saturated] = vs - math.sqrt(r) * overdrive[saturated]

    linear = on & ~saturated
    b = r * overdrive[linear] + vs
    vout[linear] = (b - np.sqrt(b * b - (1 + r) * vs * vs)) / (1 + r)
    return vout


def rload_snm(r, vdd, vt):
    """Eq. (1) of Seevinck, List and Lohstroh."""
    sr = math.sqrt(r)
    return ((sr - 1) / (sr + 1) * vt
            + (r + 1 - math.sqrt(2 * r ** 1.5 + r + 1)) / (r * (1 + sr)) * (vdd - vt))


def rload_vdd_min(r, vt):
    """Eq. (A16), the lowest supply at which eq. (1) holds."""
    root = math.sqrt(2 * r ** 1.5 + r + 1)
    return (1 + 2 * r * root / ((r + 1) * root - r ** 1.5 - 1)) * vt


def step_inverter(vin, trip, low, vdd, width=0.002):
    return np.interp(vin, [0, trip - width / 2, trip + width / 2, vdd], [vdd, vdd, low, low])


# ============================================================================
# Known answers
# ============================================================================


@pytest.mark.parametrize("r, vdd, vt", [(3.5, 5.0, 0.9), (2.0, 3.0, 0.6), (4.0, 1.5, 0.3)])
def test_rload_matches_eq1(r, vdd, vt):
    assert vdd > rload_vdd_min(r, vt)
    vin = np.linspace(0, vdd, 2001)
    vout = rload_half_cell(vin, r, vdd, vt)

    result = snm(vin, vout, vin, vout, vdd)

    expected = rload_snm(r, vdd, vt)
    assert result.snm == pytest.approx(expected, abs=1e-3)
    assert result.lobe_low == pytest.approx(expected, abs=1e-3)
    assert result.lobe_high == pytest.approx(expected, abs=1e-3)


def test_rload_on_unequal_grids():
    r, vdd, vt = 2.0, 3.0, 0.6
    vin1 = np.linspace(0, vdd, 1501)
    vin2 = np.linspace(0, vdd, 977)

    result = snm(vin1, rload_half_cell(vin1, r, vdd, vt),
                 vin2, rload_half_cell(vin2, r, vdd, vt), vdd)

    assert result.snm == pytest.approx(rload_snm(r, vdd, vt), abs=1e-3)


def test_unequal_curves_in_both_orders():
    # Step inverters make rectangular lobes. With q on x, the q-low lobe spans
    # x from low_b to trip_a and y from trip_b to vdd, so its square is
    # min(0.50 - 0.20, 1.20 - 0.65) = 0.30 V, and the q-high lobe is
    # min(1.20 - 0.50, 0.65 - 0.10) = 0.55 V.
    vdd = 1.2
    vin_a = np.linspace(0, vdd, 1201)
    vin_b = np.linspace(0, vdd, 857)
    curve_a = step_inverter(vin_a, 0.50, 0.10, vdd)
    curve_b = step_inverter(vin_b, 0.65, 0.20, vdd)

    forward = snm(vin_a, curve_a, vin_b, curve_b)
    reverse = snm(vin_b, curve_b, vin_a, curve_a)

    assert forward.lobe_low == pytest.approx(0.30, abs=2e-3)
    assert forward.lobe_high == pytest.approx(0.55, abs=2e-3)
    assert reverse.lobe_low == pytest.approx(0.55, abs=2e-3)
    assert reverse.lobe_high == pytest.approx(0.30, abs=2e-3)
    assert forward.snm == pytest.approx(0.30, abs=2e-3)
    assert reverse.snm == pytest.approx(forward.snm, abs=1e-9)


def test_single_stable_state_gives_zero():
    vdd, vt = 3.0, 0.6
    vin = np.linspace(0, vdd, 1501)
    strong = rload_half_cell(vin, 4.0, vdd, vt)
    weak = rload_half_cell(vin, 1.5, vdd, vt)

    result = snm(vin, strong, vin, weak, vdd)

    assert result.snm == 0.0
    assert result.lobe_low == 0.0
    assert result.lobe_high > 0.3


# ============================================================================
# Rejected input
# ============================================================================


def reference_pair():
    vin = np.linspace(0, 1.2, 601)
    return vin, step_inverter(vin, 0.55, 0.15, 1.2)


@pytest.mark.parametrize("keep", [slice(0, 400), slice(100, None)])
def test_truncated_sweep_raises(keep):
    vin, vout = reference_pair()
    with pytest.raises(ValueError, match="truncated"):
        snm(vin[keep], vout[keep], vin, vout)


def test_non_monotonic_output_raises():
    vin, vout = reference_pair()
    bumped = vout.copy()
    bumped[450:460] += 0.05
    with pytest.raises(ValueError, match="non-monotonic"):
        snm(vin, vout, vin, bumped)


def test_input_not_increasing_raises():
    vin, vout = reference_pair()
    with pytest.raises(ValueError, match="strictly increasing"):
        snm(vin[::-1], vout[::-1], vin, vout)


def test_unequal_lengths_raise():
    vin, vout = reference_pair()
    with pytest.raises(ValueError, match="points"):
        snm(vin, vout[:-1], vin, vout)


def test_nan_raises():
    vin, vout = reference_pair()
    broken = vout.copy()
    broken[300] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        snm(vin, broken, vin, vout)


def test_flat_curve_raises():
    vin, vout = reference_pair()
    with pytest.raises(ValueError, match="swings"):
        snm(vin, np.full_like(vin, 1.2), vin, vout)


# ============================================================================
# Post script
# ============================================================================


def write_curve(path, vin, vout):
    with open(path, "w") as handle:
        for x, y in zip(vin, vout):
            handle.write(f" {x:.8e}  {y:.8e} \n")


def run_post(folder, mode="--post"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "atalis_sram.snm", mode],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_prints_read_snm(tmp_path):
    vin = np.linspace(0, 1.2, 601)
    write_curve(tmp_path / "vtc_q.dat", vin, step_inverter(vin, 0.50, 0.10, 1.2))
    write_curve(tmp_path / "vtc_qb.dat", vin, step_inverter(vin, 0.65, 0.20, 1.2))

    done = run_post(tmp_path)

    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "read_snm_mv"
    assert float(value) == pytest.approx(300, abs=2)


def test_post_supply_prints_spread(tmp_path):
    for tag, vdd, trip in (("1p08", 1.08, 0.45), ("1p20", 1.20, 0.50), ("1p32", 1.32, 0.55)):
        vin = np.linspace(0, vdd, 541)
        curve = step_inverter(vin, trip, 0.1, vdd)
        write_curve(tmp_path / f"vtc_q_{tag}.dat", vin, curve)
        write_curve(tmp_path / f"vtc_qb_{tag}.dat", vin, curve)

    done = run_post(tmp_path, "--post-supply")

    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert list(figures) == ["snm_1p08_mv", "snm_1p20_mv", "snm_1p32_mv", "snm_spread_mv"]
    assert float(figures["snm_1p08_mv"]) == pytest.approx(350, abs=2)
    assert float(figures["snm_1p32_mv"]) == pytest.approx(450, abs=2)
    assert float(figures["snm_spread_mv"]) == pytest.approx(100, abs=2)


def test_post_missing_file_fails(tmp_path):
    vin, vout = reference_pair()
    write_curve(tmp_path / "vtc_q.dat", vin, vout)

    done = run_post(tmp_path)

    assert done.returncode != 0
    assert "vtc_qb.dat" in done.stderr
    assert "read_snm_mv" not in done.stdout


def test_post_garbled_file_fails(tmp_path):
    vin, vout = reference_pair()
    write_curve(tmp_path / "vtc_q.dat", vin, vout)
    write_curve(tmp_path / "vtc_qb.dat", vin, vout)
    with open(tmp_path / "vtc_qb.dat", "a") as handle:
        handle.write(" 1.2e+00  nan? \n")

    done = run_post(tmp_path)

    assert done.returncode != 0
    assert "vtc_qb.dat" in done.stderr
    assert "read_snm_mv" not in done.stdout
