# ----------------------------------------------------------------------------
# test_measure.py    Tests of the bench measurements and post scripts
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_wrdata(path, time, value, name="v(lna)"):
    with open(path, "w") as handle:
        handle.write(f" time            {name}\n")
        for t, v in zip(time, value):
            handle.write(f" {t:.9e} {v:.9e}\n")


@pytest.fixture
def tone_file(tmp_path):
    # 0.25 V at 1.0 GHz on a 0.1 V offset, 1 to 5 ns in 10 ps steps
    time = 1e-9 + np.arange(401) * 10e-12
    path = tmp_path / "tone.dat"
    write_wrdata(path, time, 0.1 + 0.25 * np.sin(2 * np.pi * 1e9 * time + np.pi / 4), "v(one)")
    return path


@pytest.fixture
def main_dir(tmp_path):
    # 0.2 V at 1.5 GHz and 0.02 V at 0.75 GHz, 20 dB apart, 2 to 6 ns
    time = 2e-9 + np.arange(801) * 5e-12
    value = (0.2 * np.sin(2 * np.pi * 1.5e9 * time + np.pi / 6)
             + 0.02 * np.sin(2 * np.pi * 0.75e9 * time - 7 * np.pi / 18))
    write_wrdata(tmp_path / "main.dat", time, value)
    return tmp_path


def run_script(script, *args):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, os.path.join(ROOT, "bench", script), *args],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reader_takes_wrdata_file(tone_file):
    wave = measure.read_wrdata(tone_file, ["v(one)"])
    assert list(wave) == ["time", "v(one)"]
    assert len(wave["time"]) == 401
    assert wave["time"][0] == pytest.approx(1e-9)
    amplitude = measure.tone_amplitude(wave["time"], wave["v(one)"], 1e9)
    assert amplitude == pytest.approx(0.25, rel=2e-3)


def test_reader_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "none.dat")


def test_reader_missing_column(tone_file):
    with pytest.raises(MeasureError, match="no column 'v\\(lna\\)'"):
        measure.read_wrdata(tone_file, ["v(lna)"])


@pytest.mark.parametrize("line, message", [
    (" 1.5e-9 0.1x\n",       "not a number"),
    (" 1.5e-9\n",            "1 fields, expected 2"),
    (" 1.5e-9 0.1 0.2\n",    "3 fields, expected 2"),
    (" 1.5e-9 nan\n",        "NaN"),
    (" 0.5e-9 0.1\n",        "does not increase"),
])
def test_reader_bad_line(tmp_path, tone_file, line, message):
    lines = open(tone_file).readlines()
    lines[200] = line
    path = tmp_path / "bad.dat"
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, ["v(one)"])


def test_reader_wrong_scale(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency  yr\n 1e9 0.1\n 2e9 0.2\n")
    with pytest.raises(MeasureError, match="expected 'time'"):
        measure.read_wrdata(path)
    assert measure.read_wrdata(path, ["yr"], scale="frequency")["yr"][1] == 0.2


# ----------------------------------------------------------------------------
# Tone amplitudes
# ----------------------------------------------------------------------------

def test_tone_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(2e-12, 8e-12, 4000))
    value = 0.3 + 0.123 * np.cos(2 * np.pi * 1e9 * time + 1.1)
    assert measure.tone_amplitude(time, value, 1e9) == pytest.approx(0.123, rel=1e-3)


def test_two_tones_both_orders():
    time = np.arange(0, 8e-9, 2e-12)
    value = 0.2 * np.sin(2 * np.pi * 1.5e9 * time) + 0.05 * np.cos(2 * np.pi * 0.75e9 * time + 0.4)
    wanted, blocker = measure.tone_amplitudes(time, value, [1.5e9, 0.75e9])
    assert (wanted, blocker) == (pytest.approx(0.2, rel=1e-3), pytest.approx(0.05, rel=1e-3))
    blocker, wanted = measure.tone_amplitudes(time, value, [0.75e9, 1.5e9])
    assert (wanted, blocker) == (pytest.approx(0.2, rel=1e-3), pytest.approx(0.05, rel=1e-3))


def test_common_period():
    assert measure.common_period([1.5e9, 0.75e9]) == pytest.approx(1 / 0.75e9)
    assert measure.common_period([1e9]) == pytest.approx(1e-9)
    assert measure.common_period([1.5e9, 1e9]) == pytest.approx(2e-9)


