# ----------------------------------------------------------------------------
# harmonic_post.py    Blocker second harmonic at the LNA gate
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

from measure import MeasureError, matched_amplitude, read_wrdata, tone_amplitudes


def tag(dbm):
    return f"m{-dbm:g}" if dbm < 0 else f"{dbm:g}"


def last_window(path, window):
    wave = read_wrdata(path, ["v(lna)"])
    time, value = wave["time"], wave["v(lna)"]
    if time[-1] - time[0] < window * (1 - 1e-9):
        raise MeasureError(f"{path}: record of {(time[-1] - time[0]) * 1e9:.3f} ns, "
                           f"needs {window * 1e9:.3f} ns")
    keep = time >= time[-1] - window * (1 + 1e-9)
    return time[keep], value[keep]


def harmonic(path, blocker, window):
    # Both tones are fitted together, so the blocker's own amplitude is
    # measured as well and none of it leaks into the harmonic.
    time, value = last_window(path, window)
    second, first = tone_amplitudes(time, value, [2 * blocker, blocker])
    if first <= 0:
        raise MeasureError(f"{path}: no blocker at {blocker / 1e9:g} GHz")
    if second <= 0:
        raise MeasureError(f"{path}: no tone at {2 * blocker / 1e9:g} GHz")

    # drift between the halves of the window
    half = len(time) // 2
    early = tone_amplitudes(time[:half + 1], value[:half + 1], [2 * blocker, blocker])[0]
    late = tone_amplitudes(time[half:], value[half:], [2 * blocker, blocker])[0]
    drift = abs(20 * math.log10(late / early)) if early > 0 and late > 0 else math.inf
    return second, first, drift


def wanted(path, freq, window):
    time, value = last_window(path, window)
    amplitude = tone_amplitudes(time, value, [freq])[0]
    if amplitude <= 0:
        raise MeasureError(f"{path}: no tone at {freq / 1e9:g} GHz")
    return amplitude


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocker", type=float, default=0.75e9)
    parser.add_argument("--blocker-dbm", type=float, nargs="+", required=True)
    parser.add_argument("--wanted-dbm", type=float, required=True)
    parser.add_argument("--window", type=float, default=16e-9)
    parser.add_argument("--settle-db", type=float, default=0.5)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()

    try:
        wanted_amp = wanted(os.path.join(args.dir, "harmonic_want.dat"),
                            2 * args.blocker, args.window)
        results = []
        for dbm in args.blocker_dbm:
            path = os.path.join(args.dir, f"harmonic_{tag(dbm)}.dat")
            results.append((dbm, *harmonic(path, args.blocker, args.window)))
    except MeasureError as error:
        print(f"harmonic_post: {error}", file=sys.stderr)
        return 1

    gain = 20 * math.log10(wanted_amp / matched_amplitude(args.wanted_dbm))
    print(f"wanted_gain_db = {gain:.3f}")
    unsettled = []
    for dbm, second, first, drift in results:
        relative = 20 * math.log10(second / wanted_amp)
        name = tag(dbm)
        print(f"h2_lna_{name}_dbv = {20 * math.log10(second):.3f}")
        print(f"h2_in_{name}_dbm = {args.wanted_dbm + relative:.3f}")
        print(f"h2_rel_{name}_db = {relative:.3f}")
        print(f"blocker_lna_{name}_dbv = {20 * math.log10(first):.3f}")
        print(f"h2_drift_{name}_db = {drift:.3f}")
        if drift > args.settle_db:
            unsettled.append(f"{dbm:g} dBm ({drift:.2f} dB)")

    if unsettled:
        print(f"harmonic_post: the harmonic moves by more than {args.settle_db:g} dB between "
              f"the halves of the record: {', '.join(unsettled)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
