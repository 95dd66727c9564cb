# ----------------------------------------------------------------------------
# test_distortion.py    Varactor distortion formulas against ngspice
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))

from model.network import intercept_amplitude  # noqa: E402
from model.spice import run_deck  # noqa: E402
from measure import common_period, read_wrdata, tone_amplitudes  # noqa: E402

# ----------------------------------------------------------------------------
# Test tank
# ----------------------------------------------------------------------------
# The varactor and a fixed capacitor sit on the tank node, which a coupling
# capacitor joins to the coil node, where the coil, the loss and the drive
# are placed. As for TANK in the filter, the tank node is then a plain
# capacitor (6.0 pF) at the tone spacing, and the tank peaks near 1.5025 GHz
# at 445 ohm with a Q of 12.5.
#
# The feed resistor is far above the real tuning feed. The ring-up leaves
# the tank node offset by -k2 <v^2> / C_low, and with a 100 kHz feed corner
# that offset decays during the record. The slow detuning then leaks tone
# power into the IM3 bins beside the tones, an error of about 0.1 dB.

K1       = 1e-12     # F, varactor at its bias
C_FIXED  = 1e-12     # F
C_COUPLE = 4e-12     # F
L_COIL   = 8.44e-9   # H
R_LOSS   = 1e3       # ohm
R_FEED   = 1e9       # ohm

SETTLE_PERIODS   = 60    # of the highest measured tone, 15 tank time constants
STEPS_PER_PERIOD = 200   # of the highest measured tone, fixed maximum step

TONES         = (1.500e9, 1.505e9)
TONE_DRIVE    = 1.5e-4   # A per tone, 0.10 V per tone on the tank node
BLOCKER       = 0.75e9
BLOCKER_DRIVE = 2.8e-3   # A, 0.10 V on the tank node

# Both figures are compared to within 0.5 dB. At 0.10 V the tones are 27 dB
# or more below the lowest intercept, so the fifth-order terms move IM3 by
# about 0.01 dB, and the fourth-order terms of the harmonic are smaller still.
LIMIT_DB = 0.5


def impedances(freq):
    # 2 x 2 impedance matrix of the tank node and the coil node
    w = 2 * np.pi * freq
    couple = 1j * w * C_COUPLE
    admittance = np.array([
        [1 / R_FEED + 1j * w * (K1 + C_FIXED) + couple, -couple],
        [-couple, couple + 1 / (1j * w * L_COIL) + 1 / R_LOSS]])
    return np.linalg.inv(admittance)


def tank_impedance(freq):
    return impedances(freq)[0, 0]


def db(ratio):
    return 20 * math.log10(ratio)


# ----------------------------------------------------------------------------
# ngspice run
# ----------------------------------------------------------------------------
# Powers are written as products, because ngspice takes x^3 as |x|^3, which
# holds no third-order term at all.

DECK = """* varactor tank for the distortion tests
{sources}
RLOSS   coil 0    {r_loss}
LCOIL   coil 0    {l_coil}
CCOUPLE tank coil {c_couple}
CFIXED  tank 0    {c_fixed}
RFEED   tank 0    {r_feed}
CVAR    tank 0    Q='{k1}*V(tank) + {k2}*V(tank)*V(tank) + {k3}*V(tank)*V(tank)*V(tank)'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.6e} {stop:.6e} {start:.6e} {step:.6e}
wrdata tank.dat v(tank)
.endc
.end
"""


def tank_tones(folder, drive, k2, k3, measured, record_periods):
    # Drive (frequency, amplitude) pairs into the coil node and fit the
    # measured tones on the tank node over whole common periods.
    sources = "\n".join(f"I{n} 0 coil dc 0 sin(0 {amplitude:.6e} {freq:.6e})"
                        for n, (freq, amplitude) in enumerate(drive, 1))
    period = 1 / max(measured)
    start = SETTLE_PERIODS * period
    stop = start + record_periods * common_period(measured) + 4 * period
    run_deck(DECK.format(sources=sources, r_loss=R_LOSS, l_coil=L_COIL, c_couple=C_COUPLE,
                         c_fixed=C_FIXED, r_feed=R_FEED, k1=K1, k2=k2, k3=k3,
                         step=period / STEPS_PER_PERIOD, start=start, stop=stop),
             str(folder), "tank")
    data = read_wrdata(os.path.join(folder, "tank.dat"), ["v(tank)"])
    return tone_amplitudes(data["time"], data["v(tank)"], measured, record_periods)


def check_small_signal(amplitude, freq, drive):
    # the linear network must put the tone where the closed forms assume it
    linear = abs(impedances(freq)[0, 1]) * drive
    assert db(amplitude / linear) == pytest.approx(0, abs=0.05)


# ----------------------------------------------------------------------------
# Third-order intercept
# ----------------------------------------------------------------------------
# The closed form holds where the tank node is a plain capacitor C_low at the
# tone spacing (5 MHz against a feed corner of 27 Hz and a series resonance
# of the coupling branch at 0.87 GHz), where the tones and their IM3 lie well
# inside the 120 MHz tank bandwidth (0.07 dB apart), and where the impedance
# at 2w is flat across the sum frequencies. The square case leans on both
# feedback terms. Without the difference term its intercept would move by
# 1.9 dB, and without the sum term by 4.5 dB. In the mixed case k3 cancels
# half the k2 term, so a wrong sign would move the intercept by 5 dB.

@pytest.mark.parametrize("k2, k3", [(0.0, 3e-14), (3e-13, 0.0), (3e-13, 3e-14)],
                         ids=["cubic", "square", "mixed"])
def test_intercept(tmp_path, k2, k3):
    low, high = TONES
    measured = [low, high, 2 * low - high, 2 * high - low]
    drive = [(low, TONE_DRIVE), (high, TONE_DRIVE)]
    first, second, lower, upper = tank_tones(tmp_path, drive, k2, k3, measured, 1)
    check_small_signal(first, low, TONE_DRIVE)
    check_small_signal(second, high, TONE_DRIVE)

    # closed form
    middle = (low + high) / 2
    spacing = high - low
    c_low = (1 / tank_impedance(spacing)).imag / (2 * np.pi * spacing)
    expected = intercept_amplitude(2 * np.pi * middle, tank_impedance(middle),
                                   tank_impedance(2 * middle), c_low, k2, k3)

    # IM3 rises as the square of its own side's tone
    for intercept in (math.sqrt(first ** 2 * second / lower),
                      math.sqrt(second ** 2 * first / upper)):
        assert db(intercept / expected) == pytest.approx(0, abs=LIMIT_DB)


# ----------------------------------------------------------------------------
# Second harmonic
# ----------------------------------------------------------------------------
# harmonic_dbm injects j w k2 A^2 / 2 at the tank node, with A the blocker
# amplitude there and w the harmonic frequency.

def test_second_harmonic(tmp_path):
    k2, k3 = 3e-13, 3e-14
    harmonic = 2 * BLOCKER
    blocker, second = tank_tones(tmp_path, [(BLOCKER, BLOCKER_DRIVE)], k2, k3,
                                 [BLOCKER, harmonic], 4)
    check_small_signal(blocker, BLOCKER, BLOCKER_DRIVE)

    current = 1j * 2 * np.pi * harmonic * k2 * blocker ** 2 / 2
    expected = abs(tank_impedance(harmonic) * current)
    assert db(second / expected) == pytest.approx(0, abs=LIMIT_DB)
