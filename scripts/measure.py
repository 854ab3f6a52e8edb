#!/usr/bin/env python3

import math
import os
import sys

import numpy as np


VREF_BAND = (0.57, 0.63)
VOUT_BAND = (1.17, 1.23)


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file by vector name; a complex vector's two columns are joined."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path} has no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    columns = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def tian_loop_gain(v_return, v_inject, i_probe):
    """Loop gain from a series voltage probe and a shunt current probe at one node.

    v_return and v_inject are the node voltages either side of the voltage probe in
    the voltage run (the probe drives v_inject = v_return + 1); i_probe is the current
    through the probe, from the injected side to the return side, in the current run
    (1 A into the return side). Negative feedback gives a positive real value at low
    frequency.
    """
    t_voltage = -v_return / v_inject
    t_current = -(1 + i_probe) / i_probe
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def loop_margins(freq, loopgain):
    """Phase margin (deg), gain margin (dB) and unity-gain frequency (Hz)."""
    freq = np.asarray(freq, dtype=float)
    loopgain = np.asarray(loopgain, dtype=complex)
    if freq.size < 3 or freq.size != loopgain.size or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency sweep is missing or not increasing")
    if loopgain[0].real <= 1:
        raise MeasureError(f"loop gain at {freq[0]:g} Hz is {loopgain[0]:.3g}, not large and negative feedback")

    gain_db = 20 * np.log10(np.abs(loopgain))
    phase = np.degrees(np.unwrap(np.angle(loopgain)))
    logf = np.log10(freq)

    down = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if down.size == 0:
        raise MeasureError("the loop gain never falls through 0 dB in the sweep")
    k = down[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    f_unity = 10 ** (logf[k] + share * (logf[k + 1] - logf[k]))
    phase_margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])

    below = phase + 180
    cross = np.nonzero((below[:-1] > 0) & (below[1:] <= 0))[0]
    if cross.size:
        k = cross[0]
        share = below[k] / (below[k] - below[k + 1])
        gain_margin = -(gain_db[k] + share * (gain_db[k + 1] - gain_db[k]))
    else:
        gain_margin = -gain_db[-1]
    return phase_margin, gain_margin, f_unity


def settle_time(time, value, final, tolerance, start):
    """Time after start at which value enters final +- tolerance for good."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or np.any(np.diff(time) < 0):
        raise MeasureError("the waveform is missing or its time is not increasing")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    outside = np.abs(value - final) > tolerance
    if outside[-1]:
        raise MeasureError("the waveform is still outside its band at the end of the run")
    late = np.nonzero(outside & (time >= start))[0]
    if late.size == 0:
        return 0.0
    k = late[-1]
    return time[k + 1] - start


def rise_time(time, value, threshold, start):
    """Time after start of the last rising crossing of threshold; the signal must end above it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("the waveform is missing")
    if value[-1] <= threshold:
        raise MeasureError("the signal ends below its threshold")
    low = np.nonzero((value <= threshold) & (time >= start))[0]
    if low.size == 0:
        return 0.0
    k = low[-1]
    share = (threshold - value[k]) / (value[k + 1] - value[k])
    return time[k] + share * (time[k + 1] - time[k]) - start


def arrival_time(time, value, final, tolerance, start, band):
    """Settling time after start, or the run's length after start where the final value
    lies outside band or the signal is still outside its tolerance at the end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or np.any(np.diff(time) < 0):
        raise MeasureError("the waveform is missing or its time is not increasing")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    if not band[0] <= final <= band[1] or abs(value[-1] - final) > tolerance:
        return time[-1] - start
    return settle_time(time, value, final, tolerance, start)


def final_value(time, value, window):
    tail = time >= time[-1] - window
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few points at the end of the run to take a final value")
    return float(np.mean(value[tail]))


def bandgap_start(columns, start, band=VREF_BAND, tolerance=0.01, final_window=1e-6):
    """Enable to VREF within tolerance of its final value, the final value and the peak."""
    time = columns["time"]
    vref = columns["vref"]
    final = final_value(time, vref, final_window)
    settle = arrival_time(time, vref, final, tolerance * final, start, band)
    peak = float(np.max(vref[time >= start]))
    return settle, final, peak


def wake(columns, start, pg_threshold, band=VOUT_BAND, tolerance=0.02, final_window=2e-6):
    """Enable to VOUT within tolerance of its final value with power-good high, VOUT's peak
    and final value. A VOUT that ends outside band, or a PG that ends low, gives the run's
    length after start."""
    time = columns["time"]
    vout = columns["vout"]
    pg = columns["pg"]
    final = final_value(time, vout, final_window)
    t_vout = arrival_time(time, vout, final, tolerance * final, start, band)
    if pg[-1] <= pg_threshold:
        t_pg = time[-1] - start
    else:
        t_pg = rise_time(time, pg, pg_threshold, start)
    return max(t_vout, t_pg), float(np.max(vout)), final


def stretch(columns, begin, end):
    """The columns from the last point at or before begin to the last point at or before end."""
    time = columns["time"]
    first = max(int(np.searchsorted(time, begin, side="right")) - 1, 0)
    last = int(np.searchsorted(time, end, side="right"))
    return {name: values[first:last] for name, values in columns.items()}


def rewake(columns, start, fall, restart, stop, pg_threshold):
    """The first wake-up from start, measured on the run up to EN's fall, and the second
    from restart to the end of the run: time and VOUT's peak of each, and the first
    wake-up's final value."""
    time = columns["time"]
    if not start < fall < restart < stop:
        raise MeasureError(f"EN edges {start:g}, {fall:g} and {restart:g} s and the stop at {stop:g} s are out of order")
    if time.size < 2 or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run ends at {time[-1]:g} s, before its stop at {stop:g} s")
    t_wake, peak, final = wake(stretch(columns, time[0], fall), start, pg_threshold)
    t_rewake, rewake_peak, _ = wake(stretch(columns, restart, time[-1]), restart, pg_threshold)
    return t_wake, peak, final, t_rewake, rewake_peak


