#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from measure import MeasureError, read_wrdata  # noqa: E402

CARD_NAME = "rotlyn_fit"
STEP_LOAD_MA = (1.0, 10.0)
ERLANG3_MEDIAN = 2.674060313723561
PG_FEEDBACK = 2.0

_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!|"
                    r"no such command|no such vector|unable to open|undefined parameter|"
                    r"too (few|many) parameters|unknown model|could not find", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class FitError(RuntimeError):
    pass


# environment and ngspice

def corner_settings():
    names = ["HEADER", "NETLIST", "CORNER", "VDD", "VDD_AO"]
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise FitError(f"{', '.join(missing)} not set")
    settings = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("header", "netlist"):
        if not Path(settings[name]).is_file():
            raise FitError(f"{settings[name]} does not exist")
    settings["vdd"] = float(settings["vdd"])
    settings["vdd_ao"] = float(settings["vdd_ao"])
    return settings


def read_values(text, names):
    """The last value printed as 'name = number' for each name; a missing or non-numeric one fails."""
    found = {}
    for match in _VALUE.finditer(text):
        found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise FitError(f"no value of {name} in the simulation output")
        try:
            values[name] = float(found[name.lower()])
        except ValueError:
            raise FitError(f"{name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(values[name]):
            raise FitError(f"{name} is not finite")
    return values


def log_errors(text):
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def run_deck(run_dir, name, title, body, settings, netlist=True):
    """Write run_dir/name.sp around the corner's header and cells, run ngspice on it, and return its log."""
    includes = [f".include {settings['header']}"]
    if netlist:
        includes.append(f".include {settings['netlist']}")
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join([title, *includes, body.strip(), ".end", ""]))
    log = run_dir / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if done.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {done.returncode}"
        raise FitError(f"{deck.name}: {detail}; see {log}")
    return text


def columns_of(path):
    try:
        return read_wrdata(path)
    except MeasureError as error:
        raise FitError(str(error)) from error


def project_deck(path):
    """A project deck's lines with its includes made absolute, since the fit runs in its own folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {ROOT / words[1]}"
        lines.append(line)
    return lines


def device_line(netlist, cell, drain):
    """The instance line in a cell of the netlist whose drain is the given net."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper().startswith("XM") and words[1] == drain:
            return words
    raise FitError(f"no device in {cell} drains {drain}")


def bias_copy(netlist, name, drain, gate):
    """The start-up cell's sink for one bias line, copied with its gate on a net of the deck."""
    words = device_line(netlist, "startup_bias", drain)
    return " ".join([name, drain, gate, "0", "0", *words[5:]])


# fitting

def crossing(time, value, level, start=None, rising=True):
    """Time of the first crossing of level after start, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise FitError("the waveform is missing")
    index = np.arange(time.size - 1)
    if start is not None:
        index = index[time[:-1] >= start]
    below = value[index] < level
    after = value[index + 1] >= level
    hits = index[below & after] if rising else index[~below & ~after]
    if hits.size == 0:
        raise FitError(f"the waveform never {'rises' if rising else 'falls'} through {level:g}")
    k = hits[0]
    share = (level - value[k]) / (value[k + 1] - value[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def late_share(freq, ratio, lowest_hz=1e3, highest_hz=1e8, points=201):
    """Share a and lag tau of ratio = a + (1 - a) / (1 + j w tau): a by least squares at each
    pole frequency of a log grid, the best pair kept."""
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if freq.size < 3 or freq.size != ratio.size:
        raise FitError("the response is missing")
    best = None
    for pole in np.geomspace(lowest_hz, highest_hz, points):
        late = 1 / (1 + 1j * freq / pole)
        basis = 1 - late
        share = np.real(np.vdot(basis, ratio - late)) / np.real(np.vdot(basis, basis))
        share = min(max(share, 0.0), 1.0)
        error = np.sum(np.abs(share * basis + late - ratio) ** 2)
        if best is None or error < best[0]:
            best = (error, share, pole)
    error, share, pole = best
    if math.sqrt(error / freq.size) > 0.05:
        raise FitError(f"the response misses a one-pole late share by {100 * math.sqrt(error / freq.size):.0f}% rms")
    return float(share), 1 / (2 * math.pi * pole)


def parallel_rc(freq, admittance):
    """Conductance and capacitance of admittance = g + j w c."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.size < 2 or freq.size != admittance.size:
        raise FitError("the admittance is missing")
    omega = 2 * np.pi * freq
    return float(np.mean(admittance.real)), float(np.sum(omega * admittance.imag) / np.sum(omega ** 2))


