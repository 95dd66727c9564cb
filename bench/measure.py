# ----------------------------------------------------------------------------
# measure.py    Waveform reader and tone measurements
# ----------------------------------------------------------------------------

import math
from fractions import Fraction

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------------
# Files come from ngspice with wr_singlescale and wr_vecnames set: one header
# line of vector names, the scale first, then one row of numbers per point.

def read_wrdata(path, columns=(), scale="time"):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    names = [name.lower() for name in rows[0][1].split()]
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is '{names[0]}', expected '{scale}'")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in {names}")
    for name in columns:
        if name.lower() not in names:
            raise MeasureError(f"{path}: no column '{name}' (has {', '.join(names)})")

    data = np.empty((len(rows) - 1, len(names)))
    for index, (number, line) in enumerate(rows[1:]):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None

    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}: NaN or infinite value in data row {row + 1}")
    if np.any(np.diff(data[:, 0]) <= 0):
        row = int(np.argmax(np.diff(data[:, 0]) <= 0))
        raise MeasureError(f"{path}: {scale} does not increase after data row {row + 1}")

    return {name: data[:, column] for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Tone amplitudes
# ----------------------------------------------------------------------------

def common_period(freqs):
    # Tones are taken as exact ratios to within one part in 1e6, so 1.5 GHz
    # and 0.75 GHz share a period of 1.333 ns.
    base = min(freqs)
    ratios = [Fraction(f / base).limit_denominator(1000) for f in freqs]
    for f, ratio in zip(freqs, ratios):
        if abs(float(ratio) * base - f) > 1e-6 * f:
            raise MeasureError(f"tones {freqs} share no short common period")
    denominator = math.lcm(*(ratio.denominator for ratio in ratios))
    return denominator / base


def tone_amplitudes(time, value, freqs, min_periods=2, points_per_period=64):
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    freqs = [float(f) for f in freqs]
    period = common_period(freqs)

    span = time[-1] - time[0]
    count = int(math.floor(span / period * (1 + 1e-9)))
    if count < min_periods:
        raise MeasureError(
            f"record of {span * 1e9:.3f} ns holds {count} whole periods of "
            f"{period * 1e9:.4f} ns, needs {min_periods}")

    # last whole periods, resampled uniformly
    window = count * period
    samples = int(math.ceil(points_per_period * max(freqs) * window))
    grid = time[-1] - window + np.arange(samples) * (window / samples)
    wave = np.interp(grid, time, value)

    columns = [np.ones(samples)]
    for f in freqs:
        phase = 2 * np.pi * f * grid
        columns += [np.cos(phase), np.sin(phase)]
    coeffs = np.linalg.lstsq(np.column_stack(columns), wave, rcond=None)[0]
    return [float(np.hypot(coeffs[1 + 2 * k], coeffs[2 + 2 * k])) for k in range(len(freqs))]


def tone_amplitude(time, value, freq, min_periods=2):
    return tone_amplitudes(time, value, [freq], min_periods)[0]


# ----------------------------------------------------------------------------
# Source and compression
# ----------------------------------------------------------------------------

def matched_amplitude(dbm, impedance=50.0):
    # Peak voltage across a matched load, half the open-circuit amplitude.
    return math.sqrt(2 * impedance * 10 ** ((dbm - 30) / 10))


def compression_point(levels, gains_db, drop_db=1.0, step_max=None):
    levels = np.asarray(levels, float)
    gains_db = np.asarray(gains_db, float)
    if len(levels) < 2 or len(levels) != len(gains_db):
        raise MeasureError("compression needs two or more levels, one gain each")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must increase")

    # Only a fall below the small-signal gain counts, so expansion is passed over.
    small = gains_db[0]
    limit = small - drop_db
    below = np.nonzero(gains_db <= limit)[0]
    if len(below) == 0:
        raise MeasureError(
            f"no level compresses by {drop_db:g} dB: small-signal gain {small:.3f} dB, "
            f"lowest gain {gains_db.min():.3f} dB, sweep ends at {levels[-1]:g} dBm")

    k = below[0]
    # A crossing between coarse levels would be a guess, so it fails. Levels
    # read from the source's tone carry a few mdB, hence the 5% allowance.
    if step_max is not None and levels[k] - levels[k - 1] > 1.05 * step_max:
        raise MeasureError(
            f"the gain falls by {drop_db:g} dB between {levels[k - 1]:.3f} and "
            f"{levels[k]:.3f} dBm, a step wider than {step_max:g} dB")
    fraction = (gains_db[k - 1] - limit) / (gains_db[k - 1] - gains_db[k])
    return float(levels[k - 1] + fraction * (levels[k] - levels[k - 1])), float(small)
