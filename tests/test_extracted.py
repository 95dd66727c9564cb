# ============================================================================
# test_extracted.py    Tests of the own extracted netlist writer
# ============================================================================

import os
import sys

import numpy as np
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
    assert element(text, "RSUB1L")[0] == ["SUB1E", "VSS"]
    assert element(text, "RSUB1D")[0] == ["SUB1", "VSS"]
    assert element(text, "RSUB1U")[0] == ["SUB1", "SUB1E"]
    assert element(text, "RSUB1_SB1")[0] == ["SUB1E", "SB1E"]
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
    assert element(text, "RSB1L")[0] == ["SB1E", "VSS"]
    [other] = [line for line in lines_of(text, "XM") if " A " in line]
    assert other.split()[4] == "VSS"


# ============================================================================
# Substrate paths
# ============================================================================
# A 10 x 4 um footprint in a channel of its own width, no margin: the
# epitaxial sheet is 53.33 kohm/sq, so a strip 1 um off its right end gives
# 53.33k (1 + 10/3) / 4 = 57.78 kohm, and strips at both ends
# 53.33k (1 + 10/6) / 4 / 2 = 17.78 kohm. Down, the epitaxial layer under
# 40 um2 is 18.75 kohm and the substrate 0.5 / (2 x 3.568 um) = 70.06 kohm.

FOOTPRINT = (0.0, 0.0, 10.0, 4.0)
RIGHT = (11.0, 0.0, 11.5, 4.0)
LEFT = (-1.5, 0.0, -1.0, 4.0)


def test_sheet_one_end():
    [r], _ = extracted.sheet_matrix([FOOTPRINT], [RIGHT], grid=0.25, margin=0.0)
    assert r == pytest.approx(57.78e3, rel=0.02)


def test_sheet_both_ends_in_either_order():
    [r], _ = extracted.sheet_matrix([FOOTPRINT], [RIGHT, LEFT], grid=0.25, margin=0.0)
    assert r == pytest.approx(17.78e3, rel=0.02)
    [other], _ = extracted.sheet_matrix([FOOTPRINT], [LEFT, RIGHT], grid=0.25, margin=0.0)
    assert other == pytest.approx(r, rel=1e-9)


def test_sheet_spreads_beyond_the_footprint():
    # with room round it the current spreads, so the path is shorter
    [r], _ = extracted.sheet_matrix([FOOTPRINT], [RIGHT], grid=0.25, margin=5.0)
    assert r < 0.8 * 57.78e3


def test_down_path():
    assert extracted.down_path(FOOTPRINT) == pytest.approx(88.81e3, rel=1e-3)


def test_network_of_two_footprints():
    # Two 2 x 4 um footprints in a 4 um channel, one strip beyond the
    # second. Evenly injected: far 13.33k (2/3 + 2 + 2 + 1) = 75.56k, near
    # 13.33k (2/3 + 1) = 22.22k. As equipotential nodes: far 13.33k (2 + 1)
    # = 40k, near and the coupling 13.33k.
    near = (2.0, 0.0, 4.0, 4.0)
    far = (-2.0, 0.0, 0.0, 4.0)
    strip = (5.0, 0.0, 5.5, 4.0)
    even, electrode = extracted.sheet_matrix([far, near], [strip], grid=0.05, margin=0.0)
    assert even == pytest.approx([75.56e3, 22.22e3], rel=0.02)
    assert electrode[0, 0] == pytest.approx(40.0e3, rel=0.04)
    assert electrode[1, 1] == pytest.approx(13.33e3, rel=0.04)
    assert electrode[0, 1] == pytest.approx(electrode[1, 0])
    assert electrode[0, 1] == pytest.approx(13.33e3, rel=0.04)

    under, lateral, down, own = extracted.substrate_network([far, near], [strip], grid=0.05,
                                                            margin=0.0)
    assert under == pytest.approx(even - np.diag(electrode))
    lines = extracted.network_lines(["A", "B"], under, lateral, down, "VSS", 1.0)
    names = [line.split()[0] for line in lines]
    # the far node reaches VSS only through the near one
    assert "RAL" not in names and "RBL" in names
    [coupling] = [line for line in lines if line.startswith("RA_B ")]
    assert coupling.split()[1:3] == ["AE", "BE"]
    assert float(coupling.split()[3]) == pytest.approx(26.67e3, rel=0.05)
    assert own[1] == pytest.approx(1 / (1 / (under[1] + 1 / lateral[1, 1]) + down[1]))


def test_sheet_without_tap():
    with pytest.raises(NetlistError, match="no substrate tap strip"):
        extracted.sheet_matrix([FOOTPRINT], [])
    with pytest.raises(NetlistError, match="lies inside the junction footprint"):
        extracted.sheet_matrix([FOOTPRINT], [(2.0, 1.0, 3.0, 2.0)])