def series_rc(freq, admittance):
    """Resistance and capacitance of admittance = j w c / (1 + j w r c)."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.size < 2 or freq.size != admittance.size or np.any(admittance == 0):
        raise FitError("the admittance is missing")
    omega = 2 * np.pi * freq
    impedance = 1 / admittance
    elastance = -np.sum(impedance.imag / omega) / np.sum(1 / omega ** 2)
    if elastance <= 0:
        raise FitError("the admittance is not capacitive")
    return float(np.mean(impedance.real)), 1 / elastance


def softplus(x, scale):
    x = np.asarray(x, dtype=float)
    return np.where(x > 30 * scale, x, scale * np.log1p(np.exp(np.minimum(x, 30 * scale) / scale)))


def pass_current(vsg, vsd, k, vth, v_smooth, lam):
    """The model's pass device current, as written in rotlyn.va."""
    forward = softplus(vsg - vth, v_smooth)
    reverse = softplus(vsg - vth - vsd, v_smooth)
    return 0.5 * k * (forward ** 2 - reverse ** 2) * (1 + lam * np.abs(vsd))


def square_law(vsg, current, vsd, lam=0.0, window=(0.5e-3, 20e-3)):
    """k, vth and v_smooth of the smooth square law over the window of current, by least
    relative error: k by least squares at each (vth, v_smooth) of a fixed grid, refined twice."""
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    use = (current >= window[0]) & (current <= window[1])
    if np.count_nonzero(use) < 5:
        raise FitError("too few points of the pass device's sweep inside the current window")
    vsg = vsg[use]
    current = current[use]
    root = np.sqrt(current)
    slope, intercept = np.polyfit(vsg, root, 1)
    if slope <= 0:
        raise FitError("the pass device's current does not rise with its gate drive")
    vth_guess = -intercept / slope
    best = None
    vth_span, smooth_span = 0.3, (0.005, 0.15)
    center = vth_guess
    for _ in range(3):
        for vth in np.linspace(center - vth_span, center + vth_span, 61):
            for v_smooth in np.geomspace(*smooth_span, 25):
                shape = pass_current(vsg, vsd, 1.0, vth, v_smooth, lam) / current
                k = np.sum(shape) / np.sum(shape ** 2)
                error = np.sum((k * shape - 1) ** 2)
                if best is None or error < best[0]:
                    best = (error, k, vth, v_smooth)
        center = best[2]
        vth_span /= 10
        smooth_span = (best[3] / 1.5, best[3] * 1.5)
    error, k, vth, v_smooth = best
    if math.sqrt(error / vsg.size) > 0.1:
        raise FitError(f"the square law misses the pass device by {100 * math.sqrt(error / vsg.size):.0f}% rms")
    return float(k), float(vth), float(v_smooth)


def erlang3_tau(t_edge, t_half):
    """Time constant of three equal lags whose output reaches half its final value t_half - t_edge after the edge."""
    if t_half <= t_edge:
        raise FitError("the reference reached half its value before its enable")
    return (t_half - t_edge) / ERLANG3_MEDIAN


def erlang3_fraction(delay, tau):
    x = delay / tau
    return 1 - math.exp(-x) * (1 + x + x * x / 2)


def hysteresis_width(hysteresis):
    """Width of tanh(u / width + 2 s) whose two folds lie hysteresis apart."""
    if hysteresis <= 0:
        raise FitError("the comparator shows no hysteresis")
    state = math.sqrt(1 - 1 / PG_FEEDBACK)
    half = PG_FEEDBACK * state - math.atanh(state)
    return hysteresis / (2 * half)