def test_short_record_fails():
    time = np.arange(0, 2.5e-9, 5e-12)
    value = np.sin(2 * np.pi * 0.75e9 * time)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.tone_amplitudes(time, value, [1.5e9, 0.75e9])


# ----------------------------------------------------------------------------
# Blocker rejection
# ----------------------------------------------------------------------------

def test_main_post_both_orders(main_dir):
    result = run_script("main_post.py", "--wanted", "1.5e9", "--blocker", "0.75e9",
                        "--wanted-dbm", "-30", "--blocker-dbm", "-30", "--dir", str(main_dir))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["rejection_db"] == pytest.approx(20.0, abs=0.02)
    assert values["wanted_mv"] == pytest.approx(200, rel=1e-3)
    assert values["blocker_mv"] == pytest.approx(20, rel=1e-3)

    result = run_script("main_post.py", "--wanted", "0.75e9", "--blocker", "1.5e9",
                        "--wanted-dbm", "-30", "--blocker-dbm", "-30", "--dir", str(main_dir))
    assert figures(result.stdout)["rejection_db"] == pytest.approx(-20.0, abs=0.02)


@pytest.mark.parametrize("wanted_dbm, blocker_dbm, expected", [
    (-30, -15, 35.0),
    (-15, -30, 5.0),
])
def test_main_post_unequal_sources(main_dir, wanted_dbm, blocker_dbm, expected):
    # 20 dB apart at the gate; the source ratio is taken back out
    result = run_script("main_post.py", "--wanted", "1.5e9", "--blocker", "0.75e9",
                        "--wanted-dbm", str(wanted_dbm), "--blocker-dbm", str(blocker_dbm),
                        "--dir", str(main_dir))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rejection_db"] == pytest.approx(expected, abs=0.02)


def test_main_post_unequal_sources_roles_swapped(main_dir):
    result = run_script("main_post.py", "--wanted", "0.75e9", "--blocker", "1.5e9",
                        "--wanted-dbm", "-30", "--blocker-dbm", "-15", "--dir", str(main_dir))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rejection_db"] == pytest.approx(-5.0, abs=0.02)


def test_main_post_needs_source_levels(main_dir):
    result = run_script("main_post.py", "--dir", str(main_dir))
    assert result.returncode != 0
    assert "rejection_db" not in result.stdout


