# ----------------------------------------------------------------------------
# test_harmonic.py    Tests of the harmonic post script
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import harmonic_post  # noqa: E402
from measure import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Constructed runs
# ----------------------------------------------------------------------------
# The wanted tone is 0.1 V at the gate for -30 dBm available (10 mV across a
# matched load), a gain of 20 dB. Harmonics of 0.5 mV and 20 mV then give:
#   0.5 mV   -66.021 dBV at the gate, -46.021 dB to the wanted tone, -76.021 dBm
#   20 mV    -33.979 dBV at the gate, -13.979 dB to the wanted tone, -43.979 dBm

TIME = 10.09e-6 + np.arange(7401) * 10e-12


def write_wrdata(path, time, value):
    with open(path, "w") as handle:
        handle.write(" time            v(lna)\n")
        for t, v in zip(time, value):
            handle.write(f" {t:.12e} {v:.9e}\n")


def blocker_wave(second, first=0.2, grow=0.0):
    phase = 2 * np.pi * 0.75e9 * TIME
    envelope = 1 + grow * (TIME - TIME[0]) / (TIME[-1] - TIME[0])
    return (0.62 + first * np.sin(phase + 0.3)
            + second * envelope * np.cos(2 * phase - 1.0)
            + 0.01 * np.sin(3 * phase))


def wanted_wave(amplitude=0.1):
    return 0.62 + amplitude * np.sin(2 * np.pi * 1.5e9 * TIME + 0.7)


@pytest.fixture
def run_dir(tmp_path):
    write_wrdata(tmp_path / "harmonic_want.dat", TIME, wanted_wave())
    write_wrdata(tmp_path / "harmonic_m15.dat", TIME, blocker_wave(0.5e-3, first=0.02))
    write_wrdata(tmp_path / "harmonic_0.dat", TIME, blocker_wave(20e-3))
    return tmp_path


def run_post(folder, *levels, extra=()):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    levels = levels or ("-15", "0")
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "bench", "harmonic_post.py"), "--wanted-dbm", "-30",
         "--blocker-dbm", *levels, "--dir", str(folder), *extra],
        capture_output=True, text=True, cwd=ROOT, env=env)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("levels", [("-15", "0"), ("0", "-15")])
def test_figures_either_order(run_dir, levels):
    result = run_post(run_dir, *levels)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["wanted_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert found["h2_lna_m15_dbv"] == pytest.approx(-66.021, abs=0.01)
    assert found["h2_rel_m15_db"] == pytest.approx(-46.021, abs=0.01)
    assert found["h2_in_m15_dbm"] == pytest.approx(-76.021, abs=0.01)
    assert found["h2_lna_0_dbv"] == pytest.approx(-33.979, abs=0.01)
    assert found["h2_rel_0_db"] == pytest.approx(-13.979, abs=0.01)
    assert found["h2_in_0_dbm"] == pytest.approx(-43.979, abs=0.01)
    assert found["blocker_lna_m15_dbv"] == pytest.approx(-33.979, abs=0.01)
    assert found["blocker_lna_0_dbv"] == pytest.approx(-13.979, abs=0.01)
    assert found["h2_drift_0_db"] < 0.01


@pytest.mark.parametrize("second, first", [(20e-3, 5e-3), (5e-3, 20e-3)])
def test_harmonic_against_blocker_either_size(tmp_path, second, first):
    path = tmp_path / "harmonic_0.dat"
    write_wrdata(path, TIME, blocker_wave(second, first))
    found_second, found_first, drift = harmonic_post.harmonic(path, 0.75e9, 16e-9)
    assert found_second == pytest.approx(second, rel=1e-3)
    assert found_first == pytest.approx(first, rel=1e-3)
    assert drift < 0.01


def test_stronger_wanted_tone_lowers_input_level(run_dir):
    # 6 dB more gain refers the same harmonic 6 dB lower at the input
    write_wrdata(run_dir / "harmonic_want.dat", TIME, wanted_wave(0.2))
    result = run_post(run_dir)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["wanted_gain_db"] == pytest.approx(26.021, abs=0.01)
    assert found["h2_in_0_dbm"] == pytest.approx(-49.999, abs=0.01)
    assert found["h2_lna_0_dbv"] == pytest.approx(-33.979, abs=0.01)


@pytest.mark.parametrize("dbm, name", [(-15, "m15"), (0, "0"), (-7.5, "m7.5"), (3, "3")])
def test_level_names(dbm, name):
    assert harmonic_post.tag(dbm) == name


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["harmonic_0.dat", "harmonic_want.dat"])
def test_missing_file_fails(run_dir, name):
    os.remove(run_dir / name)
    result = run_post(run_dir)
    assert result.returncode == 1
    assert name in result.stderr and "cannot read" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("line, message", [
    (" 1.0150e-05 0.6x\n",        "not a number"),
    (" 1.0150e-05\n",             "1 fields, expected 2"),
    (" 1.0150e-05 nan\n",         "NaN"),
    (" 1.0000e-05 0.6\n",         "does not increase"),
])
def test_garbled_file_fails(run_dir, line, message):
    path = run_dir / "harmonic_m15.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[6000] = line
    path.write_text("".join(lines))
    result = run_post(run_dir)
    assert result.returncode == 1
    assert "harmonic_m15.dat" in result.stderr and message in result.stderr
    assert result.stdout == ""


def test_empty_file_fails(run_dir):
    (run_dir / "harmonic_want.dat").write_text("")
    result = run_post(run_dir)
    assert result.returncode == 1
    assert "empty file" in result.stderr


def test_wrong_column_fails(run_dir):
    path = run_dir / "harmonic_0.dat"
    path.write_text(path.read_text().replace("v(lna)", "v(src)", 1))
    result = run_post(run_dir)
    assert result.returncode == 1
    assert "no column 'v(lna)'" in result.stderr


def test_short_record_fails(run_dir):
    write_wrdata(run_dir / "harmonic_0.dat", TIME[:1000], blocker_wave(20e-3)[:1000])
    result = run_post(run_dir)
    assert result.returncode == 1
    assert "needs 16.000 ns" in result.stderr


def test_silent_wanted_run_fails(run_dir):
    write_wrdata(run_dir / "harmonic_want.dat", TIME, np.zeros_like(TIME))
    with pytest.raises(MeasureError, match="no tone at 1.5 GHz"):
        harmonic_post.wanted(run_dir / "harmonic_want.dat", 1.5e9, 16e-9)
    assert run_post(run_dir).returncode == 1


def test_unsettled_harmonic_fails(run_dir):
    # harmonic tripling over the record, 0.7 dB between the halves of the window
    write_wrdata(run_dir / "harmonic_0.dat", TIME, blocker_wave(20e-3, grow=2.0))
    result = run_post(run_dir)
    assert result.returncode == 1
    assert "moves by more than 0.5 dB" in result.stderr
    assert figures(result.stdout)["h2_drift_0_db"] > 0.5


def test_missing_levels_fails(run_dir):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "bench", "harmonic_post.py"), "--wanted-dbm", "-30",
         "--dir", str(run_dir)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode != 0
    assert result.stdout == ""