def comparator_state(time, drive, center, width, tau):
    """The model's comparator state on a uniform time grid, by forward Euler from its low state."""
    dt = time[1] - time[0]
    if not 0 < dt < tau:
        raise FitError("the comparator's time step is not below its lag")
    state = np.empty(time.size)
    state[0] = -1.0
    gain = dt / tau
    for k in range(1, time.size):
        target = math.tanh((drive[k] - center) / width + PG_FEEDBACK * state[k - 1])
        state[k] = state[k - 1] + gain * (target - state[k - 1])
    return state


def comparator_events(time, drive, output, level, ramp_start, step_time):
    """Input at the rising and the falling crossing on the triangle, and the delay after the step."""
    t_rise = crossing(time, output, level, start=ramp_start)
    t_fall = crossing(time, output, level, start=t_rise, rising=False)
    if t_fall >= step_time:
        raise FitError("the comparator did not fall on the triangle")
    rise = float(np.interp(t_rise, time, drive))
    fall = float(np.interp(t_fall, time, drive))
    if not fall < rise:
        raise FitError(f"the comparator falls at {fall:g} V, not below its rise at {rise:g} V")
    return rise, fall, crossing(time, output, level, start=step_time) - step_time


# block runs

COMMON_OPTIONS = ".options method=gear reltol=1e-4 rshunt=1e12"


def reference_run(run_dir, settings):
    """Power-up of the whole regulator at 1 mA: VREF's start-up, the run output, the soft-start
    and the bias and gate levels that the other block runs reuse."""
    body = f"""
.include {ROOT / 'spice/rotlyn_analog.spice'}
.include {ROOT / 'benches/enables.inc'}
vvin vin_src 0 pwl(0 0 0.2u {{vdd}})
rvin vin_src vin 0.1
vao ao_src 0 pwl(0 0 0.2u {{vdd_ao}})
rao ao_src vdd_ao 1
xen vdd_ao 0 en_bias en_amp en_pass discharge enables ton=1u
xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp rotlyn_analog
bload vout 0 i = 1e-3 * v(vout) / 1.2
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16
.save v(en_bias) v(vout) v(xdut.xtop.vref) v(xdut.xtop.run) v(xdut.xtop.pass_on) v(xdut.xtop.xea.ss_ref) v(xdut.xtop.xstartup.n0)
.tran 20n 20u

.control
run
let vref = v(xdut.xtop.vref)
let run_out = v(xdut.xtop.run)
let pass_on = v(xdut.xtop.pass_on)
let soft = v(xdut.xtop.xea.ss_ref)
let bias = v(xdut.xtop.xstartup.n0)
set wr_singlescale
set wr_vecnames
wrdata reference.dat en_bias vref run_out pass_on soft bias vout
.endc
"""
    run_deck(run_dir, "reference", "* reference start-up and soft-start of the whole regulator", body, settings)
    columns = columns_of(run_dir / "reference.dat")
    time = columns["time"]
    end = time >= time[-1] - 1e-6
    if np.count_nonzero(end) < 2:
        raise FitError("reference.dat ends too early")
    vref0 = float(np.mean(columns["vref"][end]))
    vin = settings["vdd"]

    t_enable = crossing(time, columns["en_bias"], 0.5 * settings["vdd_ao"])
    t_half = crossing(time, columns["vref"], 0.5 * vref0, start=t_enable)
    tau_ref = erlang3_tau(t_enable, t_half)
    t_run = crossing(time, columns["run_out"], 0.5 * vin, start=t_enable)
    # a release long after VREF has settled would put the model's threshold at VREF itself,
    # where the lags approach it too slowly, so the fraction stops at 0.99
    run_fraction = min(erlang3_fraction(t_run - t_enable, tau_ref), 0.99)

    t_pass = crossing(time, columns["pass_on"], 0.5 * vin, start=t_run)
    soft_final = float(np.mean(columns["soft"][end]))
    t_soft = crossing(time, columns["soft"], (1 - math.exp(-1)) * soft_final, start=t_pass)
    return {
        "vref0": vref0,
        "tau_ref": tau_ref,
        "run_fraction": run_fraction,
        "tau_soft": t_soft - t_pass,
        "bias_gate": float(np.mean(columns["bias"][end])),
        "vout": float(np.mean(columns["vout"][end])),
    }