def test_path_scaled_and_worst(tmp_path):
    magic, records = write(tmp_path, SWITCH + BANK)
    text, _ = extracted.build(magic, records)
    double, _ = extracted.build(magic, records, substrate=2.0)
    for name in ("RSUB1L", "RSUB1D", "RSUB1U", "RSB1L", "RSUB1_SB1"):
        assert element(double, name)[1] == pytest.approx(2 * element(text, name)[1], rel=1e-5)
    assert element(double, "CSUB1D")[1] == pytest.approx(element(text, "CSUB1D")[1] / 2,
                                                         rel=1e-5)

    # 15.79 fF of well: 1 / (2 pi 2 GHz 15.79 fF) = 5.04 kohm
    worst, _ = extracted.build(magic, records, substrate="worst")
    assert element(worst, "RSUB1")[1] == pytest.approx(5.04e3, rel=2e-3)
    assert not lines_of(worst, "RSUB1L")
    # drain of 0.8 um2, 6 um and 4 um of gate edge: 0.78 + 0.15 + 0.12 fF
    assert element(worst, "RSB1")[1] == pytest.approx(1 / (2 * 3.14159265 * 2e9 * 1.053e-15),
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


def own_switch_path(records):
    drawn = extracted.read_records(records)
    boxes = [drawn.wells[1]["box"], drawn.switches[1]["box"]]
    return extracted.substrate_network(boxes, drawn.taps)[3][1]


def test_schematic_taps_match(tmp_path):
    magic, records = write(tmp_path, BANK)
    r_side = own_switch_path(records)
    extracted.build(magic, records, schematic=schematic(tmp_path, bulk=f"{r_side:.1f}"))


@pytest.mark.parametrize("unit, bulk, message", [
    ("13.0", None, "unit tap R=13 but the drawing gives 12.5"),
    ("12.5", "1000", "XB1 R=1000 but the drawing gives"),
])
def test_schematic_taps_differ(tmp_path, unit, bulk, message):
    magic, records = write(tmp_path, BANK)
    r_side = own_switch_path(records)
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


# ============================================================================
# Wiring over bare substrate
# ============================================================================
# A 10 x 10 um Metal3 plate: 100 um2 at 11.994 aF/um2 and 40 um of edge at
# 31.352 aF/um over bare substrate give 2453.48 aF, as Magic gives it. Over
# a Metal1 shield 50 um wider on every side none is left, and over one
# under its left half 50 um2 and 20 um of edge (the right edge and the
# open halves of the top and bottom edges), 1226.74 aF.

import gdstk  # noqa: E402

import wiring  # noqa: E402

BARE_PLATE = 2453.48e-18


def plate_gds(tmp_path, shield=None, tap=None, label="A", beside=None):
    cell = gdstk.Cell("probe")
    cell.add(gdstk.rectangle((0, 0), (10, 10), layer=30, datatype=0))
    cell.add(gdstk.Label(label, (5, 5), layer=30, texttype=25))
    if shield:
        cell.add(gdstk.rectangle(shield[:2], shield[2:], layer=8, datatype=0))
    if beside:
        cell.add(gdstk.rectangle((11, 0), (21, 10), layer=beside, datatype=0))
    if tap:
        cell.add(gdstk.rectangle(tap[:2], tap[2:], layer=1, datatype=0))
        cell.add(gdstk.rectangle((tap[0] - 0.03, tap[1] - 0.03), (tap[2] + 0.03, tap[3] + 0.03),
                                 layer=14, datatype=0))
    library = gdstk.Library("probe", unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / "probe.gds"
    library.write_gds(str(path))
    return str(path)


def test_plate_over_bare_substrate(tmp_path):
    parts, _ = wiring.bare_wiring(plate_gds(tmp_path), "probe", ["A"])
    assert parts["A"].capacitance == pytest.approx(BARE_PLATE, rel=1e-3)
    assert parts["A"].area == pytest.approx(100.0, rel=1e-6)
    assert parts["A"].fringe == pytest.approx(40.0, rel=1e-6)


def test_plate_over_shield(tmp_path):
    gds = plate_gds(tmp_path, shield=(-50.0, -50.0, 60.0, 60.0))
    parts, _ = wiring.bare_wiring(gds, "probe", ["A"])
    assert parts["A"].capacitance == 0.0
    assert parts["A"].area == 0.0
    assert parts["A"].pieces == []


def test_plate_half_over_shield(tmp_path):
    gds = plate_gds(tmp_path, shield=(-50.0, -50.0, 5.0, 60.0))
    parts, _ = wiring.bare_wiring(gds, "probe", ["A"])
    assert parts["A"].capacitance == pytest.approx(BARE_PLATE / 2, rel=1e-3)
    assert parts["A"].fringe == pytest.approx(20.0, rel=1e-3)
    assert parts["A"].area == pytest.approx(50.0, rel=1e-6)
    # the open half lets its current in on its own side
    assert max(box[2] for box in parts["A"].pieces) > 10.0
    assert min(box[0] for box in parts["A"].pieces) >= 5.0


# A plate of another net 1 um off the right edge ends that edge's fringe
# beyond 1 um on Metal3: (2/pi) atan(1 / 4.169) of it is left, and Magic
# gave 2186.95 aF. On Metal1 it screens the share from 1 to 11 um, which
# leaves 2259.25 aF, against Magic's 2282.84 aF with its cut at 8 um.
@pytest.mark.parametrize("layer, farads", [(30, 2186.95e-18), (8, 2259.25e-18)])
def test_plate_beside_neighbour(tmp_path, layer, farads):
    parts, _ = wiring.bare_wiring(plate_gds(tmp_path, beside=layer), "probe", ["A"])
    assert parts["A"].capacitance == pytest.approx(farads, rel=1e-3)


def test_wiring_taps_and_missing_label(tmp_path):
    gds = plate_gds(tmp_path, tap=(20.0, 0.0, 21.0, 10.0))
    _, taps = wiring.bare_wiring(gds, "probe", ["A"])
    assert taps == [pytest.approx((20.0, 0.0, 21.0, 10.0))]
    with pytest.raises(wiring.WiringError, match="no label B"):
        wiring.bare_wiring(gds, "probe", ["B"])
    with pytest.raises(wiring.WiringError, match="no cell"):
        wiring.bare_wiring(gds, "other", ["A"])
    with pytest.raises(wiring.WiringError, match=r"no metal3 at \(30.0, 30.0\)"):
        wiring.bare_wiring(gds, "probe", ["A"], {"C": ("metal3", (30.0, 30.0))})


def test_wiring_nets_must_differ(tmp_path):
    gds = plate_gds(tmp_path)
    with pytest.raises(wiring.WiringError, match="A and B are one net"):
        wiring.bare_wiring(gds, "probe", ["A"], {"B": ("metal3", (2.0, 2.0))})


# A wiring footprint of one piece is solved as the junction's box
def test_wiring_footprint_as_box():
    piece = extracted.Footprint([FOOTPRINT], [40.0])
    [r], _ = extracted.sheet_matrix([piece], [RIGHT], grid=0.25, margin=0.0)
    assert r == pytest.approx(57.78e3, rel=0.02)
    assert extracted.down_conductance(piece) == pytest.approx(1 / 88.81e3, rel=1e-3)


def bare_part(farads):
    return wiring.Bare(farads, 40.0, 0.0, [FOOTPRINT], [40.0])


WIRED_CAPS = [("Cw0", "RFIN", "VSS", 30e-15), ("Cw1", "VSS", "RFIN", 10e-15),
              ("Cw2", "RFIN", "X", 5e-15)]


def test_wiring_split_off_vss():
    drawn = ({"RFIN": bare_part(10e-15)}, [RIGHT])
    kept, lines = extracted.wiring_paths(drawn, {"RFIN": "RFIN"}, WIRED_CAPS, "VSS", 1.0)
    values = {name: value for name, _, _, value in kept}
    # 10 of the 40 fF to VSS lie over bare substrate
    assert values == pytest.approx({"Cw0": 22.5e-15, "Cw1": 7.5e-15, "Cw2": 5e-15})
    assert "CW_RFIN RFIN SW_RFIN 1e-14" in lines
    names = [line.split()[0] for line in lines]
    assert {"RSW_RFINU", "RSW_RFIND", "RSW_RFINL"} <= set(names)

    # 1 / (2 pi 2 GHz 10 fF) = 7.958 kohm
    _, worst = extracted.wiring_paths(drawn, {"RFIN": "RFIN"}, WIRED_CAPS, "VSS", "worst")
    [path] = [line for line in worst if line.startswith("RSW_RFIN ")]
    assert path.split()[1:3] == ["SW_RFIN", "VSS"]
    assert float(path.split()[3]) == pytest.approx(7.958e3, rel=1e-3)


def test_wiring_more_than_magic():
    drawn = ({"RFIN": bare_part(41e-15)}, [RIGHT])
    with pytest.raises(NetlistError, match="41.00 fF of wiring over bare substrate, but Magic "
                                           "gives 40.00 fF"):
        extracted.wiring_paths(drawn, {"RFIN": "RFIN"}, WIRED_CAPS, "VSS", 1.0)
    with pytest.raises(NetlistError, match="RFIN is in no net"):
        extracted.wiring_paths(drawn, {}, WIRED_CAPS, "VSS", 1.0)


def test_wiring_left_out(tmp_path):
    magic, records = write(tmp_path, SWITCH + BANK)
    text, _ = extracted.build(magic, records)
    assert "Cw0 TANK VSS 1.5e-14" in text
    assert not lines_of(text, "CW_")
