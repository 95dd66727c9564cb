# ----------------------------------------------------------------------------
# tables.py    Sizing tables of the filter from ngspice
# ----------------------------------------------------------------------------
# design/mos.py writes the switch and LNA tables (design/mos.txt), and
# design/varactor.py the varactor unit and bank tables (design/varactor.txt).

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


def main():
    for script in ("mos.py", "varactor.py"):
        done = subprocess.run([sys.executable, os.path.join(HERE, script)])
        if done.returncode != 0:
            print(f"tables.py: {script} failed", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
