# ----------------------------------------------------------------------------
# test_spice.py    Tests of the shared ngspice runner
# ----------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.spice import SpiceError, run_deck  # noqa: E402

DIVIDER = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
op
print v(b)
.endc
.end
"""

# ----------------------------------------------------------------------------
# Stub ngspice
# ----------------------------------------------------------------------------
# The stub runs get an empty .spiceinit, so they need no kit.

@pytest.fixture
def folder(tmp_path):
    path = tmp_path / "run"
    path.mkdir()
    (path / ".spiceinit").write_text("")
    return path


def stub(tmp_path, monkeypatch, body):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


def test_transient_op_fails(tmp_path, monkeypatch, folder):
    stub(tmp_path, monkeypatch, 'echo "Note: Transient op started"\nexit 0')
    with pytest.raises(SpiceError, match="transient op"):
        run_deck(DIVIDER, folder)
    assert "Transient op started" in (folder / "deck.log").read_text()


def test_time_out_fails(tmp_path, monkeypatch, folder):
    # exec, so that the kill reaches the sleep and no child is left behind
    stub(tmp_path, monkeypatch, "exec sleep 10")
    with pytest.raises(SpiceError, match="ran past 1 s"):
        run_deck(DIVIDER, folder, timeout=1)


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="spiceinit"):
        run_deck(DIVIDER, str(tmp_path / "run"))


def test_missing_ngspice_fails(tmp_path, monkeypatch, folder):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run_deck(DIVIDER, folder)


# ----------------------------------------------------------------------------
# Real ngspice
# ----------------------------------------------------------------------------

def test_good_deck_returns_log(tmp_path):
    text = run_deck(DIVIDER, tmp_path, "divider")
    assert "v(b) = 5.000000e-01" in text
    assert (tmp_path / "divider.log").read_text() == text
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / ".spiceinit").exists()


def test_deck_error_fails(tmp_path):
    deck = DIVIDER.replace("R2 b 0 1k", "R2 b 0 1k\nXU b 0 nosuchcell")
    with pytest.raises(SpiceError, match="divider_bad"):
        run_deck(deck, tmp_path, "divider_bad")
    assert "unknown subckt" in (tmp_path / "divider_bad.log").read_text()
