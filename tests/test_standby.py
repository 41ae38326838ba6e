# ----------------------------------------------------------------------------
# test_standby.py  hold SNM post script of the standby bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VDD = 1.08
AVSS = 0.35

# ============================================================================
# Helpers
# ============================================================================


def step_inverter(vin, trip, low, vdd, width=0.002):
    return np.interp(vin, [0, trip - width / 2, trip + width / 2, vdd], [vdd, vdd, low, low])


def write_curve(path, vin, vout):
    with open(path, "w") as handle:
        for x, y in zip(vin, vout):
            handle.write(f" {x:.8e}  {y:.8e} \n")


def write_hold_pair(folder, trip_q=0.62, trip_qb=0.70):
    # Both half-cells pull down only to the standby avss.
    vin_q = np.linspace(0, VDD, 541)
    vin_qb = np.linspace(0, VDD, 433)
    write_curve(folder / "vtc_q.dat", vin_q, step_inverter(vin_q, trip_q, AVSS, VDD))
    write_curve(folder / "vtc_qb.dat", vin_qb, step_inverter(vin_qb, trip_qb, AVSS, VDD))


def run_post(folder):
    env = dict(os.environ)
    if folder is None:
        env.pop("SIGNOFF_DIR", None)
    else:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "atalis_sram.standby"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figure(done):
    name, value = done.stdout.strip().split(" = ")
    assert name == "hold_snm_mv"
    return float(value)


# ============================================================================
# Known answers
# ============================================================================
# Rectangular lobes between avss and vdd. The q-low lobe is
# min(0.62 - 0.35, 1.08 - 0.70) = 0.27 V and the q-high lobe is
# min(1.08 - 0.62, 0.70 - 0.35) = 0.35 V, so the hold SNM is 270 mV.


def test_hold_snm_known_answer(tmp_path):
    write_hold_pair(tmp_path)

    done = run_post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figure(done) == pytest.approx(270, abs=2)


def test_hold_snm_with_lobes_swapped(tmp_path):
    # Trips exchanged: the q-low lobe becomes 0.35 V and the q-high lobe 0.27 V.
    write_hold_pair(tmp_path, trip_q=0.70, trip_qb=0.62)

    done = run_post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figure(done) == pytest.approx(270, abs=2)


def test_hold_snm_follows_the_smaller_lobe(tmp_path):
    # q-low lobe min(0.50 - 0.35, 1.08 - 0.70) = 0.15 V is now the smaller one.
    write_hold_pair(tmp_path, trip_q=0.50, trip_qb=0.70)

    done = run_post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figure(done) == pytest.approx(150, abs=2)


# ============================================================================
# Rejected input
# ============================================================================


@pytest.mark.parametrize("name", ["vtc_q.dat", "vtc_qb.dat"])
def test_missing_file_fails(tmp_path, name):
    write_hold_pair(tmp_path)
    os.remove(tmp_path / name)

    done = run_post(tmp_path)

    assert done.returncode != 0
    assert name in done.stderr
    assert "hold_snm_mv" not in done.stdout


def test_garbled_file_fails(tmp_path):
    write_hold_pair(tmp_path)
    with open(tmp_path / "vtc_qb.dat", "a") as handle:
        handle.write(" 1.08e+00  nan? \n")

    done = run_post(tmp_path)

    assert done.returncode != 0
    assert "vtc_qb.dat" in done.stderr
    assert "hold_snm_mv" not in done.stdout


def test_empty_file_fails(tmp_path):
    write_hold_pair(tmp_path)
    open(tmp_path / "vtc_q.dat", "w").close()

    done = run_post(tmp_path)

    assert done.returncode != 0
    assert "hold_snm_mv" not in done.stdout


def test_aborted_sweep_fails(tmp_path):
    # A sweep that stopped half-way leaves a file that ends early.
    write_hold_pair(tmp_path)
    lines = open(tmp_path / "vtc_q.dat").readlines()
    with open(tmp_path / "vtc_q.dat", "w") as handle:
        handle.writelines(lines[:300])

    done = run_post(tmp_path)

    assert done.returncode != 0
    assert "truncated" in done.stderr
    assert "hold_snm_mv" not in done.stdout


def test_missing_run_folder_fails():
    done = run_post(None)

    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
