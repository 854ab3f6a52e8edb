import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

HERE = os.path.dirname(__file__)


def probe_runs(forward, z_out, z_in):
    """What the two probe runs see on a loop whose driving side is forward * v_inject behind z_out."""
    v_inject = (1 / z_out) / (1 / z_in - (forward - 1) / z_out)
    v_return = v_inject - 1
    v_node = 1 / (1 / z_in - (forward - 1) / z_out)
    i_probe = -v_node / z_in
    return v_return, v_inject, i_probe


def two_pole_loop(freq, dc_gain, pole1, pole2):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_phase_margin(dc_gain, pole1, pole2):
    freq = np.logspace(0, 10, 200001)
    gain = np.abs(two_pole_loop(freq, dc_gain, pole1, pole2))
    f_unity = freq[np.argmin(np.abs(gain - 1))]
    return 180 - math.degrees(math.atan(f_unity / pole1) + math.atan(f_unity / pole2))


def test_tian_recovers_a_loaded_loop():
    freq = np.logspace(0, 9, 181)
    s = 2j * np.pi * freq
    z_out = 10e3 / (1 + s * 10e3 * 1e-12)
    z_in = 30e3 / (1 + s * 30e3 * 5e-12)
    forward = -200 / (1 + s / (2 * np.pi * 1e3))
    expected = -forward * z_in / (z_in + z_out)
    got = measure.tian_loop_gain(*probe_runs(forward, z_out, z_in))
    assert np.allclose(got, expected, rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(0, 9, 181)
    for pole2, in [(1e6,), (3e6,)]:
        loop = two_pole_loop(freq, 1000, 1e3, pole2)
        pm, gm, f_unity = measure.loop_margins(freq, loop)
        assert pm == pytest.approx(exact_phase_margin(1000, 1e3, pole2), abs=0.5)
        assert 0.5e6 < f_unity < 1.1e6


def test_gain_margin_of_three_pole_loop():
    freq = np.logspace(0, 9, 181)
    s = 2j * np.pi * freq
    loop = 100 / (1 + s / (2 * np.pi * 1e4)) ** 3
    pm, gm, _ = measure.loop_margins(freq, loop)
    # phase crossover at sqrt(3) * 1e4 Hz, where |T| = 100 / 8
    assert gm == pytest.approx(-20 * math.log10(100 / 8), abs=0.3)
    assert pm < 0


def test_positive_feedback_is_refused():
    freq = np.logspace(0, 9, 181)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(freq, -two_pole_loop(freq, 1000, 1e3, 1e6))


def test_loop_that_never_crosses_is_refused():
    freq = np.logspace(0, 3, 61)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(freq, two_pole_loop(freq, 1000, 1e6, 1e7))


def test_settle_time_of_exponential():
    time = np.linspace(0, 50e-6, 50001)
    tau = 2e-6
    start = 5e-6
    value = np.where(time < start, 0.0, 0.6 * (1 - np.exp(-(time - start) / tau)))
    settle = measure.settle_time(time, value, 0.6, 0.006, start)
    assert settle == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_refuses_unsettled_end():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time * 1e5, 0.5, 0.005, 1e-6)


def wake_columns(t_vout, t_pg):
    time = np.linspace(0, 40e-6, 40001)
    vout = 1.2 * np.clip((time - 2e-6) / (t_vout - 2e-6), 0, 1)
    pg = np.where(time >= t_pg, 1.2, 0.0)
    return {"time": time, "vout": vout, "pg": pg}


@pytest.mark.parametrize("t_vout, t_pg", [(12e-6, 20e-6), (20e-6, 12e-6)])
def test_wake_takes_the_later_of_vout_and_pg(t_vout, t_pg):
    t_wake, peak, final = measure.wake(wake_columns(t_vout, t_pg), 2e-6, 0.6)
    # vout enters the 2% band at 98% of its ramp
    t_band = 2e-6 + 0.98 * (t_vout - 2e-6)
    assert t_wake == pytest.approx(max(t_band, t_pg) - 2e-6, abs=5e-9)
    assert peak == pytest.approx(1.2)
    assert final == pytest.approx(1.2)


