#!/usr/bin/env python3
import csv
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import results_table  # noqa: E402

LIMIT_FILES = ["signoff/rotlyn.limits.toml", "signoff/rotlyn.toml"]
CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
LOADS = ["0", "100u", "1m", "10m"]

# kit rule MIM.gR, IHP SG13G2 Open Source Layout Rules, section 6.11
MIM_CHIP_UM2 = 174800.0

# footprint allowances for the undrawn blocks, in um
MOS_GROW = 0.6
RES_GROW_W = 0.8
RES_GROW_L = 1.6
MIM_GROW = 1.8
WIRING = 1.3

ROWS = [
    ("regulation_typical", "Output voltage, typical corner"),
    ("vout_accuracy", "Output voltage, VIN 2.0 to 3.3 V, 0.1 to 10 mA, no mismatch"),
    ("vout_sigma", "Output voltage sigma from mismatch, typical corner"),
    ("vout_total", "Output voltage, mean minus and plus 3 sigma, typical corner"),
    ("phase_margin", "Loop phase margin, 0 to 10 mA"),
    ("loop_gain_margin", "Loop gain margin, 0 to 10 mA"),
    ("undershoot", "Undershoot, load step 1 to 10 mA in 1 us"),
    ("line_step_vout_min", "Lowest VOUT, VIN steps 2.0 to 3.3 V and back in 1 us"),
    ("line_step_vout_max", "Highest VOUT, VIN steps 2.0 to 3.3 V and back in 1 us"),
    ("psrr", "PSRR at 10 kHz, 10 mA"),
    ("ground_current", "Ground current, no load"),
    ("powerdown_current", "VIN current in power-down, 85 C"),
    ("supply_order_current", "VIN current with VDD_AO absent"),
    ("wakeup_time", "Wake-up, EN to VOUT within 2% and PG high"),
    ("wakeup_overshoot", "VOUT peak during wake-up"),
    ("rewake_time", "Second wake-up, EN low for 3 us and high again"),
    ("rewake_overshoot", "VOUT peak during the second wake-up"),
    ("bandgap_startup", "Reference start-up to within 1%"),
    ("bandgap_startup_final", "Reference voltage VREF"),
    ("vref_tempco", "VREF temperature coefficient, -20 to 85 C, box method"),
    ("model_undershoot_agreement", "Model undershoot against the transistors"),
]


class DatasheetError(Exception):
    pass


def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} is not a signoff values table")
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {number} has {len(fields)} fields")
        name, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number}: {value} is not finite")
        rows.setdefault(name, []).append((where, number_value, unit))
    return rows


def read_dat(path, names):
    try:
        columns = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from error
    header = list(columns)
    if header != list(names):
        raise DatasheetError(f"{path} has columns {header}, not {list(names)}")
    if len(columns[header[0]]) < 2:
        raise DatasheetError(f"{path} has fewer than two points")
    return columns


def corner_of(where):
    match = re.match(r"[A-Za-z0-9]+", where)
    if not match:
        raise DatasheetError(f"no corner in {where!r}")
    return match.group(0)


def need(rows, name):
    if name not in rows:
        raise DatasheetError(f"row {name} is not in values.csv")
    return rows[name]


def read_limits():
    specs, corners = {}, []
    for name in LIMIT_FILES:
        with open(ROOT / name, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
        corners.extend(data.get("corner", []))
    return specs, corners


def view_of(spec):
    return results_table.VIEW.get(spec["figure"].split(".")[0], results_table.EXTRACTED)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}" if abs(value) >= 1e-3 else f"{value:.3g}"


def characteristic(rows, spec):
    values = need(rows, spec["name"])
    corners = {corner_of(where) for where, _, _ in values}
    typical = [value for where, value, _ in values if corner_of(where) == "tt"]
    every = [value for _, value, _ in values]
    low, mid, high = "", "", ""
    if typical:
        mid = number(statistics.median(typical))
    if len(corners) > 1 or len(every) > 1:
        low, high = number(min(every)), number(max(every))
    elif "tt" not in corners:
        if "max" in spec:
            high = number(every[0])
        else:
            low = number(every[0])
    return low, mid, high, values[0][2]


def run_commit(run):
    try:
        done = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no git commit holds {run}") from error
    return done.stdout.strip()