def longest_low(time, value, threshold, start):
    """Longest stretch after start with value at or below threshold; one still open at the
    end of the run counts to the end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or np.any(np.diff(time) < 0):
        raise MeasureError("the waveform is missing or its time is not increasing")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    inside = time >= start
    time = time[inside]
    low = value[inside] <= threshold
    longest = 0.0
    began = time[0] if low[0] else None
    for k in range(1, time.size):
        if low[k] and not low[k - 1]:
            began = time[k]
        elif not low[k] and low[k - 1]:
            longest = max(longest, time[k] - began)
            began = None
    if began is not None:
        longest = max(longest, time[-1] - began)
    return longest


def line_step(columns, start, cmp_threshold):
    """VOUT's lowest and highest value and the comparator's longest low time after start."""
    time = columns["time"]
    vout = columns["vout"]
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    after = time >= start
    low_time = longest_low(time, columns["cmp"], cmp_threshold, start)
    return float(np.min(vout[after])), float(np.max(vout[after])), low_time


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: measure.py loop | wake EN_RISE_S EN_FALL_S EN_RISE_AGAIN_S STOP_S | bg_start START_S | line_step START_S")
    kind = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")

    if kind == "loop" and len(argv) == 2:
        columns = read_wrdata(os.path.join(folder, "loop.dat"))
        loopgain = tian_loop_gain(columns["vx1"], columns["vy1"], columns["iv2"])
        pm, gm, fu = loop_margins(columns["frequency"], loopgain)
        print(f"unity-gain frequency {fu:.4g} Hz")
        print(f"pm_deg = {pm:.3f}")
        print(f"gm_db = {gm:.3f}")
    elif kind == "wake" and len(argv) == 6:
        columns = read_wrdata(os.path.join(folder, "wake.dat"))
        vdd_ao = os.environ.get("SIGNOFF_VDD_AO")
        if vdd_ao is None:
            raise MeasureError("SIGNOFF_VDD_AO is not set")
        start, fall, restart, stop = (float(word) for word in argv[2:6])
        t_wake, peak, final, t_rewake, rewake_peak = rewake(columns, start, fall, restart, stop, float(vdd_ao) / 2)
        print(f"final vout {final:.5f} V")
        print(f"t_wake_us = {t_wake * 1e6:.3f}")
        print(f"vout_peak_v = {peak:.4f}")
        print(f"t_rewake_us = {t_rewake * 1e6:.3f}")
        print(f"rewake_peak_v = {rewake_peak:.4f}")
    elif kind == "bg_start" and len(argv) == 3:
        columns = read_wrdata(os.path.join(folder, "bg_start.dat"))
        settle, final, peak = bandgap_start(columns, float(argv[2]))
        print(f"vref_final_v = {final:.5f}")
        print(f"vref_peak_v = {peak:.4f}")
        print(f"settle_us = {settle * 1e6:.3f}")
    elif kind == "line_step" and len(argv) == 3:
        columns = read_wrdata(os.path.join(folder, "line_step.dat"))
        vdd_ao = os.environ.get("SIGNOFF_VDD_AO")
        if vdd_ao is None:
            raise MeasureError("SIGNOFF_VDD_AO is not set")
        low, high, low_time = line_step(columns, float(argv[2]), float(vdd_ao) / 2)
        print(f"vout_min_v = {low:.4f}")
        print(f"vout_max_v = {high:.4f}")
        print(f"cmp_low_us = {low_time * 1e6:.3f}")
    else:
        raise MeasureError(f"unknown measurement or wrong arguments: {' '.join(argv[1:])}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
