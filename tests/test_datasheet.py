import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_values_read():
    rows = datasheet.read_values(CASES / "datasheet_values.csv")
    assert rows["ground_current"] == [("tt", 78.5, "uA")]
    assert [value for _, value, _ in rows["vout_total"]] == [1.17, 1.23]
    assert len(rows["phase_margin"]) == 4


def test_characteristic_either_order():
    rows = datasheet.read_values(CASES / "datasheet_values.csv")
    spec = {"name": "phase_margin", "min": 45}
    forward = datasheet.characteristic(rows, spec)
    rows["phase_margin"].reverse()
    assert datasheet.characteristic(rows, spec) == forward == ("60", "75", "90", "deg")


def test_single_corner_rows():
    rows = datasheet.read_values(CASES / "datasheet_values.csv")
    assert datasheet.characteristic(rows, {"name": "ground_current", "max": 110}) == ("", "78.5", "", "uA")
    assert datasheet.characteristic(rows, {"name": "powerdown_current", "max": 1}) == ("", "", "0.0857", "uA")


def test_missing_row_fails():
    rows = datasheet.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.characteristic(rows, {"name": "undershoot", "max": 200})


@pytest.mark.parametrize("name", ["datasheet_values_garbled.csv", "no_such.csv", "datasheet_wake.dat"])
def test_bad_values_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / name)


def test_dat_read():
    data = datasheet.read_dat(CASES / "datasheet_wake.dat", ["time", "vout", "pg"])
    assert list(data["time"]) == [0, 1e-6, 2e-6]
    assert list(data["vout"]) == [0, 0.6, 1.2]
    assert list(data["pg"]) == [0, 0, 1.2]


@pytest.mark.parametrize("name, columns", [
    ("datasheet_wake_garbled.dat", ["time", "vout", "pg"]),
    ("no_such.dat", ["time", "vout", "pg"]),
    ("datasheet_wake.dat", ["time", "vout", "cmp"]),
])
def test_bad_dat_fails(name, columns):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_dat(CASES / name, columns)


def test_phase_margin_plot_needs_every_load(tmp_path):
    rows = datasheet.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_phase_margin(rows, {"figure": "loop.pm_deg", "min": 45}, "test", tmp_path / "pm.png")


def test_device_areas():
    footprint, mim = datasheet.device_areas(CASES / "datasheet_cell.spice")
    pmos = 2 * (5 + 0.6) * (1 + 0.6)
    rppd = (1 + 0.8) * (10 + 1.6)
    cap = (10 + 1.8) ** 2
    assert footprint == pytest.approx(pmos + rppd + cap)
    assert mim == pytest.approx(100)


def test_rtl_parameters(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("localparam int OFF_CYCLES  = 4;\nlocalparam int BIAS_CYCLES = 7;\n"
                   "localparam int RAMP_CYCLES = 16;\nlocalparam int PG_FALL     = 3;\n")
    assert datasheet.rtl_parameters(rtl) == {"OFF_CYCLES": 4, "BIAS_CYCLES": 7, "RAMP_CYCLES": 16, "PG_FALL": 3}
    rtl.write_text("localparam int OFF_CYCLES = 4;\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rtl_parameters(rtl)


def test_missing_run_names_the_command(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make test"):
        datasheet.build(tmp_path / "rotlyn", tmp_path / "out")
