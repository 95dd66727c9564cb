# ----------------------------------------------------------------------------
# p1db_post.py    Input 1 dB compression from the power sweep
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

from measure import MeasureError, compression_point, matched_amplitude, read_wrdata, tone_amplitude


def sweep_gains(folder, first, step, count, freq):
    levels, gains = [], []
    for k in range(count):
        level = first + k * step
        wave = read_wrdata(os.path.join(folder, f"p1db_{k}.dat"), ["v(lna)"])
        amplitude = tone_amplitude(wave["time"], wave["v(lna)"], freq)
        if amplitude <= 0:
            raise MeasureError(f"p1db_{k}.dat: no tone at {freq:g} Hz")
        levels.append(level)
        gains.append(20 * math.log10(amplitude / matched_amplitude(level)))
    return levels, gains


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", type=float, default=-30)
    parser.add_argument("--step", type=float, default=1)
    parser.add_argument("--count", type=int, default=41)
    parser.add_argument("--freq", type=float, default=1e9)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()

    try:
        levels, gains = sweep_gains(args.dir, args.first, args.step, args.count, args.freq)
        p1db, small = compression_point(levels, gains)
    except MeasureError as error:
        print(f"p1db_post: {error}", file=sys.stderr)
        return 1

    print(f"p1db_dbm = {p1db:.3f}")
    print(f"p1db_gain_db = {small:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