def pass_run(run_dir, settings, vout):
    """The pass stage alone: drain current against gate drive, its capacitances and output
    conductance at the middle of the step, the divider, the discharge switch and the gate pull-up,
    and the output capacitor."""
    vin = settings["vdd"]
    body = f"""
vvin vin 0 {vin}
vg g 0 {vin - 0.8}
vvo o 0 {vout}
ven en 0 {vin}
venb en_b 0 0
vdis dis 0 0
xpass vin 0 g o fb pgtap en en_b dis pass_stage
vcap c 0 {vout}
xcout c 0 output_cap
{COMMON_OPTIONS}

.control
dc vg {vin - 0.2} {vin - 1.8} -0.01
let vsg = {vin} - v(g)
let id = -i(vvin)
set wr_singlescale
set wr_vecnames
wrdata pass_dc.dat vsg id
.endc
"""
    run_deck(run_dir, "pass_dc", "* pass device against gate drive", body, settings)
    sweep = columns_of(run_dir / "pass_dc.dat")
    vsd = vin - vout

    middle = 1e-3 * sum(STEP_LOAD_MA) / 2
    vsg = np.asarray(sweep["vsg"])
    current = np.asarray(sweep["id"])
    order = np.argsort(vsg)
    vsg_middle = float(np.interp(middle, current[order], vsg[order]))

    body = f"""
vvin vin 0 {vin}
vg g 0 {vin - vsg_middle} ac 0
vvo o 0 {vout} ac 0
ven en 0 {vin}
venb en_b 0 0
vdis dis 0 0
xpass vin 0 g o fb pgtap en en_b dis pass_stage
vcap c 0 {vout} ac 1
xcout c 0 output_cap
{COMMON_OPTIONS}

.control
op
let id_middle = vvin#branch
echo "id_middle = $&id_middle"
set wr_singlescale
set wr_vecnames
ac dec 5 10k 1meg
let y_cap = -i(vcap)
wrdata pass_cap.dat y_cap
alter vcap ac = 0
alter vg ac = 1
ac dec 5 10k 1meg
let y_gate = -i(vg)
let y_miller = i(vvo)
wrdata pass_gate.dat y_gate y_miller
alter vg ac = 0
alter vvo ac = 1
ac dec 5 10k 1meg
let y_out = -i(vvo)
wrdata pass_out.dat y_out

* gate off: divider alone
alter vg dc = {vin}
op
let divider_current = vvo#branch
echo "divider_current = $&divider_current"
let fb_level = v(fb)
echo "fb_level = $&fb_level"
let pg_level = v(pgtap)
echo "pg_level = $&pg_level"
alter vdis dc = {settings['vdd_ao']}
op
let discharge_current = vvo#branch
echo "discharge_current = $&discharge_current"
alter vdis dc = 0
alter ven dc = 0
alter venb dc = {vin}
alter vg dc = {vin - 0.1}
op
let pullup_current = vg#branch
echo "pullup_current = $&pullup_current"
.endc
"""
    text = run_deck(run_dir, "pass_ac", "* pass stage and output capacitor at the middle of the step", body, settings)
    values = read_values(text, ["id_middle", "divider_current", "fb_level", "pg_level",
                                "discharge_current", "pullup_current"])
    gate = columns_of(run_dir / "pass_gate.dat")
    out = columns_of(run_dir / "pass_out.dat")
    cap = columns_of(run_dir / "pass_cap.dat")

    _, c_gate = parallel_rc(gate["frequency"], gate["y_gate"])
    c_gd = parallel_rc(gate["frequency"], gate["y_miller"])[1]
    g_out, c_vout = parallel_rc(out["frequency"], out["y_out"])
    _, c_cap = parallel_rc(cap["frequency"], cap["y_cap"])
    if min(c_gate, c_gd, c_vout, c_cap) <= 0:
        raise FitError("a capacitance of the pass stage came out negative")

    divider_current = -values["divider_current"]
    r_div = vout / divider_current
    discharge_current = -values["discharge_current"] - divider_current
    id_middle = -values["id_middle"]
    g_pass = g_out - 1 / r_div
    lam = g_pass / (id_middle - g_pass * vsd)
    if lam < 0:
        raise FitError("the pass device's output conductance came out negative")
    k, vth, v_smooth = square_law(sweep["vsg"], sweep["id"], vsd, lam)
    return {
        "k_pass": k,
        "vth_pass": vth,
        "v_smooth": v_smooth,
        "lambda_pass": lam,
        "c_gs": c_gate - c_gd,
        "c_gd": c_gd,
        "r_pullup": 0.1 / abs(values["pullup_current"]),
        "r_div": r_div,
        "beta_fb": values["fb_level"] / vout,
        "beta_pg": values["pg_level"] / vout,
        "c_out": c_cap + c_vout - c_gd,
        "r_discharge": vout / discharge_current,
        "gate_middle": vin - vsg_middle,
    }