def rtl_parameters(path):
    text = Path(path).read_text()
    found = {}
    for name in ("OFF_CYCLES", "BIAS_CYCLES", "RAMP_CYCLES", "PG_FALL"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise DatasheetError(f"{path} sets no {name}")
        found[name] = int(match.group(1))
    return found


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise DatasheetError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def device_areas(netlist):
    """Footprint and MIM area of one schematic netlist, in um2."""
    footprint, mim = 0.0, 0.0
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        model = next((field for field in fields[1:] if "=" not in field and field.startswith(
            ("sg13_", "rppd", "rhigh", "rsil", "cap_cmim", "npn13G2"))), None)
        if model is None:
            continue
        if "w" not in params or "l" not in params:
            raise DatasheetError(f"{netlist}: {fields[0]} has no w and l")
        width = spice_number(params["w"]) * 1e6
        length = spice_number(params["l"]) * 1e6
        if model.startswith("sg13_"):
            fingers = int(params.get("ng", "1"))
            footprint += fingers * (width / fingers + MOS_GROW) * (length + MOS_GROW)
        elif model == "cap_cmim":
            mim += width * length
            footprint += (width + MIM_GROW) * (length + MIM_GROW)
        elif model.startswith("npn"):
            raise DatasheetError(f"{netlist} holds an npn outside the drawn core")
        else:
            footprint += (width + RES_GROW_W) * (length + RES_GROW_L)
    return footprint, mim


def instance_counts(top):
    counts = {}
    for line in Path(top).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "=" not in fields[-1]:
            counts[fields[-1]] = counts.get(fields[-1], 0) + 1
    return counts


def area(run):
    report = run.parent / "bandgap_core" / "report.json"
    try:
        core = json.loads(report.read_text())["figures"]["bandgap_core.area_um2"]
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"no drawn core area in {report}") from error

    counts = instance_counts(ROOT / "spice" / "rotlyn_analog.spice")
    blocks = []
    mim_total = 0.0
    for cell, count in sorted(counts.items()):
        if cell in ("rotlyn_core", "bandgap_core"):
            continue
        netlist = run / "netlists" / f"{cell}.schematic.spice"
        if not netlist.is_file():
            raise DatasheetError(f"{netlist} is missing")
        footprint, mim = device_areas(netlist)
        mim_total += count * mim
        grow = 1.0 if cell == "output_cap" else WIRING
        blocks.append((cell, count, count * footprint * grow))

    flow = run / "spec" / "seq_flow" / "tt" / "orfs" / "logs" / "ihp-sg13g2" / "rotlyn_seq" / "base"
    try:
        sequencer = json.loads((flow / "2_1_floorplan.json").read_text())["floorplan__design__die__area"]
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"no sequencer die area in {flow}") from error
    return core, blocks, sequencer, mim_total


def post_times(post, bench):
    """The times, in us, that follow the bench's name in its post command."""
    words = post.split()
    if bench not in words:
        raise DatasheetError(f"the post command {post!r} does not name {bench}")
    try:
        times = [float(word) * 1e6 for word in words[words.index(bench) + 1:]]
    except ValueError:
        raise DatasheetError(f"the post command {post!r} holds a time that is not a number") from None
    if not times:
        raise DatasheetError(f"the post command {post!r} gives no time")
    return times


