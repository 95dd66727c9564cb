# ----------------------------------------------------------------------------
# test_stress.py    Tests of the stress post script
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import stress_post  # noqa: E402
from stress_post import StressError  # noqa: E402

# ----------------------------------------------------------------------------
# Constructed run
# ----------------------------------------------------------------------------
# An on resistor-bank switch on RFIN, an off varactor-bank switch on X0, one
# varactor on X0 with its own well, a tuning resistor and an LNA device
# outside the filter whose gate is far over the limit and must be ignored.
#
# With s = sin(2 pi 1 GHz t) the answers are:
#   oxide of xm0     |rg0 - rfin| = |0.9 + 0.7 s|         1.60 V
#   RFIN junction    0 - rfin = 0.4 s - 0.1               0.30 V
#   X0 junction      0 - x0 = 0.25 s - 0.02               0.23 V
#   well of xv0      0 - well0 = 0.3 s - 0.01             0.29 V
#   off xs0          vg0 - min(x0, 0) = 0.3 s - 0.02      0.28 V

DEVICES = {
    "xm0": "   838 : n.xdut.xres.xm0.nsg13_lv_nmos xdut.n0 xdut.rg0 rfin 0 "
           "xdut.xres.xm0:sg13g2_lv_nmos_psp w=6.42e-06 l=1.3e-07",
    "xs0": "   838 : n.xdut.xvar.xs0.nsg13_lv_nmos xdut.x0 xdut.vg0 0 0 "
           "xdut.xvar.xs0:sg13g2_lv_nmos_psp w=2.3e-05 l=1.3e-07",
    "xv0": "   965 : n.xdut.xvar.xv0.xm.nsg13_lv_pmos xdut.x0 xdut.tank xdut.x0 xdut.well0 "
           "xdut.xvar.xv0.xm:sg13g2_lv_pmos_psp w=8e-06 l=1.55e-06",
}
OTHERS = [
    "  1717 : n.xdut.xcouple.xrf1.nr1 vtune 0 xdut.tank xdut.xrf1.dt "
    "xdut.xcouple.xrf1:rmod_rhigh l=5.05e-06",
    "   838 : n.xlna.xm1.nsg13_lv_nmos xlna.d lna 0 0 xlna.xm1:sg13g2_lv_nmos_psp w=4.8e-05",
]


def waves(gate_dc=1.0, grow=0.0):
    time = np.linspace(0, 8e-9, 2001)
    s = np.sin(2 * np.pi * 1e9 * time) * (1 + grow * time / time[-1])
    rfin = 0.1 - 0.4 * s
    x0 = 0.02 - 0.25 * s
    return time, {
        "rfin": rfin, "xdut.n0": rfin, "xdut.rg0": gate_dc + 0.3 * s,
        "xdut.x0": x0, "xdut.vg0": 0.05 * s, "xdut.tank": 0.5 + 0.5 * s,
        "xdut.well0": 0.01 - 0.3 * s, "vtune": np.full_like(time, 0.5),
        "lna": 3.0 + s, "xlna.d": np.full_like(time, 1.2),
    }


