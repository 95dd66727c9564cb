# ----------------------------------------------------------------------------
# spice.py    ngspice runner for block runs and searches
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess

KIT_INIT = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")

# A failed operating point silently falls back to a transient one, which
# leaves a bias that no AC run should be taken from. A singular matrix or a
# failed gmin step on the way is only a warning while a later step converges.
FAILURES = ("error:", "fatal", "transient op", "timestep too small")


class SpiceError(Exception):
    pass


def run_deck(text, folder, name="deck", timeout=900):
    os.makedirs(folder, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = os.path.join(folder, ".spiceinit")
    if not os.path.exists(init):
        try:
            shutil.copy(os.path.join(pdk_root, KIT_INIT), init)
        except OSError as error:
            raise SpiceError(f"the kit's .spiceinit cannot be copied ({error})") from None

    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    # The kit's .spiceinit finds its OSDI models through both variables.
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, env=env,
                                  stdout=output, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {deck}") from None

    # The message carries the log's own line, because a caller's folder may
    # be gone by the time it is read.
    with open(log) as handle:
        text = handle.read()
    lines = text.splitlines()
    if done.returncode != 0:
        tail = " | ".join(line.strip() for line in lines[-5:] if line.strip())
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck} ({tail}), see {log}")
    for line in lines:
        lowered = line.strip().lower()
        sign = "error" if lowered.startswith("error") else next(
            (sign for sign in FAILURES if sign in lowered), None)
        if sign:
            raise SpiceError(f"ngspice reported '{sign}' on {deck} ({line.strip()}), see {log}")
    return text