def test_main_post_missing_file(tmp_path):
    result = run_script("main_post.py", "--wanted-dbm", "-30", "--blocker-dbm", "-15",
                        "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "main.dat" in result.stderr and "cannot read" in result.stderr
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------
# A cubic y = k (x - c x^3) driven at amplitude a has the fundamental
# k a (1 - 3/4 c a^2) exactly, so its 1 dB point is known in closed form.

def cubic_for(p1db_dbm):
    a1 = measure.matched_amplitude(p1db_dbm)
    return (1 - 10 ** (-1 / 20)) / (0.75 * a1 ** 2)


BENCH_LEVELS = [-30, -20, -16, -14] + list(range(-12, 5)) + [6, 8, 10]


# levels of the two-band filter's p1db benches
BAND_LEVELS = [-30, -20] + list(range(-14, 4)) + [6, 10]


def write_sweep(folder, shape, levels=BENCH_LEVELS, freq=1e9):
    rng = np.random.default_rng(3)
    for k, level in enumerate(levels):
        a = measure.matched_amplitude(level)
        time = 12e-9 + np.cumsum(rng.uniform(3e-12, 7e-12, 1100))
        x = a * np.cos(2 * np.pi * freq * time + 0.3)
        with open(os.path.join(folder, f"p1db_{k}.dat"), "w") as handle:
            handle.write(" time            v(lna)          v(sig)\n")
            for t, y, v in zip(time, 0.6 + shape(x), 2 * x):
                handle.write(f" {t:.9e} {y:.9e} {v:.9e}\n")
    return len(levels)


def p1db_args(count):
    return ["--count", str(count), "--freq", "1e9"]


@pytest.mark.parametrize("p1db", [-7.3, 8.4])
@pytest.mark.parametrize("levels", [BENCH_LEVELS, list(range(-30, 11))])
def test_p1db_cubic(tmp_path, p1db, levels):
    c = cubic_for(p1db)
    count = write_sweep(tmp_path, lambda x: 2.0 * (x - c * x ** 3), levels)
    result = run_script("p1db_post.py", *p1db_args(count), "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["p1db_dbm"] == pytest.approx(p1db, abs=0.1)
    assert values["p1db_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


@pytest.mark.parametrize("freq", [0.70e9, 1.40e9])
@pytest.mark.parametrize("p1db", [-13.6, -4.2, 2.7])
def test_p1db_band_levels(tmp_path, freq, p1db):
    c = cubic_for(p1db)
    count = write_sweep(tmp_path, lambda x: 2.0 * (x - c * x ** 3), BAND_LEVELS, freq)
    result = run_script("p1db_post.py", "--count", str(count), "--freq", f"{freq:g}",
                        "--step-max", "1", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["p1db_dbm"] == pytest.approx(p1db, abs=0.1)


@pytest.mark.parametrize("p1db", [-17.0, 5.0])
def test_p1db_crossing_in_a_coarse_step(tmp_path, p1db):
    # -17 dBm lies between -20 and -14 dBm, 5 dBm between 3 and 6 dBm
    c = cubic_for(p1db)
    count = write_sweep(tmp_path, lambda x: 2.0 * (x - c * x ** 3), BAND_LEVELS, 0.70e9)
    result = run_script("p1db_post.py", "--count", str(count), "--freq", "0.7e9",
                        "--step-max", "1", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "a step wider than 1 dB" in result.stderr
    assert "p1db_dbm" not in result.stdout


def test_p1db_wrong_tone(tmp_path):
    # The record holds 0.70 GHz, so a 1.40 GHz fit finds no gain to compress.
    count = write_sweep(tmp_path, lambda x: 2.0 * x, BAND_LEVELS, 0.70e9)
    result = run_script("p1db_post.py", "--count", str(count), "--freq", "1.4e9",
                        "--step-max", "1", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "p1db_dbm" not in result.stdout


def test_p1db_no_crossing(tmp_path):
    count = write_sweep(tmp_path, lambda x: 2.0 * (x - cubic_for(14.0) * x ** 3))
    result = run_script("p1db_post.py", *p1db_args(count), "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "no level compresses by 1 dB" in result.stderr
    assert "p1db_dbm" not in result.stdout


def test_p1db_expansion_only(tmp_path):
    count = write_sweep(tmp_path, lambda x: 2.0 * (x + cubic_for(-10.0) * x ** 3))
    result = run_script("p1db_post.py", *p1db_args(count), "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "no level compresses by 1 dB" in result.stderr
    assert result.stdout == ""


def test_p1db_missing_level(tmp_path):
    count = write_sweep(tmp_path, lambda x: 2.0 * (x - cubic_for(-7.3) * x ** 3))
    os.remove(tmp_path / "p1db_20.dat")
    result = run_script("p1db_post.py", *p1db_args(count), "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "p1db_20.dat" in result.stderr
    assert result.stdout == ""


def test_p1db_source_column_missing(tmp_path):
    count = write_sweep(tmp_path, lambda x: 2.0 * x)
    path = tmp_path / "p1db_3.dat"
    rows = [line.split()[:2] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    result = run_script("p1db_post.py", *p1db_args(count), "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "p1db_3.dat" in result.stderr and "v(sig)" in result.stderr


def test_available_power_from_source():
    sys.path.insert(0, os.path.join(ROOT, "bench"))
    import p1db_post
    # 0.632 V open circuit behind 50 ohm is 0 dBm available
    assert p1db_post.available_dbm(2 * 0.316228) == pytest.approx(0.0, abs=1e-3)
    assert p1db_post.available_dbm(2 * 0.0316228) == pytest.approx(-20.0, abs=1e-3)


def test_expansion_is_no_crossing():
    levels = np.arange(8.0)
    gains = [10.0, 10.2, 10.8, 11.3, 11.0, 10.2, 9.4, 8.6]
    p1db, small = measure.compression_point(levels, gains)
    assert small == 10.0
    assert p1db == pytest.approx(6.5)


def test_source_amplitude():
    # 0 dBm into 50 ohm is 0.316 V peak across the matched load
    assert measure.matched_amplitude(0) == pytest.approx(0.31623, rel=1e-4)
    assert measure.matched_amplitude(-30) == pytest.approx(0.010, rel=1e-3)