def amplifier_run(run_dir, settings, reference, gate_level, vout):
    """The error amplifier with its output held at the pass gate's level for the middle of
    the step: transconductance and its pole, output admittance, the Miller path from VOUT
    through Cc, the largest output current and the output swing."""
    vin = settings["vdd"]
    vref0 = reference["vref0"]
    sink = bias_copy(settings["netlist"], "xsink", "ib_ea", "n0")
    body = f"""
vvin vin 0 {vin}
vn0 n0 0 {reference['bias_gate']}
{sink}
vfb fb 0 {vref0} ac 0
vref ref 0 {vref0}
vvo o 0 {vout} ac 0
vg gsrc 0 {gate_level} ac 0
rg gsrc g 1m
ven en 0 {vin}
venb en_b 0 0
xea vin 0 fb ref o g ib_ea en en_b en en_b error_amp
{COMMON_OPTIONS}

.control
op
let balance = vg#branch
echo "balance = $&balance"
set wr_singlescale
set wr_vecnames
alter vfb ac = 1
ac dec 10 1k 10meg
let gm = i(vg)
wrdata amp_gm.dat gm
alter vfb ac = 0
alter vg ac = 1
ac dec 10 1k 10meg
let y_out = -i(vg)
wrdata amp_out.dat y_out
alter vg ac = 0
alter vvo ac = 1
ac dec 10 1k 10meg
let y_miller = i(vg)
wrdata amp_miller.dat y_miller

alter vfb dc = {vref0 + 0.1}
op
let source_max = vg#branch
echo "source_max = $&source_max"
alter vfb dc = {vref0 - 0.1}
op
let sink_max = vg#branch
echo "sink_max = $&sink_max"
alter rg resistance = 1e12
op
let gate_low = v(g)
echo "gate_low = $&gate_low"
alter vfb dc = {vref0 + 0.1}
op
let gate_high = v(g)
echo "gate_high = $&gate_high"
.endc
"""
    text = run_deck(run_dir, "amp", "* error amplifier at the pass gate's level", body, settings)
    values = read_values(text, ["balance", "source_max", "sink_max", "gate_low", "gate_high"])
    return amplifier_fit(columns_of(run_dir / "amp_gm.dat"), columns_of(run_dir / "amp_out.dat"),
                         columns_of(run_dir / "amp_miller.dat"), values, vin, gate_level)


