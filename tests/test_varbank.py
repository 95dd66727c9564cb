# ============================================================================
# test_varbank.py    Latch-up reach check of the varactor bank layout
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import varbank  # noqa: E402

STRIP = 40.0


def row(far_edge, y=0.0):
    return (STRIP - far_edge, y, STRIP - far_edge + 6.9, y + 2.3)


def test_reach_at_the_limit_passes():
    assert varbank.far_edge_reach([row(20.00)], STRIP) == pytest.approx(20.00)


def test_reach_over_the_limit_fails():
    with pytest.raises(ValueError, match="20.010 um"):
        varbank.far_edge_reach([row(20.01)], STRIP)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_row_is_judged_in_either_order(order):
    rows = [row(12.0, 0.0), row(19.5, 3.2)][::order]
    assert varbank.far_edge_reach(rows, STRIP) == pytest.approx(19.5)
    rows = [row(12.0, 0.0), row(20.01, 3.2)][::order]
    with pytest.raises(ValueError):
        varbank.far_edge_reach(rows, STRIP)


def test_no_rows_fails():
    with pytest.raises(ValueError, match="no switch rows"):
        varbank.far_edge_reach([], STRIP)
