import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*data)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


# amplifier

def amplifier_sweeps(gm, share, tau, ro, c_out, cc, r_casc):
    freq = np.geomspace(1e3, 1e7, 41)
    s = 2j * np.pi * freq
    cascode = 1 / (1 + s * r_casc * cc)
    return (
        {"frequency": freq, "gm": gm * (share + (1 - share) / (1 + s * tau)) * cascode},
        {"frequency": freq, "y_out": 1 / ro + s * c_out},
        {"frequency": freq, "y_miller": s * cc * cascode},
    )


FULL_DRIVE = {"balance": 0.0, "source_max": 6e-6, "sink_max": -9e-6, "gate_low": 0.07, "gate_high": 2.3}


def test_amplifier_fit_recovers_a_known_amplifier(tmp_path):
    sweeps = amplifier_sweeps(gm=100e-6, share=0.7, tau=1.2e-6, ro=200e6, c_out=95e-15, cc=10e-12, r_casc=8e3)
    read = []
    for name, columns in zip(["gm", "out", "miller"], sweeps):
        write_wrdata(tmp_path / f"{name}.dat", columns)
        read.append(fit.columns_of(tmp_path / f"{name}.dat"))
    result = fit.amplifier_fit(*read, FULL_DRIVE, vin=2.5, gate_level=1.5)
    assert result["gm"] == pytest.approx(100e-6, rel=0.01)
    assert result["gm_fast"] == pytest.approx(0.7, abs=0.02)
    assert result["tau_mirror"] == pytest.approx(1.2e-6, rel=0.05)
    assert result["ro"] == pytest.approx(200e6, rel=0.01)
    assert result["c_ea"] == pytest.approx(95e-15, rel=0.01)
    assert result["cc"] == pytest.approx(10e-12, rel=0.01)
    assert result["r_casc"] == pytest.approx(8e3, rel=0.01)
    assert result["i_source_max"] == pytest.approx(6e-6)
    assert result["i_sink_max"] == pytest.approx(9e-6)
    assert result["v_top"] == pytest.approx(0.2)
    assert result["v_bottom"] == pytest.approx(0.07)
    assert result["v_offset"] == pytest.approx(1.5 / 200e6 / 100e-6, rel=0.01)


def test_amplifier_offset_sign():
    sweeps = amplifier_sweeps(100e-6, 0.7, 1.2e-6, 200e6, 95e-15, 10e-12, 8e3)
    sourcing = fit.amplifier_fit(*sweeps, dict(FULL_DRIVE, balance=1e-6), 2.5, 0.0)
    sinking = fit.amplifier_fit(*sweeps, dict(FULL_DRIVE, balance=-1e-6), 2.5, 0.0)
    assert sourcing["v_offset"] == pytest.approx(10e-3, rel=0.01)
    assert sinking["v_offset"] == pytest.approx(-10e-3, rel=0.01)


def test_amplifier_fit_tells_the_two_sides_apart():
    wide = fit.amplifier_fit(*amplifier_sweeps(100e-6, 0.7, 1.2e-6, 200e6, 95e-15, 20e-12, 4e3), FULL_DRIVE, 2.5, 1.5)
    assert wide["cc"] == pytest.approx(20e-12, rel=0.01)
    assert wide["r_casc"] == pytest.approx(4e3, rel=0.01)
    slow = fit.amplifier_fit(*amplifier_sweeps(50e-6, 0.3, 0.6e-6, 200e6, 95e-15, 10e-12, 8e3), FULL_DRIVE, 2.5, 1.5)
    assert slow["gm"] == pytest.approx(50e-6, rel=0.01)
    assert slow["gm_fast"] == pytest.approx(0.3, abs=0.02)
    assert slow["tau_mirror"] == pytest.approx(0.6e-6, rel=0.05)


def test_amplifier_fit_refuses_an_inverted_output():
    sweeps = amplifier_sweeps(-100e-6, 0.7, 1.2e-6, 200e6, 95e-15, 10e-12, 8e3)
    with pytest.raises(fit.FitError):
        fit.amplifier_fit(*sweeps, FULL_DRIVE, 2.5, 1.5)