def amplifier_fit(gm_data, out, miller, values, vin, gate_level):
    """Parameters of the amplifier from its transconductance, output admittance and Miller
    admittance sweeps, its output current at zero input with the gate at gate_level, and its
    operating points at full drive."""
    frequency = gm_data["frequency"]
    if frequency.size != miller["frequency"].size or np.any(frequency != miller["frequency"]):
        raise FitError("the amplifier's sweeps do not share their frequencies")
    band = frequency <= 3e6
    r_casc, cc = series_rc(frequency[band], miller["y_miller"][band])
    gm = float(np.mean(gm_data["gm"][frequency <= 2e3].real))
    if gm <= 0:
        raise FitError("the amplifier's output falls as FB rises, so the loop would not regulate")
    ratio = gm_data["gm"] * (1 + 2j * math.pi * frequency * r_casc * cc) / gm
    band = frequency <= 1e6
    gm_fast, tau_mirror = late_share(frequency[band], ratio[band])

    low = out["frequency"] <= 3e4
    g_out, c_ea = parallel_rc(out["frequency"][low], out["y_out"][low])
    if g_out <= 0 or c_ea < 0:
        raise FitError("the amplifier's output admittance is not a conductance with a capacitance")
    if values["source_max"] <= 0 or values["sink_max"] >= 0:
        raise FitError("the amplifier's largest output currents have the wrong signs")
    return {
        "gm": gm,
        "v_offset": (values["balance"] + gate_level * g_out) / gm,
        "gm_fast": gm_fast,
        "tau_mirror": tau_mirror,
        "ro": 1 / g_out,
        "c_ea": c_ea,
        "cc": cc,
        "r_casc": r_casc,
        "i_source_max": values["source_max"],
        "i_sink_max": -values["sink_max"],
        "v_top": max(vin - values["gate_high"], 0.0),
        "v_bottom": max(values["gate_low"], 0.0),
    }


def comparator_run(run_dir, settings, reference):
    """The power-good comparator on a slow triangle of its tap around VREF, then an input step."""
    vin = settings["vdd"]
    vref0 = reference["vref0"]
    sink = bias_copy(settings["netlist"], "xsink", "ib_pg", "n0")
    span = 0.015
    overdrive = 0.01
    body = f"""
vvin vin 0 {vin}
vao vdd_ao 0 {{vdd_ao}}
vn0 n0 0 {reference['bias_gate']}
{sink}
vref ref 0 {vref0}
vtap tap_src 0 pwl(0 {vref0 - span} 5u {vref0 - span} 35u {vref0 + span} 65u {vref0 - span} 70u {vref0 - span} 70.01u {vref0 + overdrive} 75u {vref0 + overdrive})
rtap tap_src tap 10k
ven en 0 {vin}
venb en_b 0 0
xpg vin 0 vdd_ao tap ref ib_pg en en_b cmp power_good
xload buffered cmp vdd_ao 0 sg13g2_buf_1
{COMMON_OPTIONS}
.tran 10n 75u

.control
run
let input = v(tap) - {vref0}
set wr_singlescale
set wr_vecnames
wrdata comparator.dat input cmp
.endc
"""
    run_deck(run_dir, "comparator", "* power-good comparator thresholds and delay", body, settings)
    return comparator_fit(columns_of(run_dir / "comparator.dat"), 0.5 * settings["vdd_ao"], 5e-6, 70e-6 + 5e-9)


def comparator_fit(columns, half, ramp_start, step_time, rounds=12):
    """Centre, width and lag of the model's comparator, adjusted until the model shows the
    measured thresholds on the triangle and the measured delay after the input step. The
    ramp's own delay would otherwise widen the hysteresis."""
    time = np.asarray(columns["time"], dtype=float)
    drive = np.asarray(columns["input"], dtype=float)
    rise, fall, delay = comparator_events(time, drive, columns["cmp"], half, ramp_start, step_time)
    if delay <= 0:
        raise FitError("the comparator switched before its input step")
    grid = np.arange(time[0], time[-1], 2e-9)
    grid_drive = np.interp(grid, time, drive)
    center = 0.5 * (rise + fall)
    width = hysteresis_width(rise - fall)
    tau = delay
    for _ in range(rounds):
        state = comparator_state(grid, grid_drive, center, width, max(tau, 4e-9))
        model_rise, model_fall, model_delay = comparator_events(grid, grid_drive, state, 0.0, ramp_start, step_time)
        center += 0.5 * (rise + fall) - 0.5 * (model_rise + model_fall)
        width *= (rise - fall) / (model_rise - model_fall)
        tau *= delay / model_delay
    state = comparator_state(grid, grid_drive, center, width, max(tau, 4e-9))
    model_rise, model_fall, model_delay = comparator_events(grid, grid_drive, state, 0.0, ramp_start, step_time)
    if abs(model_rise - rise) > 0.2e-3 or abs(model_fall - fall) > 0.2e-3 or abs(model_delay / delay - 1) > 0.05:
        raise FitError("the comparator model does not settle on the measured thresholds and delay")
    return {"pg_center": center, "pg_width": width, "tau_pg": max(tau, 4e-9)}


