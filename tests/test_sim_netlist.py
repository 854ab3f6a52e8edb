"""Tests of layout/sim_netlist.py's naming of the bandgap mirror's extracted fingers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import sim_netlist  # noqa: E402

REST = " sg13_hv_pmos w=10u l=14u"


def fingers(drop=None):
    """Six mirror fingers in both orientations, with a cascode finger that shares d1."""
    lines = [
        "X7 d1 gate vin vin" + REST,
        "X8 vin gate d1 vin" + REST,
        "X9 na vcasp d1 d1 sg13_hv_pmos w=10u l=2u",
        "X10 d2 gate vin vin" + REST,
        "X11 VIN GATE D2 vin" + REST,
        "X12 d3 gate vin vin" + REST,
        "X13 vin gate d3 vin" + REST,
    ]
    return [line for line in lines if not line.startswith(f"{drop} ")]


def test_fingers_named_by_connection():
    out = sim_netlist.with_mirror_names(fingers())
    assert out[0] == "XM1_1 d1 gate vin vin" + REST
    assert out[1] == "XM1_2 vin gate d1 vin" + REST
    assert out[2].startswith("X9 ")  # the cascode keeps its name
    assert out[4] == "XM2_2 VIN GATE D2 vin" + REST
    assert [line.split()[0] for line in out[5:]] == ["XM3_1", "XM3_2"]


def test_missing_finger_stops():
    with pytest.raises(SystemExit):
        sim_netlist.with_mirror_names(fingers(drop="X12"))
