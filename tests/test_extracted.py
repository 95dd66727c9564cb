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
XK_SWITCH = [
    "X2 X1 G1 VSS VSS sg13_lv_nmos ad=0.4p pd=3u as=0.4p ps=3u w=2u l=0.13u pre_layout=0",
    "X3 VSS G1 X1 VSS sg13_lv_nmos ad=0.4p pd=3u as=0.4p ps=3u w=2u l=0.13u pre_layout=0",
]

# A 17.2 x 7.0 um well of two units, its switch to the right, and one
# substrate tap strip between them
RECORDS = """# kind branch fields
unit   -  fingers=16 finger_w=0.5 l=1.55 r_unit=12.5 r_well=12.0 r_gate=0.5
well   1  units=2  0 0 17.2 7.0
switch 1  fingers=2 finger_w=2.0  20.2 0 23.2 2.0
tap    -  18.2 0 18.7 7.0
"""


def unit_fingers(node, count, start=10, width="0.5u"):
    return [f"X{start + k} {node} TANK {node} {node} sg13_lv_pmos ad=0.1p pd=1u as=0.12p "
            f"ps=1.2u w={width} l=1.55u pre_layout=0" for k in range(count)]


def write(tmp_path, body, records=RECORDS):
    magic = tmp_path / "magic.spice"
    magic.write_text("* extracted by Magic\n.subckt probe A B TANK X1 G G1 VSS\n"
                     + "\n".join(body) + "\nCw0 TANK VSS 1.5e-14\nCw1 A TANK 2e-15\n.ends probe\n")
    record_file = tmp_path / "records.txt"
    record_file.write_text(records)
    return str(magic), str(record_file)