def test_wake_gives_run_length_when_pg_ends_low():
    columns = wake_columns(12e-6, 20e-6)
    columns["pg"] = np.zeros_like(columns["time"])
    t_wake, _, _ = measure.wake(columns, 2e-6, 0.6)
    assert t_wake == pytest.approx(38e-6)


@pytest.mark.parametrize("level", [0.0, 3.3])
def test_wake_of_stuck_output_misses(level):
    time = np.linspace(0, 40e-6, 40001)
    columns = {"time": time, "vout": np.full_like(time, level), "pg": np.where(time > 20e-6, 1.2, 0.0)}
    t_wake, peak, final = measure.wake(columns, 2e-6, 0.6)
    assert t_wake == pytest.approx(38e-6)
    assert final == pytest.approx(level)
    assert peak == pytest.approx(level)


def rewake_columns(first, second, stop=62e-6):
    """Two wake-ups, EN rising at 5 and 35 us and falling at 32 us, each given as
    (VOUT ramp end, PG rise, VOUT peak); a ramp end or PG rise of None never arrives.
    The outputs follow EN's fall 20 ns late."""
    time = np.linspace(0, stop, int(round(stop / 1e-9 / 10)) + 1)
    vout = np.zeros_like(time)
    pg = np.zeros_like(time)
    for (t_vout, t_pg, peak), begin, end in [(first, 5e-6, 32.02e-6), (second, 35e-6, stop + 1e-6)]:
        inside = (time >= begin) & (time < end)
        if t_vout is None:
            ramp = 0.5 * np.clip((time - begin) / 20e-6, 0, 1)
        else:
            ramp = 1.2 * np.clip((time - begin - 2e-6) / (t_vout - begin - 2e-6), 0, 1)
            ramp = ramp + (peak - 1.2) * ((time >= t_vout) & (time < t_vout + 1e-6))
        vout = np.where(inside, ramp, vout)
        if t_pg is not None:
            pg = np.where(inside, 1.2 * np.clip((time - t_pg) / 20e-9 + 0.5, 0, 1), pg)
    # discharge while EN is low
    vout = np.where((time >= 32.02e-6) & (time < 35e-6), 1.2 * np.exp(-(time - 32.02e-6) / 0.3e-6), vout)
    return {"time": time, "vout": vout, "pg": pg}


EDGES = (5e-6, 32e-6, 35e-6, 62e-6)


def test_rewake_of_two_wake_ups():
    columns = rewake_columns((19e-6, 24e-6, 1.25), (50e-6, 55e-6, 1.22))
    t_wake, peak, final, t_rewake, rewake_peak = measure.rewake(columns, *EDGES, 0.6)
    assert t_wake == pytest.approx(19e-6, abs=1e-9)
    assert peak == pytest.approx(1.25)
    assert final == pytest.approx(1.2)
    assert t_rewake == pytest.approx(20e-6, abs=1e-9)
    assert rewake_peak == pytest.approx(1.22)


def test_first_wake_up_as_from_a_single_enable():
    columns = rewake_columns((19e-6, 24e-6, 1.25), (50e-6, 55e-6, 1.22))
    first = measure.stretch(columns, 0.0, 32e-6)
    alone = measure.wake(first, 5e-6, 0.6)
    assert measure.rewake(columns, *EDGES, 0.6)[:3] == alone
    assert first["time"][-1] == pytest.approx(32e-6)


@pytest.mark.parametrize("first, second", [((1.25, 20e-6), (1.22, 16e-6)), ((1.22, 16e-6), (1.25, 20e-6))])
def test_rewake_keeps_each_wake_up_apart(first, second):
    peak_1, wake_1 = first
    peak_2, wake_2 = second
    columns = rewake_columns((5e-6 + wake_1 - 1e-6, 5e-6 + wake_1, peak_1),
                             (35e-6 + wake_2 - 1e-6, 35e-6 + wake_2, peak_2))
    t_wake, peak, _, t_rewake, rewake_peak = measure.rewake(columns, *EDGES, 0.6)
    assert (t_wake, t_rewake) == (pytest.approx(wake_1, abs=1e-9), pytest.approx(wake_2, abs=1e-9))
    assert (peak, rewake_peak) == (pytest.approx(peak_1), pytest.approx(peak_2))