# model card

PARAMETER_ORDER = [
    "vref0", "tau_ref", "run_fraction", "tau_soft",
    "gm", "v_offset", "gm_fast", "tau_mirror", "i_source_max", "i_sink_max",
    "ro", "c_ea", "cc", "r_casc", "v_top", "v_bottom",
    "k_pass", "vth_pass", "v_smooth", "lambda_pass", "c_gs", "c_gd", "r_pullup",
    "r_div", "beta_fb", "beta_pg", "c_out", "r_discharge",
    "pg_center", "pg_width", "tau_pg",
]


def model_card(parameters, corner):
    missing = [name for name in PARAMETER_ORDER if name not in parameters]
    if missing:
        raise FitError(f"no fitted value of {', '.join(missing)}")
    lines = [f"* generated by model/fit.py from block runs at corner {corner}",
             f".model {CARD_NAME} rotlyn ("]
    lines += [f"+ {name}={parameters[name]:.6g}" for name in PARAMETER_ORDER]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def fit_parameters(run_dir, settings):
    reference = reference_run(run_dir, settings)
    passing = pass_run(run_dir, settings, reference["vout"])
    amplifier = amplifier_run(run_dir, settings, reference, passing["gate_middle"], reference["vout"])
    comparator = comparator_run(run_dir, settings, reference)
    parameters = {**reference, **passing, **amplifier, **comparator}
    return {name: parameters[name] for name in PARAMETER_ORDER}


def fit_model(run_dir):
    """Run the block simulations of the corner named by the SIGNOFF_* environment in run_dir,
    write run_dir/rotlyn_fit.lib and return its path. Raises FitError on a failed simulation
    or a missing measurement."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    settings = corner_settings()
    parameters = fit_parameters(run_dir, settings)
    card = run_dir / f"{CARD_NAME}.lib"
    card.write_text(model_card(parameters, settings["corner"]))
    return card


# load step on the model and the transistors

def step_deck(kind, card=None):
    """benches/step.sp with the transistors or the model as its device, saving both waveforms."""
    lines = project_deck(ROOT / "benches/step.sp")
    deck = []
    for line in lines[1:]:
        words = line.split()
        if kind == "model" and words and words[0] == "xdut":
            line = f"nreg vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp {CARD_NAME}"
            deck.append(f".include {card}")
        elif kind == "model" and words and words[0].lower() == ".include" and words[1].endswith("rotlyn_analog.spice"):
            continue
        elif words and words[0].lower() == ".endc":
            deck += ["set wr_singlescale", "set wr_vecnames", f"wrdata step_{kind}.dat vout cmp"]
        deck.append(line)
    return "\n".join(line for line in deck if line.strip().lower() != ".end")


def step_run(run_dir, settings, kind, card=None):
    text = run_deck(run_dir, f"step_{kind}", f"* load step 1 to 10 mA on the {kind}", step_deck(kind, card),
                    settings, netlist=kind == "transistor")
    columns_of(run_dir / f"step_{kind}.dat")
    return read_values(text, ["undershoot_mv"])["undershoot_mv"]


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not run_dir.is_dir():
        raise FitError("SIGNOFF_DIR is not a folder")
    settings = corner_settings()
    card = fit_model(run_dir)
    print(card.read_text())
    model = step_run(run_dir, settings, "model", card)
    transistor = step_run(run_dir, settings, "transistor")
    if transistor <= 0:
        raise FitError(f"the transistor undershoot is {transistor:g} mV")
    print(f"model_undershoot_mv = {model:.3f}")
    print(f"transistor_undershoot_mv = {transistor:.3f}")
    print(f"undershoot_error_pct = {100 * abs(model - transistor) / transistor:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