def bench_times(bench):
    with open(ROOT / "signoff" / "design" / "rotlyn.design.toml", "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for entry in benches:
        if entry["name"] == bench and "post" in entry:
            return post_times(entry["post"], bench)
    raise DatasheetError(f"no post command for bench {bench}")


def enable_edge(bench):
    """The enable edge that a bench's post script measures from, in us."""
    return bench_times(bench)[0]


def wake_times(times):
    """EN's first rise, its fall, its second rise and the run's end from the wake
    bench's post command, in us."""
    if len(times) != 4 or not times[0] < times[1] < times[2] < times[3]:
        raise DatasheetError(f"the wake bench's post command gives {times}, not EN's rise, fall, "
                             "second rise and the run's end in order")
    return times


def model_enable_edge(path):
    """EN's rising edge in the model's power-up run, in us."""
    try:
        columns = measure.read_wrdata(path)
        if "en" not in columns:
            raise measure.MeasureError(f"{path} has no en column")
        return measure.rise_time(columns["time"], columns["en"], 0.5 * max(columns["en"]), 0.0) * 1e6
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from error


def stamp(figure, text):
    figure.text(0.01, 0.01, f"generated by doc/datasheet.py; {text}", fontsize=6, color="grey")


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": "doc/datasheet.py (generated)"})
    plt.close(figure)


def plot_phase_margin(rows, spec, run_name, path):
    values = {where: value for where, value, _ in need(rows, "phase_margin")}
    figure, axes = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        margins = []
        for load in LOADS:
            key = f"{corner} iload={load}"
            if key not in values:
                raise DatasheetError(f"phase_margin has no value at {key}")
            margins.append(values[key])
        axes.plot(range(len(LOADS)), margins, "o-", color=COLOURS[corner], label=f"{corner}, extracted")
    axes.axhline(spec["min"], color="black", linestyle=":", label="specification")
    axes.set_xticks(range(len(LOADS)), ["0", "0.1", "1", "10"])
    axes.set_xlabel("load current (mA)")
    axes.set_ylabel("phase margin (deg)")
    axes.legend(fontsize=7)
    stamp(figure, f"{view_of(spec)}, loop bench, {run_name}")
    save(figure, path)


def plot_step(run, run_name, path):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        transistor = read_dat(folder / "step_transistor.dat", ["time", "vout", "cmp"])
        model = read_dat(folder / "step_model.dat", ["time", "vout", "cmp"])
        axes.plot(transistor["time"] * 1e6, transistor["vout"], color=COLOURS[corner],
                  label=f"{corner}, extracted core")
        axes.plot(model["time"] * 1e6, model["vout"], color=COLOURS[corner], linestyle="--",
                  label=f"{corner}, model")
    axes.set_xlim(19, 36)
    axes.set_ylim(1.15, 1.25)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.legend(fontsize=6, ncol=2)
    stamp(figure, f"model bench, spec/model/<corner> of {run_name}")
    save(figure, path)


def plot_wake(run, run_name, path, times):
    folders = sorted((run / "spec" / "wake").glob("*/wake.dat"))
    found = {corner_of(folder.parent.name) for folder in folders}
    if not set(CORNERS) <= found:
        raise DatasheetError(f"spec/wake of {run} lacks corners {sorted(set(CORNERS) - found)}")
    model_files = sorted((run / "spec" / "seq_bench").glob("*/wake_model.dat"))
    if len(model_files) != 1:
        raise DatasheetError(f"expected one seq_bench wake_model.dat in {run}, found {len(model_files)}")

    # each run from its own EN edge, since the two benches raise EN at different times
    rise, fall, rise_again, stop = wake_times(times)
    model_edge = model_enable_edge(model_files[0].parent / "seq_power_up.dat")

    figure, axes = plt.subplots(2, 2, figsize=(8, 4.2), sharex="col", sharey="row")
    (first_top, second_top), (first_bottom, second_bottom) = axes
    for path_dat in folders:
        name = path_dat.parent.name
        data = read_dat(path_dat, ["time", "vout", "pg"])
        style = "-" if name.endswith("_0") else "-."
        colour = COLOURS[corner_of(name)]
        label = name.replace("_iload_", ", ").replace("10m", "10 mA").replace(", 0", ", 0 mA") + ", extracted"
        time = data["time"] * 1e6
        first = time <= fall
        first_top.plot(time[first] - rise, data["vout"][first], style, color=colour, label=label)
        first_bottom.plot(time[first] - rise, data["pg"][first], style, color=colour)
        second = time >= fall
        second_top.plot(time[second] - rise_again, data["vout"][second], style, color=colour)
        second_bottom.plot(time[second] - rise_again, data["pg"][second], style, color=colour)
    model = read_dat(model_files[0], ["time", "vout", "pg"])
    time = model["time"] * 1e6 - model_edge
    first_top.plot(time, model["vout"], "--", color="black", label=f"model, {model_files[0].parent.name}")
    first_bottom.plot(time, model["pg"], "--", color="black")

    first_top.set_title("first enable", fontsize=8)
    second_top.set_title(f"second enable, {rise_again - fall:.0f} us after EN fell", fontsize=8)
    first_top.set_ylabel("VOUT (V)")
    first_bottom.set_ylabel("PG (V)")
    first_bottom.set_xlabel("time from EN rising (us)")
    second_bottom.set_xlabel("time from EN rising again (us)")
    first_bottom.set_xlim(-1, fall - rise)
    second_bottom.set_xlim(fall - rise_again, stop - rise_again)
    first_top.legend(fontsize=6, ncol=2, loc="upper left")
    stamp(figure, f"wake bench (extracted core) and seq_bench (model), {run_name}")
    save(figure, path)
    return model_files[0].parent.name


def plot_bg_start(run, run_name, path):
    figure, axes = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        data = read_dat(run / "spec" / "bg_start" / corner / "bg_start.dat", ["time", "vref"])
        axes.plot(data["time"] * 1e6, data["vref"], color=COLOURS[corner], label=f"{corner}, extracted")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF (V)")
    axes.legend(fontsize=7)
    stamp(figure, f"{results_table.EXTRACTED}, bg_start bench, {run_name}")
    save(figure, path)


def plot_vref_temperature(run, run_name, path):
    data = read_dat(run / "spec" / "bg_tc" / "tt" / "bg_tc.dat", ["temp-sweep", "v(vref)"])
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(data["temp-sweep"], data["v(vref)"] * 1e3, "o-", color=COLOURS["tt"], markersize=3,
              label="tt, extracted")
    axes.legend(fontsize=7)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    stamp(figure, f"{results_table.EXTRACTED}, bg_tc bench at tt, {run_name}")
    save(figure, path)


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def write(run, out):
    run = Path(run).resolve()
    if not (run / "spec" / "values.csv").is_file():
        raise DatasheetError(f"{run} holds no sign-off run; run `make test` (or `bash .ci/run`) first")
    commit = run_commit(run)
    run_name = f"CI run of {commit}"
    rows = read_values(run / "spec" / "values.csv")
    specs, corner_list = read_limits()
    steps = rtl_parameters(ROOT / "rtl" / "rotlyn_seq.sv")

    for name, _ in ROWS:
        if name not in specs:
            raise DatasheetError(f"no limit for row {name}")

    plot_phase_margin(rows, specs["phase_margin"], run_name, out / "datasheet_phase_margin.png")
    plot_step(run, run_name, out / "datasheet_load_step.png")
    wake_edges = wake_times(bench_times("wake"))
    wake_low = wake_edges[2] - wake_edges[1]
    model_folder = plot_wake(run, run_name, out / "datasheet_wake.png", wake_edges)
    plot_bg_start(run, run_name, out / "datasheet_bg_start.png")
    plot_vref_temperature(run, run_name, out / "datasheet_vref_temperature.png")

    characteristics = []
    for name, label in ROWS:
        spec = specs[name]
        low, mid, high, unit = characteristic(rows, spec)
        tag = " (stretch)" if spec.get("stretch") else ""
        characteristics.append([label, low, mid, high, unit, limit_text(spec) + tag, view_of(spec)])

    sigma = need(rows, "vout_sigma")[0][1]
    total = [value for _, value, _ in need(rows, "vout_total")]
    if len(total) != 2:
        raise DatasheetError("vout_total should hold the mean minus and plus 3 sigma")
    samples = sorted((run / "spec" / "dc").glob("tt_sample_*"))
    if not samples:
        raise DatasheetError(f"no mismatch samples in {run / 'spec' / 'dc'}")
    error_pct = max(abs(value - 1.2) for value in total) / 1.2 * 100
    corner_shift = max(abs(value - 1.2) for _, value, _ in need(rows, "vout_accuracy"))

    slack = {}
    for name in ("sequencer_setup_slack", "sequencer_hold_slack", "sequencer_route_violations"):
        slack[name] = need(rows, name)[0][1]

    core, blocks, sequencer, mim_total = area(run)
    estimate = core + sum(block[2] for block in blocks) + sequencer
    mim_share = mim_total / MIM_CHIP_UM2 * 100

    corners = []
    for corner in corner_list:
        corners.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                        f"{corner['params']['vdd_ao']:g}", f"{corner['temp']:g}"])

    off = steps["OFF_CYCLES"]
    bias = steps["BIAS_CYCLES"]
    ramp = steps["RAMP_CYCLES"]
    fall = steps["PG_FALL"]
    states = [
        ["OFF", "discharge", f"EN high, after at least {off} cycles in OFF"],
        ["BIAS", "en_bias", f"{bias} cycles"],
        ["AMP", "en_bias, en_amp", "1 cycle"],
        ["RAMP", "en_bias, en_amp, en_pass",
         f"comparator high for 2 cycles (PG rises), or {ramp} cycles with PG low"],
        ["ON", "en_bias, en_amp, en_pass, PG when good",
         f"EN low; PG falls after {fall} low comparator cycles and rises after 2 high ones"],
    ]

    area_rows = [["bandgap_core", "1", "drawn", f"{core:,.0f}"]]
    for cell, count, size in blocks:
        basis = "capacitor pitch" if cell == "output_cap" else "device footprints plus 30%"
        area_rows.append([cell, str(count), basis, f"{size:,.0f}"])
    area_rows.append(["rotlyn_seq", "1", "routed die of the flow", f"{sequencer:,.0f}"])
    area_rows.append(["total", "", "estimate", f"{estimate:,.0f}"])

    text = f"""\
.. generated by doc/datasheet.py from the {run_name}; rerun make datasheet to change it

rotlyn datasheet
================

rotlyn is a 1.2 V, 10 mA capless low-dropout regulator hard macro on IHP SG13G2. It
runs from VIN of 2.0 to 3.3 V over -20 to 85 C and needs no external capacitor,
because its output capacitor (about 200 pF of MIM) is on chip. A current-mode bandgap,
forced by a two-stage amplifier (a low-gain PMOS pair at the branch nodes ahead of a
degenerated folded cascode), sets the reference with no trim, and a 1 MHz sequencer in
the always-on 1.2 V domain brings the regulator up from full power-down in a fixed
order and reports power good.

Every figure on this page was generated from the {run_name}, folder
build/signoff/rotlyn. Each one names its bench and view: schematic, extracted (the
drawn bandgap core from its extraction, every other block from its schematic) or
model (the regulator's Verilog-A model).

Pins
----

{table(["Pin", "Direction", "Domain", "Function"], [
        ["VIN", "supply", "2.0 to 3.3 V", "input supply of the analog blocks"],
        ["VOUT", "output", "1.2 V", "regulated output, 0 to 10 mA"],
        ["VSS", "ground", "", "common ground"],
        ["VDD_AO", "supply", "1.08 to 1.32 V", "always-on supply of the sequencer, buffers and level shifters"],
        ["EN", "input", "VDD_AO", "asynchronous enable, low is full power-down"],
        ["CLK", "input", "VDD_AO", "1 MHz sequencer clock"],
        ["RST_N", "input", "VDD_AO", "asynchronous reset, active low"],
        ["PG", "output", "VDD_AO", "power good"],
    ])}

Operating conditions
--------------------

The regulator is specified for VIN of 2.0 to 3.3 V, VDD_AO of 1.08 to 1.32 V,
-20 to 85 C and load currents of 0 to 10 mA, with CLK at 1 MHz. It was simulated at
the following corners. Rows with their own conditions (VIN or load) run every
combination at every corner.

{table(["Corner", "MOS process", "VIN (V)", "VDD_AO (V)", "Temperature (C)"], corners)}

Electrical characteristics
--------------------------

Minimum and maximum are taken over every corner and condition of the row, and
typical is the tt corner (the median where tt has several conditions).

{table(["Parameter", "Min", "Typ", "Max", "Unit", "Specification limit", "View"], characteristics)}

Output accuracy
---------------

The total output accuracy, mismatch included, is 1.2 V ±5%. It is shown by the
mismatch run of the dc bench at the typical corner ({len(samples)} samples with fixed
seeds, folders spec/dc/tt_sample_N of the {run_name}), which gave a VOUT sigma of
{sigma * 1e3:.2f} mV. Its mean minus and plus 3 sigma span {min(total):.4f} to
{max(total):.4f} V, which is {error_pct:.2f}% from 1.2 V at worst. Without mismatch,
process, VIN, load and temperature move VOUT by at most {corner_shift * 1e3:.1f} mV
from 1.2 V over the corners (second row of the table above).

.. figure:: datasheet_phase_margin.png
   :width: 60%

   Loop phase margin against load at every corner (extracted, loop bench, {run_name}).

.. figure:: datasheet_load_step.png
   :width: 80%

   VOUT during the 1 to 10 mA load step at every corner, transistors with the
   extracted core (solid) beside the model fitted at the same corner (dashed),
   model bench, {run_name}.

Start-up and sequencer
----------------------

EN and the comparator output are synchronised to CLK by two flip-flops each. From
OFF the sequencer steps through the following states, one clock a step.

{table(["State", "Outputs high", "Leaves after"], states)}

EN low returns the sequencer to OFF at once, with or without a clock, and RST_N
forces OFF. A RAMP time-out enters ON with PG low, and PG then rises once the
comparator has been high for 2 cycles. With a 1 MHz clock one cycle is 1 us, and
the wake-up time in the table above counts from EN to VOUT within 2% with PG high.

The sequencer was synthesised, placed and routed with OpenROAD (seq_flow bench) and
timed at the slow and fast corners with a 5% derate. Its worst setup slack is
{slack["sequencer_setup_slack"]:.3g} ns and its worst hold slack
{slack["sequencer_hold_slack"]:.3g} ns, and detailed routing left
{slack["sequencer_route_violations"]:.0f} violations.

.. figure:: datasheet_wake.png
   :width: 80%

   Wake-up at every corner at 0 and 10 mA (extracted, wake bench) and the model's
   own wake-up (seq_bench bench, folder {model_folder}), each from its own EN edge,
   {run_name}. On the right, the same runs from EN's second rising edge, after EN
   had been low for {wake_low:.0f} us.

.. figure:: datasheet_bg_start.png
   :width: 60%

   VREF at every corner, en_bias rising at {enable_edge("bg_start"):.2f} us
   (extracted, bg_start bench, {run_name}).

.. figure:: datasheet_vref_temperature.png
   :width: 60%

   VREF against temperature at tt (extracted, bg_tc bench, {run_name}).

Power-down
----------

With EN low the pass device is held off with its gate at VIN, the output is
discharged through the discharge switch, and the bias is off. VIN current in this
state is given in the table above at the fast corner and 85 C. While VDD_AO is
absent, a clamp in the VIN domain holds every level shifter off, so VIN may come up
first without enabling anything.

Area
----

The bandgap core is drawn and covers {core:,.0f} um2, as reported by the sign-off of
bandgap_core in the same CI run. The other blocks are not drawn yet, and their area is an estimate from
the devices of their schematics, each grown by its contact and enclosure allowance,
with 30% added for wiring. The capacitor array is counted at its pitch.

{table(["Block", "Instances", "Basis", "Area (um2)"], area_rows)}

The macro's MIM totals {mim_total:,.0f} um2, which is {mim_share:.0f}% of the
recommended total MIM area for a chip (rule MIM.gR, {MIM_CHIP_UM2:,.0f} um2, in
section 6.11 of the IHP SG13G2 Open Source Layout Rules). A chip that holds rotlyn
has the remaining {100 - mim_share:.0f}% for its other MIM capacitors.

.. figure:: bandgap_core.png
   :width: 40%

   The drawn bandgap core, drawn from its GDS by layout/plot_core.py.

Integration
-----------

VOUT needs no capacitor outside the macro. VDD_AO must be present and CLK running
for a wake-up, and CLK must keep running while the regulator is on, because PG
follows the comparator only on clock edges. EN can be driven from any always-on
logic, since it is synchronised inside. PG is a VDD_AO signal. The MIM share above
must be counted in the chip's MIM budget.
"""
    (out / "datasheet.rst").write_text(text)


def build(run, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # nothing reaches the output folder unless every input was read
    with tempfile.TemporaryDirectory(dir=out) as scratch:
        write(run, Path(scratch))
        for path in sorted(Path(scratch).iterdir()):
            os.replace(path, out / path.name)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 doc/datasheet.py RUN_FOLDER [OUT_FOLDER]")
    out = sys.argv[2] if len(sys.argv) == 3 else ROOT / "doc"
    try:
        build(sys.argv[1], out)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
