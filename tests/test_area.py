import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import area  # noqa: E402

NETLIST = """.subckt leaf a b
XM1 a b b b sg13_hv_nmos w=10u l=10u ng=1
.ends leaf
.subckt rest a
XR1 a 0 0 rhigh w=1u l=98.4u
.ends rest
.subckt top a b
X1 a b leaf
X2 b a leaf
X3 a rest
.ends top
"""


def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return area.parse([path])


def test_leaf_footprints_and_counts(tmp_path):
    found = cells(tmp_path)
    assert area.device_area(found, "leaf") == pytest.approx(10 * (10 + 2 * 0.5))
    assert area.device_area(found, "rest") == pytest.approx(1 * (98.4 + 1.6))
    assert area.instances(found, "top", "leaf") == 2
    assert area.instances(found, "top", "rest") == 1


def test_estimate_scales_the_rest_by_the_drawn_packing(tmp_path):
    found = cells(tmp_path)
    total, packing, whole = area.estimate(found, {"leaf": 220.0}, top="top")
    assert whole == pytest.approx(2 * 110 + 100)
    assert packing == pytest.approx(2.0)
    assert total == pytest.approx(2 * 220 + 2.0 * 100)


def test_a_leaf_not_placed_or_a_garbled_area_fails(tmp_path):
    found = cells(tmp_path)
    with pytest.raises(ValueError):
        area.estimate(found, {"nothing": 1.0}, top="top")
    with pytest.raises(ValueError):
        area.drawn_areas(["leaf=big"])