@pytest.mark.parametrize("t_vout, t_pg", [(45e-6, 52e-6), (52e-6, 45e-6)])
def test_rewake_takes_the_later_of_vout_and_pg(t_vout, t_pg):
    columns = rewake_columns((19e-6, 24e-6, 1.2), (t_vout, t_pg, 1.2))
    t_rewake = measure.rewake(columns, *EDGES, 0.6)[3]
    t_band = 37e-6 + 0.98 * (t_vout - 37e-6)
    assert t_rewake == pytest.approx(max(t_band, t_pg) - 35e-6, abs=2e-9)


@pytest.mark.parametrize("second", [(None, 50e-6, 1.2), (50e-6, None, 1.2), (None, None, 1.2)])
def test_rewake_that_never_arrives_gives_the_run_length(second):
    columns = rewake_columns((19e-6, 24e-6, 1.2), second)
    t_wake, _, _, t_rewake, _ = measure.rewake(columns, *EDGES, 0.6)
    assert t_wake == pytest.approx(19e-6, abs=1e-9)
    assert t_rewake == pytest.approx(27e-6)


def test_first_wake_up_that_never_arrives_gives_its_length():
    columns = rewake_columns((None, 24e-6, 1.2), (50e-6, 55e-6, 1.2))
    t_wake, _, _, t_rewake, _ = measure.rewake(columns, *EDGES, 0.6)
    assert t_wake == pytest.approx(27e-6)
    assert t_rewake == pytest.approx(20e-6, abs=1e-9)


def test_rewake_with_pg_ending_low_gives_the_run_length():
    columns = rewake_columns((19e-6, 24e-6, 1.2), (50e-6, 55e-6, 1.2))
    columns["pg"] = np.where(columns["time"] > 60e-6, 0.0, columns["pg"])
    assert measure.rewake(columns, *EDGES, 0.6)[3] == pytest.approx(27e-6)


def test_rewake_refuses_a_run_that_stopped_early():
    columns = measure.stretch(rewake_columns((19e-6, 24e-6, 1.2), (50e-6, 55e-6, 1.2)), 0.0, 50e-6)
    with pytest.raises(measure.MeasureError):
        measure.rewake(columns, *EDGES, 0.6)


@pytest.mark.parametrize("edges", [(5e-6, 36e-6, 35e-6, 62e-6), (33e-6, 32e-6, 35e-6, 62e-6),
                                   (5e-6, 32e-6, 63e-6, 62e-6)])
def test_rewake_refuses_edges_out_of_order(edges):
    columns = rewake_columns((19e-6, 24e-6, 1.2), (50e-6, 55e-6, 1.2))
    with pytest.raises(measure.MeasureError):
        measure.rewake(columns, *edges, 0.6)