def test_amplifier_fit_refuses_swapped_full_drive_currents():
    sweeps = amplifier_sweeps(100e-6, 0.7, 1.2e-6, 200e6, 95e-15, 10e-12, 8e3)
    swapped = dict(FULL_DRIVE, source_max=-6e-6, sink_max=9e-6)
    with pytest.raises(fit.FitError):
        fit.amplifier_fit(*sweeps, swapped, 2.5, 1.5)


def test_series_rc_sign_and_scale():
    freq = np.geomspace(1e3, 1e6, 10)
    s = 2j * np.pi * freq
    r, c = fit.series_rc(freq, s * 5e-12 / (1 + s * 5e-12 * 2e3))
    assert (r, c) == (pytest.approx(2e3, rel=1e-6), pytest.approx(5e-12, rel=1e-6))
    with pytest.raises(fit.FitError):
        fit.series_rc(freq, -s * 5e-12)


def test_parallel_rc():
    freq = np.geomspace(1e4, 1e6, 5)
    g, c = fit.parallel_rc(freq, 1 / 40e3 + 2j * np.pi * freq * 203e-12)
    assert g == pytest.approx(1 / 40e3)
    assert c == pytest.approx(203e-12)


# pass device

@pytest.mark.parametrize("k, vth, smooth", [(0.07, 0.60, 0.088), (0.14, 0.45, 0.04)])
def test_square_law_recovers_its_parameters(k, vth, smooth):
    vsg = np.arange(0.2, 1.81, 0.01)
    current = fit.pass_current(vsg, 1.3, k, vth, smooth, 0.03)
    fitted = fit.square_law(vsg, current, 1.3, 0.03)
    assert fitted[0] == pytest.approx(k, rel=0.02)
    assert fitted[1] == pytest.approx(vth, abs=0.005)
    assert fitted[2] == pytest.approx(smooth, rel=0.1)


def test_square_law_refuses_a_falling_current():
    vsg = np.arange(0.2, 1.81, 0.01)
    current = fit.pass_current(vsg, 1.3, 0.07, 0.6, 0.088, 0.03)
    with pytest.raises(fit.FitError):
        fit.square_law(vsg, current[::-1], 1.3)


# reference, crossings and comparator

def test_erlang3_tau_from_three_lags():
    tau, edge = 0.5e-6, 1e-6
    time = np.linspace(0, 10e-6, 20001)
    x = np.clip(time - edge, 0, None) / tau
    vref = 0.6 * (1 - np.exp(-x) * (1 + x + x * x / 2))
    t_half = fit.crossing(time, vref, 0.3)
    assert fit.erlang3_tau(edge, t_half) == pytest.approx(tau, rel=1e-3)
    assert fit.erlang3_fraction(t_half - edge, tau) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(fit.FitError):
        fit.erlang3_tau(t_half, edge)


def test_crossing_finds_each_edge_in_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.2, 0.8, 0.0])
    assert fit.crossing(time, value, 0.5) == pytest.approx(0.5)
    assert fit.crossing(time, value, 0.5, rising=False) == pytest.approx(1.0 + 0.5 / 0.8)
    assert fit.crossing(time, value, 0.5, start=1.5) == pytest.approx(2.5)
    assert fit.crossing(time, value, 0.5, start=2.5, rising=False) == pytest.approx(3.0 + 0.3 / 0.8)
    with pytest.raises(fit.FitError):
        fit.crossing(time, value, 1.5)


def model_comparator(time, drive, center, width, tau):
    """The comparator of rotlyn.va stepped in time: its state and the input that it saw."""
    state = np.empty_like(time)
    state[0] = -1.0
    for k in range(1, time.size):
        dt = time[k] - time[k - 1]
        target = math.tanh((drive[k] - center) / width + fit.PG_FEEDBACK * state[k - 1])
        state[k] = state[k - 1] + dt / tau * (target - state[k - 1])
    return state


