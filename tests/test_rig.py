# ----------------------------------------------------------------------------
# test_rig.py    Setting selection of the two-band rig
# ----------------------------------------------------------------------------

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.spice import run_deck  # noqa: E402

PINS = ["vtune"] + [f"r{k}" for k in range(5)] + [f"v{k}" for k in range(5)]
PLACES = {"a": ("a00", "a11", "a21"), "b": ("b00", "b20", "b39")}


def selection_lines():
    # the rig's own .param lines for the pin values, continuations joined
    text = open(os.path.join(ROOT, "bench", "rig2.sp")).read().replace("\n+", " ")
    lines = [line for line in text.splitlines() if re.match(r"\.param (now|to)_", line)]
    assert len(lines) == 2 * len(PINS)
    return lines


def table_value(setting, pin):
    # every table value differs from every other, so a wrong pick shows
    index = int(setting[1:])
    offset = 0.001 * index + (0.5 if setting[0] == "b" else 0.0)
    return offset + (0.1 if pin == "vtune" else 2 + PINS.index(pin))


def deck(band, pos, following, vdd):
    tables = [f".param {setting}_{pin}={table_value(setting, pin):.4f}"
              for places in PLACES.values() for setting in places for pin in PINS]
    shown = " ".join(f"{kind}_{pin}" for kind in ("now", "to") for pin in PINS)
    return "\n".join([
        "* selection of the two-band rig",
        f".param vdd={vdd} band={band} pos={pos} next={following}",
        *tables,
        *selection_lines(),
        *[f".csparam {kind}_{pin}_c={{{kind}_{pin}}}" for kind in ("now", "to") for pin in PINS],
        "R1 a 0 1",
        "V1 a 0 0",
        ".control",
        "set num_threads=1",
        "op",
        *[f"echo \"{name} = $&const.{name}_c\"" for name in shown.split()],
        ".endc",
        ".end",
        ""])


def expected(band, place, pin, vdd):
    name = "ab"[band]
    first, middle, last = PLACES[name]
    if place < 3:
        return table_value((first, middle, last)[place], pin)
    lowest = place == 3
    if pin == "vtune":
        return min(1.2, vdd) if lowest else 0.0
    if pin[0] == "v":
        return 1.0 if lowest else 0.0
    return table_value(first if lowest else last, pin)


@pytest.fixture
def folder(tmp_path):
    (tmp_path / ".spiceinit").write_text("")
    return tmp_path


@pytest.mark.parametrize("band, pos, following, vdd",
                         [(0, 0, 2, 1.2), (0, 1, 1, 1.2), (1, 2, 0, 1.32), (1, 1, 2, 1.08),
                          (0, 3, 4, 1.08), (1, 3, 4, 1.32), (1, 4, 3, 1.2), (0, 4, 0, 1.2)])
def test_rig_picks_the_band_table(folder, band, pos, following, vdd):
    text = run_deck(deck(band, pos, following, vdd), folder, "select")
    values = {name.strip(): float(value) for name, value in
              re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    for pin in PINS:
        assert values[f"now_{pin}"] == pytest.approx(expected(band, pos, pin, vdd), abs=1e-6), pin
        assert values[f"to_{pin}"] == pytest.approx(expected(band, following, pin, vdd), abs=1e-6), pin