def write_wake(folder, columns):
    with open(folder / "wake.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_wake(folder, *edges):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD_AO="1.2")
    script = os.path.join(HERE, "..", "scripts", "measure.py")
    words = [f"{edge:g}" for edge in edges]
    return subprocess.run([sys.executable, script, "wake", *words], env=env, capture_output=True, text=True)


def test_wake_command_prints_both_wake_ups(tmp_path):
    columns = rewake_columns((19e-6, 24e-6, 1.25), (50e-6, 55e-6, 1.22))
    write_wake(tmp_path, columns)
    result = run_wake(tmp_path, *EDGES)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures == {"t_wake_us": "19.000", "vout_peak_v": "1.2500",
                       "t_rewake_us": "20.000", "rewake_peak_v": "1.2200"}


@pytest.mark.parametrize("name", ["wake_no_pg.dat", "wrdata_garbled.dat", "absent.dat"])
def test_wake_command_fails_on_bad_data(tmp_path, name):
    source = os.path.join(HERE, "cases", name)
    if os.path.exists(source):
        with open(source) as handle:
            (tmp_path / "wake.dat").write_text(handle.read())
    result = run_wake(tmp_path, *EDGES)
    assert result.returncode != 0
    assert "t_wake_us" not in result.stdout and "t_rewake_us" not in result.stdout


def test_wake_command_needs_every_edge(tmp_path):
    columns = rewake_columns((19e-6, 24e-6, 1.2), (50e-6, 55e-6, 1.2))
    write_wake(tmp_path, columns)
    result = run_wake(tmp_path, 5e-6)
    assert result.returncode != 0
    assert "t_wake_us" not in result.stdout


def start_up(time, start, final, overshoot, tau):
    """VREF that rises after start to final with a decaying overshoot."""
    after = np.clip(time - start, 0, None)
    value = final * (1 - np.exp(-after / tau)) + overshoot * (after / tau) * np.exp(1 - after / tau)
    return np.where(time < start, 0.0, value)


def test_bandgap_start_of_a_started_reference():
    time = np.linspace(0, 20e-6, 20001)
    vref = start_up(time, 1e-6, 0.6, 0.3, 0.5e-6)
    settle, final, peak = measure.bandgap_start({"time": time, "vref": vref}, 1e-6)
    expected = time[np.nonzero(np.abs(vref - 0.6) > 0.006)[0][-1] + 1] - 1e-6
    assert settle == pytest.approx(expected, abs=2e-9)
    assert 2e-6 < settle < 6e-6
    assert final == pytest.approx(0.6, abs=1e-6)
    assert peak == pytest.approx(np.max(vref), abs=1e-9)
    assert 0.72 < peak < 0.76


@pytest.mark.parametrize("level", [0.0, 2.62])
def test_bandgap_start_of_a_stuck_reference_misses(level):
    time = np.linspace(0, 20e-6, 20001)
    columns = {"time": time, "vref": np.where(time < 1e-6, 0.0, level)}
    settle, final, peak = measure.bandgap_start(columns, 1e-6)
    assert settle == pytest.approx(19e-6)
    assert final == pytest.approx(level)
    assert peak == pytest.approx(level)


def test_bandgap_start_still_moving_at_the_end_misses():
    time = np.linspace(0, 20e-6, 20001)
    vref = np.where(time < 1e-6, 0.0, 0.62 * (time - 1e-6) / 19e-6)
    settle, _, _ = measure.bandgap_start({"time": time, "vref": vref}, 1e-6)
    assert settle == pytest.approx(19e-6)


def test_longest_low_takes_the_longer_dip_in_either_order():
    time = np.linspace(0, 70e-6, 70001)
    for first, second in [(1e-6, 2.5e-6), (2.5e-6, 1e-6)]:
        low = ((time >= 32e-6) & (time < 32e-6 + first)) | ((time >= 52e-6) & (time < 52e-6 + second))
        cmp = np.where(low, 0.0, 1.2)
        assert measure.longest_low(time, cmp, 0.6, 28e-6) == pytest.approx(2.5e-6, abs=2e-9)


def test_longest_low_counts_an_open_dip_to_the_end():
    time = np.linspace(0, 70e-6, 70001)
    cmp = np.where(time >= 60e-6, 0.0, 1.2)
    assert measure.longest_low(time, cmp, 0.6, 28e-6) == pytest.approx(10e-6, abs=2e-9)


def test_line_step_figures():
    time = np.linspace(0, 70e-6, 70001)
    vout = 1.2 - 0.05 * ((time > 31e-6) & (time < 32e-6)) + 0.04 * ((time > 51e-6) & (time < 52e-6))
    vout = np.where(time < 20e-6, 0.0, vout)
    cmp = np.where(time < 20e-6, 0.0, 1.2)
    low, high, low_time = measure.line_step({"time": time, "vout": vout, "cmp": cmp}, 28e-6, 0.6)
    assert low == pytest.approx(1.15)
    assert high == pytest.approx(1.24)
    assert low_time == 0.0


def test_read_wrdata_joins_complex_columns():
    columns = measure.read_wrdata(os.path.join(HERE, "cases", "wrdata_complex.dat"))
    assert columns["frequency"][1] == pytest.approx(10)
    assert columns["v(b)"][1] == pytest.approx(0.5 - 0.25j)
    assert columns["i(v1)"][0] == pytest.approx(-1e-3 + 2e-3j)


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "wrdata_empty.dat", "absent.dat"])
def test_read_wrdata_refuses_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(HERE, "cases", name))


def test_command_fails_without_its_data(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    script = os.path.join(HERE, "..", "scripts", "measure.py")
    result = subprocess.run([sys.executable, script, "loop"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
