# ----------------------------------------------------------------------------
# test_sizing.py  eq. (2), threshold fit and write trip
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from atalis_sram.sizing import fit_vt, snm_6t, switching_threshold, write_trip

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "tests", "cases", "gmid_nmos_square_law.csv")

# ============================================================================
# Eq. (2)
# ============================================================================


def test_eq2_hand_checked():
    # The cell of Fig. 8 of the reference (r = 2, q = 3/8, VT = 0.9 V) at 5 V,
    # worked through eqs. (B10), (B11) and (2) one term at a time.
    r, q, vdd, vt = 2.0, 0.375, 5.0, 0.9

    vs = vdd - vt
    vr = vs - r / (r + 1) * vt
    assert vs == pytest.approx(4.1)
    assert vr == pytest.approx(3.5)

    k = r / (r + 1) * (math.sqrt((r + 1) / (r + 1 - vs ** 2 / vr ** 2)) - 1)
    assert k == pytest.approx(0.238388, abs=1e-6)

    first = (vdd - (2 * r + 1) / (r + 1) * vt) / (1 + r / (k * (r + 1)))
    second = (vdd - 2 * vt) / (1 + k * r / q + math.sqrt(r / q * (1 + 2 * k + r / q * k ** 2)))
    assert first == pytest.approx(0.921887, abs=1e-6)
    assert second == pytest.approx(0.597862, abs=1e-6)

    expected = vt - (first - second) / (k + 1)
    assert expected == pytest.approx(0.638349, abs=1e-6)
    assert snm_6t(r, q, vdd, vt) == pytest.approx(expected, abs=1e-9)


def test_eq2_grows_with_ratio():
    assert snm_6t(3.0, 0.3, 1.2, 0.35) > snm_6t(2.0, 0.3, 1.2, 0.35) > snm_6t(1.5, 0.3, 1.2, 0.35)


def test_eq2_radicand_not_positive_raises():
    # Vs = 0.58 V, Vr = 0.2467 V, so Vs^2/Vr^2 = 5.53 exceeds r + 1 = 3.
    with pytest.raises(ValueError, match="radicand"):
        snm_6t(2.0, 0.3, 1.08, 0.5)


def test_eq2_vr_not_positive_raises():
    with pytest.raises(ValueError, match="Vr"):
        snm_6t(3.0, 0.3, 0.8, 0.5)


# ============================================================================
# Threshold fit
# ============================================================================


@pytest.mark.parametrize("vt, bias", [(0.35, 0.6), (0.42, 0.54), (0.28, 0.913)])
def test_fit_vt_exact_on_square_law(vt, bias):
    vgs = np.linspace(0, 1.32, 67)
    current = np.where(vgs > vt, 1.7e-4 * np.clip(vgs - vt, 0, None) ** 2, 0.0)

    assert fit_vt(vgs, current, bias) == pytest.approx(vt, abs=1e-9)


def test_fit_vt_bias_outside_sweep_raises():
    vgs = np.linspace(0, 1.2, 49)
    with pytest.raises(ValueError, match="outside"):
        fit_vt(vgs, 1e-4 * vgs ** 2, 1.3)


# ============================================================================
# Write trip
# ============================================================================


def test_write_trip_falls_with_pullup():
    trips = [write_trip(2.0, q, 1.2, 0.35) for q in (0.1, 0.2, 0.3, 0.4)]
    assert all(later < earlier for earlier, later in zip(trips, trips[1:]))


def test_write_trip_balances_currents():
    # At the returned bitline voltage the access device must carry exactly
    # the pull-up current, with the high node at the other inverter's trip.
    r, q, vdd, vt = 2.0, 0.3, 1.2, 0.35
    bitline = write_trip(r, q, vdd, vt)
    node = switching_threshold(q / r, vdd, vt)

    assert vt < node < vdd - vt
    pullup = q * ((vdd - vt) * (vdd - node) - (vdd - node) ** 2 / 2)
    access = (vdd - bitline - vt) * (node - bitline) - (node - bitline) ** 2 / 2
    assert access == pytest.approx(pullup, rel=1e-9)
    assert 0 < bitline < node


# ============================================================================
# Command line
# ============================================================================


def test_table_command():
    done = subprocess.run([sys.executable, "-m", "atalis_sram.sizing", "--table", TABLE],
                          cwd=ROOT, capture_output=True, text=True)

    assert done.returncode == 0, done.stderr
    assert "corner tt: vt = 350.0 mV" in done.stdout
    assert "corner ss_cold: vt = 450.0 mV" in done.stdout
    assert "undefined" in done.stdout

    rows = done.stdout.split("at tt, mV")[1].splitlines()
    spread = {tuple(line.split()[:2]): line.split()[2] for line in rows[2:] if line.strip()}
    assert len(spread) == 16
    values = [snm_6t(2.0, 0.3, v, 0.35) for v in (1.08, 1.20, 1.32)]
    assert float(spread[("2.0", "0.3")]) == pytest.approx(1e3 * (max(values) - min(values)), abs=0.1)


def test_table_command_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "atalis_sram.sizing",
                           "--table", str(tmp_path / "none.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "none.csv" in done.stderr
