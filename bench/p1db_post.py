# ----------------------------------------------------------------------------
# p1db_post.py    Input 1 dB compression from the power sweep
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

from measure import MeasureError, compression_point, matched_amplitude, read_wrdata, tone_amplitude


def available_dbm(source_amplitude, impedance=50.0):
    # The open-circuit amplitude is twice the matched-load amplitude.
    return 10 * math.log10((source_amplitude / 2) ** 2 / (2 * impedance)) + 30


def sweep_gains(folder, count, freq):
    levels, gains = [], []
    for k in range(count):
        wave = read_wrdata(os.path.join(folder, f"p1db_{k}.dat"), ["v(lna)", "v(sig)"])
        source = tone_amplitude(wave["time"], wave["v(sig)"], freq)
        amplitude = tone_amplitude(wave["time"], wave["v(lna)"], freq)
        if source <= 0 or amplitude <= 0:
            raise MeasureError(f"p1db_{k}.dat: no tone at {freq:g} Hz")
        level = available_dbm(source)
        levels.append(level)
        gains.append(20 * math.log10(amplitude / matched_amplitude(level)))
    return levels, gains


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--freq", type=float, default=1e9)
    parser.add_argument("--step-max", type=float,
                        help="widest level step, in dB, that the 1 dB point may lie in")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()

    try:
        levels, gains = sweep_gains(args.dir, args.count, args.freq)
        p1db, small = compression_point(levels, gains, step_max=args.step_max)
    except MeasureError as error:
        print(f"p1db_post: {error}", file=sys.stderr)
        return 1

    print(f"p1db_dbm = {p1db:.3f}")
    print(f"p1db_gain_db = {small:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