@pytest.mark.parametrize("center", [-3.5e-3, 2e-3])
def test_comparator_fit_recovers_the_model(center):
    width, tau, overdrive = 8e-3, 0.15e-6, 0.01
    time = np.arange(0, 75e-6, 2e-9)
    drive = np.interp(time, [0, 5e-6, 35e-6, 65e-6, 70e-6, 70.01e-6, 75e-6],
                      [-0.015, -0.015, 0.015, -0.015, -0.015, overdrive, overdrive])
    state = model_comparator(time, drive, center, width, tau)
    columns = {"time": time, "input": drive, "cmp": 0.6 * (1 + state)}
    result = fit.comparator_fit(columns, 0.6, 5e-6, 70e-6 + 5e-9)
    assert result["pg_center"] == pytest.approx(center, abs=0.2e-3)
    assert result["pg_width"] == pytest.approx(width, rel=0.05)
    assert result["tau_pg"] == pytest.approx(tau, rel=0.1)


def test_hysteresis_width_puts_the_folds_apart():
    width = fit.hysteresis_width(8e-3)
    time = np.arange(0, 60e-6, 2e-9)
    drive = np.interp(time, [0, 30e-6, 60e-6], [-0.02, 0.02, -0.02])
    state = model_comparator(time, drive, 0.0, width, 1e-9)
    rise = np.interp(fit.crossing(time, state, 0.0), time, drive)
    fall = np.interp(fit.crossing(time, state, 0.0, rising=False), time, drive)
    assert rise - fall == pytest.approx(8e-3, rel=0.02)
    assert rise == pytest.approx(4e-3, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.hysteresis_width(-1e-3)


# reading ngspice output

def test_read_values_takes_numbers_and_refuses_the_rest():
    text = "v_low = 1.17116e+00 at= 3.0e-05\nundershoot_mv = 30.832\n"
    assert fit.read_values(text, ["undershoot_mv"]) == {"undershoot_mv": pytest.approx(30.832)}
    with pytest.raises(fit.FitError):
        fit.read_values(text, ["pg_low_us"])
    with pytest.raises(fit.FitError):
        fit.read_values("undershoot_mv = nan\n", ["undershoot_mv"])
    with pytest.raises(fit.FitError):
        fit.read_values("undershoot_mv = $&undershoot\n", ["undershoot_mv"])


def test_failed_log_is_caught():
    errors = fit.log_errors((CASES / "fit_failed.log").read_text())
    assert any("timestep too small" in line.lower() for line in errors)
    assert any("failed" in line.lower() for line in errors)
    assert fit.log_errors("No. of Data Rows : 5393\nundershoot_mv = 30.832\n") == []


@pytest.mark.parametrize("name", ["fit_garbled.dat", "fit_short_row.dat", "fit_missing.dat"])
def test_bad_wrdata_fails(name):
    with pytest.raises(fit.FitError):
        fit.columns_of(CASES / name)


def test_model_card_needs_every_parameter():
    parameters = {name: 1.0 for name in fit.PARAMETER_ORDER}
    card = fit.model_card(parameters, "tt")
    assert f".model {fit.CARD_NAME} rotlyn (" in card
    assert card.count("=1\n") == len(fit.PARAMETER_ORDER)
    del parameters["cc"]
    with pytest.raises(fit.FitError):
        fit.model_card(parameters, "tt")


def test_corner_settings_need_the_environment(monkeypatch):
    for name in ["HEADER", "NETLIST", "CORNER", "VDD", "VDD_AO"]:
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(fit.FitError):
        fit.corner_settings()


def test_step_decks_keep_the_bench_stimulus(tmp_path):
    bench = [line for line in fit.project_deck(fit.ROOT / "benches/step.sp")[1:] if line.strip() != ".end"]
    transistor = fit.step_deck("transistor").splitlines()
    model = fit.step_deck("model", tmp_path / "card.lib").splitlines()
    device = [line for line in bench if line.startswith("xdut") or line.endswith("rotlyn_analog.spice")]
    assert len(device) == 2
    assert all(line in transistor for line in bench)
    assert all(line in model for line in bench if line not in device)
    assert not any(line in model for line in device)
    assert f"nreg vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp {fit.CARD_NAME}" in model
    assert f".include {tmp_path / 'card.lib'}" in model
    assert "wrdata step_model.dat vout cmp" in model and "wrdata step_transistor.dat vout cmp" in transistor
