import os
import sys
from pathlib import Path

import numpy as np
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


def test_post_times():
    post = "python3 scripts/measure.py wake 5.01e-6 32.01e-6 35.01e-6 62e-6"
    assert datasheet.post_times(post, "wake") == pytest.approx([5.01, 32.01, 35.01, 62])
    assert datasheet.wake_times(datasheet.post_times(post, "wake")) == pytest.approx([5.01, 32.01, 35.01, 62])


@pytest.mark.parametrize("post", [
    "python3 scripts/measure.py wake",
    "python3 scripts/measure.py wake 5.01e-6 32.01e-6 fall 62e-6",
    "python3 scripts/measure.py bg_start 1.01e-6",
])
def test_bad_post_times_fail(post):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.post_times(post, "wake")


@pytest.mark.parametrize("times", [[5.01], [5.01, 35.01, 32.01, 62], [5.01, 32.01, 35.01, 60, 62]])
def test_wake_times_need_four_in_order(times):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wake_times(times)


def write_columns(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def wake_run(folder, corners):
    time = np.linspace(0, 62e-6, 621)
    vout = np.where(time < 32e-6, np.clip((time - 7e-6) / 10e-6, 0, 1) * 1.2,
                    np.clip((time - 37e-6) / 10e-6, 0, 1) * 1.2)
    pg = np.where((time > 24e-6) & (time < 32e-6) | (time > 54e-6), 1.2, 0.0)
    for corner in corners:
        for load in ["0", "10m"]:
            write_columns(folder / "spec" / "wake" / f"{corner}_iload_{load}" / "wake.dat",
                          {"time": time, "vout": vout, "pg": pg})
    model = folder / "spec" / "seq_bench" / "tt"
    write_columns(model / "wake_model.dat", {"time": time[:300], "vout": vout[:300], "pg": pg[:300]})
    write_columns(model / "seq_power_up.dat", {"time": time[:300], "en": np.where(time[:300] > 3e-6, 1.2, 0.0)})


def test_wake_plot_of_both_enables(tmp_path):
    wake_run(tmp_path, ["tt", "slow", "fast"])
    out = tmp_path / "wake.png"
    assert datasheet.plot_wake(tmp_path, "test", out, [5.01, 32.01, 35.01, 62]) == "tt"
    assert out.stat().st_size > 0


def test_wake_plot_needs_every_corner(tmp_path):
    wake_run(tmp_path, ["tt", "slow"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_wake(tmp_path, "test", tmp_path / "wake.png", [5.01, 32.01, 35.01, 62])


def test_missing_run_names_the_command(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make test"):
        datasheet.build(tmp_path / "rotlyn", tmp_path / "out")