def lines_of(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def value(line, key):
    return extracted.number(line.split(f" {key}=")[1].split()[0])


def element(text, name):
    [line] = lines_of(text, name + " ")
    return line.split()[1:3], float(line.split()[3])


BANK = XK_SWITCH + unit_fingers("X1", 32)


# ============================================================================
# Finger merge
# ============================================================================

def test_fingers_merge_with_their_sides(tmp_path):
    magic, records = write(tmp_path, SWITCH + BANK)
    text, _ = extracted.build(magic, records)
    [switch] = [line for line in lines_of(text, "XM") if "nmos" in line and " A " in line]
    assert switch.split()[1:5] == ["A", "G", "B", "VSS"]
    assert value(switch, "w") == pytest.approx(3e-6)
    assert " ng=2 " in switch
    # X1 is flipped, so its as lands on the drain A
    assert value(switch, "ad") == pytest.approx(0.5e-12)
    assert value(switch, "as") == pytest.approx(1.2e-12)
    assert value(switch, "pd") == pytest.approx(3e-6)
    assert value(switch, "ps") == pytest.approx(10e-6)


def test_units_get_taps_and_well_branch(tmp_path):
    magic, records = write(tmp_path, SWITCH + BANK)
    text, capacitors = extracted.build(magic, records)
    units = lines_of(text, "XV1_")
    assert len(units) == 2
    assert all(" w=8u " in line and " ng=16 " in line for line in units)
    assert units[0].split()[1:5] == ["X1", "TANK", "X1", "W1_0"]
    assert lines_of(text, "RW1_0")[0].split()[1:] == ["W1_0", "X1", "12.5"]

    # 17.2 x 7.0 um: 8.43 + 7.36 fF of junction
    assert element(text, "CJ1") == (["X1", "SUB1"], pytest.approx(15.79e-15, rel=1e-3))
    assert element(text, "RS1L")[0] == ["SUB1", "VSS"]
    assert element(text, "RS1D")[0] == ["SUB1", "VSS"]
    assert extracted.wiring(capacitors, ["TANK"])["TANK"] == pytest.approx(17e-15)


def test_finger_count_from_records(tmp_path):
    records = RECORDS.replace("fingers=16 finger_w=0.5", "fingers=8 finger_w=1.0")
    magic, records = write(tmp_path, XK_SWITCH + unit_fingers("X1", 16, width="1u"), records)
    text, _ = extracted.build(magic, records)
    units = lines_of(text, "XV1_")
    assert len(units) == 2
    assert all(" w=8u " in line and " ng=8 " in line for line in units)


def test_switch_bulk_on_its_own_path(tmp_path):
    magic, records = write(tmp_path, SWITCH + BANK)
    text, _ = extracted.build(magic, records)
    [switch] = [line for line in lines_of(text, "XM") if " G1 " in line]
    assert switch.split()[1:5] == ["X1", "G1", "VSS", "SB1"]
    assert element(text, "RB1L")[0] == ["SB1", "VSS"]
    [other] = [line for line in lines_of(text, "XM") if " A " in line]
    assert other.split()[4] == "VSS"


# ============================================================================
# Substrate paths
# ============================================================================
# A 10 x 4 um footprint: the epitaxial sheet is 53.33 kohm/sq, so a strip
# 1 um off its right side gives 53.33k (1 + 10/3) / 4 = 57.78 kohm, and
# strips on both sides 53.33k (1 + 10/6) / 4 / 2 = 17.78 kohm. Down, the
# epitaxial layer under 40 um2 is 18.75 kohm and the substrate
# 0.5 / (2 x 3.568 um) = 70.06 kohm.

FOOTPRINT = (0.0, 0.0, 10.0, 4.0)


def test_path_one_side():
    path = extracted.substrate_path(FOOTPRINT, [(11.0, 0.0, 11.5, 4.0)])
    assert path["r_side"] == pytest.approx(57.78e3, rel=1e-3)
    assert path["r_down"] == pytest.approx(88.81e3, rel=1e-3)
    assert path["r"] == pytest.approx(35.01e3, rel=1e-3)
    assert path["r_side"] * path["c_side"] == pytest.approx(0.2 * 11.9 * 8.854e-12)


def test_path_two_sides_and_nearest_strip():
    taps = [(11.0, 0.0, 11.5, 4.0), (-1.5, 0.0, -1.0, 4.0), (-5.0, 0.0, -4.5, 4.0)]
    path = extracted.substrate_path(FOOTPRINT, taps)
    assert path["r_side"] == pytest.approx(17.78e3, rel=1e-3)
    # in the other order too
    assert extracted.substrate_path(FOOTPRINT, taps[::-1])["r_side"] == pytest.approx(17.78e3,
                                                                                      rel=1e-3)


def test_path_facing_length():
    # a strip under the footprint that faces only 5 of its 10 um
    path = extracted.substrate_path(FOOTPRINT, [(5.0, -1.5, 20.0, -1.0)])
    assert path["r_side"] == pytest.approx(53.33e3 * (1 + 4 / 3) / 5, rel=1e-3)


def test_path_without_tap():
    with pytest.raises(NetlistError, match="no substrate tap faces"):
        extracted.substrate_path(FOOTPRINT, [(20.0, 20.0, 21.0, 21.0)])
    with pytest.raises(NetlistError, match="lies inside a junction footprint"):
        extracted.substrate_path(FOOTPRINT, [(2.0, 1.0, 3.0, 2.0)])


def test_path_scaled_and_worst(tmp_path):
    magic, records = write(tmp_path, SWITCH + BANK)
    text, _ = extracted.build(magic, records)
    double, _ = extracted.build(magic, records, substrate=2.0)
    assert element(double, "RS1L")[1] == pytest.approx(2 * element(text, "RS1L")[1], rel=1e-5)
    assert element(double, "CS1D")[1] == pytest.approx(element(text, "CS1D")[1] / 2, rel=1e-5)

    # 15.79 fF of well: 1 / (2 pi 2 GHz 15.79 fF) = 5.04 kohm
    worst, _ = extracted.build(magic, records, substrate="worst")
    assert element(worst, "RS1")[1] == pytest.approx(5.04e3, rel=2e-3)
    assert not lines_of(worst, "RS1L")
    # drain of 0.8 um2, 6 um and 4 um of gate edge: 0.78 + 0.15 + 0.12 fF
    assert element(worst, "RB1")[1] == pytest.approx(1 / (2 * 3.14159265 * 2e9 * 1.053e-15),
                                                     rel=2e-3)


def test_well_sheet_and_temperature():
    unit = {"r_well": 12.0, "r_gate": 0.5}
    line = extracted.unit_resistor("RW", "W", "X", unit, well_sheet=2.0, well_tc=0.003)
    assert line.split()[:4] == ["RW", "W", "X", "24.5"]
    assert value(line, "tc1") == pytest.approx(0.003 * 24 / 24.5, rel=1e-5)
    assert "tc1" not in extracted.unit_resistor("RW", "W", "X", unit)


# ============================================================================
# Failures
# ============================================================================

def test_units_without_well(tmp_path):
    magic, records = write(tmp_path, XK_SWITCH + unit_fingers("X1", 48))
    with pytest.raises(NetlistError, match="3 units match no drawn well"):
        extracted.build(magic, records)


def test_well_without_units(tmp_path):
    magic, records = write(tmp_path, SWITCH)
    with pytest.raises(NetlistError, match=r"no varactor group for the wells of branches \[1\]"):
        extracted.build(magic, records)


def test_xk_without_switch(tmp_path):
    magic, records = write(tmp_path, unit_fingers("X1", 32))
    with pytest.raises(NetlistError, match=r"no switch on the Xk nodes of branches \[1\]"):
        extracted.build(magic, records)


def test_garbled_line(tmp_path):
    magic, records = write(tmp_path, BANK + ["L1 A B 1n"])
    with pytest.raises(NetlistError, match="unexpected line 'L1 A B 1n'"):
        extracted.build(magic, records)


@pytest.mark.parametrize("records, message", [
    (RECORDS.replace("0 0 17.2 7.0", "0 0 17.2"), "unreadable row"),
    (RECORDS.replace("units=2", "units=two"), "unreadable row"),
    (RECORDS.replace("r_gate=0.5", "r_gate=0.5 extra=1"), "unreadable row"),
    (RECORDS.replace("tap ", "plug "), "unreadable row"),
    (RECORDS.replace("20.2 0 23.2", "24.2 0 23.2"), "unreadable row"),
    (RECORDS.replace("switch 1", "switch 2"), r"switches of \[2\]"),
    (RECORDS.replace("unit   -", "# unit -"), "unit row or the wells are missing"),
    ("\n".join(RECORDS.splitlines()[:-1]), "no substrate tap strip"),
])
def test_garbled_records(tmp_path, records, message):
    magic, records = write(tmp_path, BANK, records)
    with pytest.raises(NetlistError, match=message):
        extracted.build(magic, records)


def test_missing_files(tmp_path):
    magic, records = write(tmp_path, SWITCH)
    with pytest.raises(NetlistError, match="cannot read the extracted netlist"):
        extracted.build(str(tmp_path / "none.spice"), records)
    with pytest.raises(NetlistError, match="cannot read the drawn records"):
        extracted.build(magic, str(tmp_path / "none.txt"))


def test_magic_xk_wiring_kept(tmp_path):
    magic, records = write(tmp_path, BANK + ["Cw5 VSS X1 9e-15"])
    text, _ = extracted.build(magic, records)
    assert "Cw5 VSS X1 9e-15" in text
    assert element(text, "CJ1")[0] == ["X1", "SUB1"]


def test_shorted_dummies_dropped(tmp_path):
    dummies = [f"X{50 + k} VSS VSS VSS VSS sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u "
               f"w=0.5u l=1.55u pre_layout=0" for k in range(16)]
    magic, records = write(tmp_path, BANK + dummies)
    text, _ = extracted.build(magic, records)
    assert " VSS VSS VSS VSS " not in text
    assert len(lines_of(text, "XV1_")) == 2


# ============================================================================
# Schematic tap values
# ============================================================================

def schematic(tmp_path, unit="12.5", bulk="17780.0"):
    path = tmp_path / "bank.sp"
    path.write_text(f".subckt pirf_varunit G X\nXT   WELL  X     ntap1  R={unit}\n.ends\n"
                    f"XS1  X1 G1 VSS SB1 sg13_lv_nmos w=2u l=0.13u\n"
                    f"XB1     SB1   VSS   ptap1  R={bulk}\n")
    return str(path)


def test_schematic_taps_match(tmp_path):
    magic, records = write(tmp_path, BANK)
    text, _ = extracted.build(magic, records)
    r_side = 1 / (1 / element(text, "RB1L")[1] + 1 / element(text, "RB1D")[1])
    extracted.build(magic, records, schematic=schematic(tmp_path, bulk=f"{r_side:.1f}"))


@pytest.mark.parametrize("unit, bulk, message", [
    ("13.0", None, "unit tap R=13 but the drawing gives 12.5"),
    ("12.5", "1000", "XB1 R=1000 but the drawing gives"),
])
def test_schematic_taps_differ(tmp_path, unit, bulk, message):
    magic, records = write(tmp_path, BANK)
    text, _ = extracted.build(magic, records)
    r_side = 1 / (1 / element(text, "RB1L")[1] + 1 / element(text, "RB1D")[1])
    with pytest.raises(NetlistError, match=message):
        extracted.build(magic, records,
                        schematic=schematic(tmp_path, unit, bulk or f"{r_side:.1f}"))


def test_schematic_taps_missing(tmp_path):
    magic, records = write(tmp_path, BANK)
    path = tmp_path / "bank.sp"
    path.write_text("XT   WELL  X     ntap1  R=12.5\n")
    with pytest.raises(NetlistError, match=r"switch substrate taps of branches \[\]"):
        extracted.build(magic, records, schematic=str(path))
    path.write_text("")
    with pytest.raises(NetlistError, match="expected one unit tap"):
        extracted.build(magic, records, schematic=str(path))
    with pytest.raises(NetlistError, match="cannot read the schematic"):
        extracted.build(magic, records, schematic=str(tmp_path / "none.sp"))