def write_raw(path, time, nodes):
    names = ["time"] + [f"v({node})" for node in nodes]
    kinds = ["time"] + ["voltage"] * len(nodes)
    header = ["Title: * constructed", "Date: none", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(time)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    data = np.column_stack([time] + list(nodes.values())).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(data.tobytes())


def write_netlist(path, order):
    lines = ["     1 : * constructed"] + [DEVICES[name] for name in order] + OTHERS
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run_dir(tmp_path):
    write_netlist(tmp_path / "stress_netlist.txt", ["xm0", "xs0", "xv0"])
    write_raw(tmp_path / "stress_s00.raw", *waves())
    return tmp_path


def run_post(folder, *args):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "bench", "stress_post.py"), "--dir", str(folder),
         "--settings", "s00", *args], capture_output=True, text=True, cwd=ROOT, env=env)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_peaks(run_dir):
    result = run_post(run_dir, "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["oxide_s00_v"] == pytest.approx(1.60, abs=1e-3)
    assert found["fwd_rfin_s00_v"] == pytest.approx(0.30, abs=1e-3)
    assert found["fwd_var_s00_v"] == pytest.approx(0.29, abs=1e-3)
    assert found["vgs_off_s00_v"] == pytest.approx(0.28, abs=1e-3)
    assert found["settle_s00_mv"] < 0.1
    assert found["oxide_max_v"] == pytest.approx(1.60, abs=1e-3)


def test_devices_outside_the_filter_are_left_out(run_dir):
    devices = stress_post.read_devices(run_dir / "stress_netlist.txt", "xdut")
    assert [device["name"] for device in devices] == [
        "xdut.xres.xm0", "xdut.xvar.xs0", "xdut.xvar.xv0.xm"]
    assert [device["polarity"] for device in devices] == ["n", "n", "p"]


def test_oxide_over_the_limit_fails(run_dir):
    # gate 0.1 V higher: |1.0 + 0.7 s| peaks at 1.70 V
    write_raw(run_dir / "stress_s00.raw", *waves(gate_dc=1.1))
    result = run_post(run_dir, "--vdd", "1.2")
    assert result.returncode == 1
    assert figures(result.stdout)["oxide_max_v"] == pytest.approx(1.70, abs=1e-3)
    assert "over 1.65 V" in result.stderr


# ----------------------------------------------------------------------------
# Worst of unequal values, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [["xm0", "xs0", "xv0"], ["xv0", "xs0", "xm0"]])
def test_worst_device_either_order(run_dir, order):
    write_netlist(run_dir / "stress_netlist.txt", order)
    result = run_post(run_dir, "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["oxide_s00_v"] == pytest.approx(1.60, abs=1e-3)
    assert found["fwd_var_s00_v"] == pytest.approx(0.29, abs=1e-3)
    assert "worst oxide xdut.xres.xm0" in result.stdout


@pytest.mark.parametrize("first, second", [(0.9, 1.0), (1.0, 0.9)])
def test_worst_setting_either_order(run_dir, first, second):
    write_raw(run_dir / "stress_s00.raw", *waves(gate_dc=first))
    write_raw(run_dir / "stress_s15.raw", *waves(gate_dc=second))
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "bench", "stress_post.py"), "--dir", str(run_dir),
         "--settings", "s00", "s15", "--vdd", "1.2"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["oxide_max_v"] == pytest.approx(1.60, abs=1e-3)
    assert min(found["oxide_s00_v"], found["oxide_s15_v"]) == pytest.approx(1.50, abs=1e-3)


@pytest.mark.parametrize("values", [[(1, 0.2), (2, 0.5)], [(2, 0.5), (1, 0.2)]])
def test_worst_picks_largest(values):
    assert stress_post.worst(values) == (2, 0.5)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_raw_fails(run_dir):
    os.remove(run_dir / "stress_s00.raw")
    result = run_post(run_dir, "--vdd", "1.2")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_missing_netlist_fails(run_dir):
    os.remove(run_dir / "stress_netlist.txt")
    result = run_post(run_dir, "--vdd", "1.2")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_missing_node_fails(run_dir):
    time, nodes = waves()
    del nodes["xdut.well0"]
    write_raw(run_dir / "stress_s00.raw", time, nodes)
    result = run_post(run_dir, "--vdd", "1.2")
    assert result.returncode == 1
    assert "'xdut.well0' is not in the record" in result.stderr


def test_truncated_raw_fails(run_dir):
    path = run_dir / "stress_s00.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(StressError, match="data bytes"):
        stress_post.read_raw(path)
    assert run_post(run_dir, "--vdd", "1.2").returncode == 1


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 2001", b"No. Points: many", "no variable or point count"),
    (b"Flags: real", b"Flags: complex", "expected real data"),
    (b"Binary:\n", b"Values:\n", "not a binary raw file"),
    (b"\t1\tv(rfin)", b"\tx\tv(rfin)", "unreadable variable line"),
])
def test_garbled_raw_fails(run_dir, old, new, message):
    path = run_dir / "stress_s00.raw"
    content = path.read_bytes()
    assert old in content
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(StressError, match=message):
        stress_post.read_raw(path)


def test_netlist_without_filter_fails(run_dir):
    (run_dir / "stress_netlist.txt").write_text("\n".join(OTHERS) + "\n")
    result = run_post(run_dir, "--vdd", "1.2")
    assert result.returncode == 1
    assert "no MOS under xdut" in result.stderr


def test_no_supply_fails(run_dir):
    result = run_post(run_dir)
    assert result.returncode == 1
    assert "SIGNOFF_VDD" in result.stderr


def test_unsettled_record_fails(run_dir):
    # amplitude growing by 5% over the record
    write_raw(run_dir / "stress_s00.raw", *waves(grow=0.05))
    result = run_post(run_dir, "--vdd", "1.2")
    assert result.returncode == 1
    assert "still move" in result.stderr
