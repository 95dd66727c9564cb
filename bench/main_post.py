# ----------------------------------------------------------------------------
# main_post.py    Blocker rejection at the LNA gate
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

from measure import MeasureError, read_wrdata, tone_amplitudes


def rejection(path, wanted, blocker, wanted_dbm, blocker_dbm):
    # Selectivity: the wanted-to-blocker ratio at the LNA gate less the same
    # ratio at the source, so the two source levels cancel.
    wave = read_wrdata(path, ["v(lna)"])
    wanted_amp, blocker_amp = tone_amplitudes(wave["time"], wave["v(lna)"], [wanted, blocker])
    if wanted_amp <= 0 or blocker_amp <= 0:
        raise MeasureError(f"{path}: a tone is missing")
    at_gate = 20 * math.log10(wanted_amp / blocker_amp)
    return at_gate - (wanted_dbm - blocker_dbm), wanted_amp, blocker_amp


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wanted", type=float, default=1.5e9)
    parser.add_argument("--blocker", type=float, default=0.75e9)
    parser.add_argument("--wanted-dbm", type=float, required=True)
    parser.add_argument("--blocker-dbm", type=float, required=True)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()

    try:
        ratio, wanted_amp, blocker_amp = rejection(
            os.path.join(args.dir, "main.dat"), args.wanted, args.blocker,
            args.wanted_dbm, args.blocker_dbm)
    except MeasureError as error:
        print(f"main_post: {error}", file=sys.stderr)
        return 1

    print(f"rejection_db = {ratio:.3f}")
    print(f"wanted_mv = {wanted_amp * 1e3:.4f}")
    print(f"blocker_mv = {blocker_amp * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
