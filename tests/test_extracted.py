# ============================================================================
# test_extracted.py    Tests of the own extracted netlist writer
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import extracted  # noqa: E402
from extracted import NetlistError  # noqa: E402

SWITCH = [
    "X0 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=4u w=1.5u l=0.13u pre_layout=0",
    "X1 B G A VSS sg13_lv_nmos ad=0.7p pd=6u as=0.2p ps=1u w=1.5u l=0.13u pre_layout=0",
]


def unit_fingers(node, count, start=10):
    return [f"X{start + k} {node} TANK {node} {node} sg13_lv_pmos ad=0.1p pd=1u as=0.12p "
            f"ps=1.2u w=0.5u l=1.55u pre_layout=0" for k in range(count)]


def write(tmp_path, body, wells="1 2 17.2 7.0 12.5\n"):
    magic = tmp_path / "magic.spice"
    magic.write_text("* extracted by Magic\n.subckt probe A B TANK X1 G VSS\n"
                     + "\n".join(body) + "\nCw0 TANK VSS 1.5e-14\nCw1 A TANK 2e-15\n.ends probe\n")
    well_file = tmp_path / "wells.txt"
    well_file.write_text("# branch units w l r\n" + wells)
    return str(magic), str(well_file)


def lines_of(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def value(line, key):
    return extracted.number(line.split(f" {key}=")[1].split()[0])


# ============================================================================
# Finger merge
# ============================================================================

def test_fingers_merge_with_their_sides(tmp_path):
    magic, wells = write(tmp_path, SWITCH + unit_fingers("X1", 32))
    text, _ = extracted.build(magic, wells)
    [switch] = [line for line in lines_of(text, "XM") if "nmos" in line]
    assert switch.split()[1:5] == ["A", "G", "B", "VSS"]
    assert value(switch, "w") == pytest.approx(3e-6)
    assert " ng=2 " in switch
    # X1 is flipped, so its as lands on the drain A
    assert value(switch, "ad") == pytest.approx(0.5e-12)
    assert value(switch, "as") == pytest.approx(1.2e-12)
    assert value(switch, "pd") == pytest.approx(3e-6)
    assert value(switch, "ps") == pytest.approx(10e-6)


def test_units_get_taps_and_well_branch(tmp_path):
    magic, wells = write(tmp_path, SWITCH + unit_fingers("X1", 32))
    text, capacitors = extracted.build(magic, wells)
    units = lines_of(text, "XV1_")
    assert len(units) == 2
    assert all(" w=8u " in line and " ng=16 " in line for line in units)
    assert units[0].split()[1:5] == ["X1", "TANK", "X1", "W1_0"]
    assert lines_of(text, "RW1_0")[0].split()[1:] == ["W1_0", "X1", "12.5"]

    # 17.2 x 7.0 um: 8.43 + 7.36 fF of junction, 56.8 fF and 584 ohm below
    [junction] = lines_of(text, "CJ1 ")
    assert junction.split()[1:3] == ["X1", "SUB1"]
    assert float(junction.split()[3]) == pytest.approx(15.79e-15, rel=1e-3)
    assert float(lines_of(text, "CS1 ")[0].split()[3]) == pytest.approx(56.878e-15, rel=1e-3)
    assert float(lines_of(text, "RS1 ")[0].split()[3]) == pytest.approx(583.64, rel=1e-3)
    assert extracted.wiring(capacitors, ["TANK"])["TANK"] == pytest.approx(17e-15)


def test_known_well_branch():
    # the largest well, 34.2 x 25.6 um: about 547 ohm with 67 fF below it
    lines = extracted.well_branch("X4", {"branch": 4, "w": 34.2, "l": 25.6}, "VSS")
    assert float(lines[2].split()[3]) == pytest.approx(547.1, abs=0.5)
    assert float(lines[1].split()[3]) == pytest.approx(66.7e-15, rel=2e-3)


# ============================================================================
# Failures
# ============================================================================

def test_units_without_well(tmp_path):
    magic, wells = write(tmp_path, unit_fingers("X1", 48))
    with pytest.raises(NetlistError, match="3 units match no drawn well"):
        extracted.build(magic, wells)


def test_well_without_units(tmp_path):
    magic, wells = write(tmp_path, SWITCH)
    with pytest.raises(NetlistError, match=r"no varactor group for the wells of \[2\] units"):
        extracted.build(magic, wells)


def test_garbled_line(tmp_path):
    magic, wells = write(tmp_path, SWITCH + unit_fingers("X1", 32) + ["L1 A B 1n"])
    with pytest.raises(NetlistError, match="unexpected line 'L1 A B 1n'"):
        extracted.build(magic, wells)


def test_garbled_well_row(tmp_path):
    magic, wells = write(tmp_path, SWITCH + unit_fingers("X1", 32), wells="1 2 17.2 7.0\n")
    with pytest.raises(NetlistError, match="unreadable row"):
        extracted.build(magic, wells)


def test_missing_files(tmp_path):
    magic, wells = write(tmp_path, SWITCH)
    with pytest.raises(NetlistError, match="cannot read the extracted netlist"):
        extracted.build(str(tmp_path / "none.spice"), wells)
    with pytest.raises(NetlistError, match="cannot read the well geometry"):
        extracted.build(magic, str(tmp_path / "none.txt"))


def test_magic_well_capacitance_replaced(tmp_path):
    magic, wells = write(tmp_path, SWITCH + unit_fingers("X1", 32) + ["Cw5 VSS X1 9e-15"])
    text, capacitors = extracted.build(magic, wells)
    assert "Cw5" not in text
    assert all({a, b} != {"X1", "VSS"} for _, a, b, _ in capacitors)
    assert "9.00 fF of Magic's well capacitance replaced" in text


def test_magic_well_capacitance_too_large(tmp_path):
    magic, wells = write(tmp_path, SWITCH + unit_fingers("X1", 32) + ["Cw5 X1 VSS 2e-14"])
    with pytest.raises(NetlistError, match="exceeds the drawn well's junction of 15.8 fF"):
        extracted.build(magic, wells)


def test_shorted_dummies_dropped(tmp_path):
    dummies = [f"X{50 + k} VSS VSS VSS VSS sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u "
               f"w=0.5u l=1.55u pre_layout=0" for k in range(16)]
    magic, wells = write(tmp_path, SWITCH + unit_fingers("X1", 32) + dummies)
    text, _ = extracted.build(magic, wells)
    assert " VSS VSS VSS VSS " not in text
    assert len(lines_of(text, "XV1_")) == 2
