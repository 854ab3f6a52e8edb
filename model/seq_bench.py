#!/usr/bin/env python3

import os
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fit import fit_model, log_errors  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

PERIOD = 1e-6
CLOCK_EDGE = 5e-9
CONTROL_EDGE = 20e-9

# asynchronous inputs change a quarter cycle after a rising edge, and the
# outputs after edge n are read 150 ns after it, before that change
EVENT = 0.25
SAMPLE = 0.15

OFF_MIN = 4
BIAS_CYCLES = 7
AMP_CYCLES = 1
SETTLE = 0.02

OUTPUTS = ("en_bias", "en_amp", "en_pass", "discharge", "pg")
COLUMNS = ("clk", "rst_n", "en", "cmp", "cmp_seq") + OUTPUTS + ("vout",)
STATES = {
    (0, 0, 0, 1, 0): "OFF",
    (1, 0, 0, 0, 0): "BIAS",
    (1, 1, 0, 0, 0): "AMP",
    (1, 1, 1, 0, 0): "RAMP",
    (1, 1, 1, 0, 1): "ON",
}



class BenchError(Exception):
    pass


# outputs to states

def logic_level(value, supply):
    """1 or 0 for a level in the top or bottom 30% of the supply, None in between."""
    if value >= 0.7 * supply:
        return 1
    if value <= 0.3 * supply:
        return 0
    return None


def decode(bits):
    """State shown by (en_bias, en_amp, en_pass, discharge, pg); ON with PG low shows as RAMP."""
    if None in bits:
        return "unknown " + "".join("x" if bit is None else str(bit) for bit in bits)
    return STATES.get(tuple(bits), "illegal " + "".join(str(bit) for bit in bits))


def run_lengths(labels):
    runs = []
    for label in labels:
        if runs and runs[-1][0] == label:
            runs[-1][1] += 1
        else:
            runs.append([label, 1])
    return [tuple(run) for run in runs]


def wake_problems(labels):
    """Problems of a wake-up read one label a cycle from the first edge after EN rose:
    OFF for at least 4 cycles, BIAS for 7, AMP for 1, then RAMP, which may end in ON."""
    runs = run_lengths(labels)
    if not runs:
        return ["no cycles to read"]
    expected = [("OFF", OFF_MIN, None), ("BIAS", BIAS_CYCLES, BIAS_CYCLES), ("AMP", AMP_CYCLES, AMP_CYCLES), ("RAMP", 1, None)]
    problems = []
    for index, (state, least, most) in enumerate(expected):
        if index >= len(runs):
            problems.append(f"the cycles read end before {state}")
            break
        label, count = runs[index]
        if label != state:
            problems.append(f"cycle {sum(run[1] for run in runs[:index]) + 1} after EN shows {label} where {state} was expected")
            break
        last = index == len(runs) - 1
        wanted = f"{least}" if least == most else f"at least {least}"
        if (count < least and not last) or (most is not None and count > most):
            problems.append(f"{state} lasted {count} cycles, expected {wanted}")
    for label, _ in runs[len(expected):]:
        if label not in ("ON", "RAMP"):
            problems.append(f"{label} after RAMP")
            break
    return problems


def crossings(time, value, threshold, rising):
    """Times at which value crosses threshold upwards (rising) or downwards, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


class Trace:
    def __init__(self, columns, supply):
        missing = [name for name in ("time",) + COLUMNS if name not in columns]
        if missing:
            raise MeasureError(f"the data holds no {', '.join(missing)}")
        self.time = np.asarray(columns["time"], dtype=float)
        if self.time.size < 2 or np.any(np.diff(self.time) < 0):
            raise MeasureError("the time of the run is missing or not increasing")
        self.columns = columns
        self.supply = supply

    def value(self, name, cycle):
        return float(np.interp(cycle * PERIOD, self.time, self.columns[name]))

    def label(self, edge):
        """State shown after rising edge number edge."""
        bits = [logic_level(self.value(name, edge + SAMPLE), self.supply) for name in OUTPUTS]
        return decode(bits)

    def labels(self, first, last):
        return [self.label(edge) for edge in range(first, last + 1)]

    def window(self, name, start, stop):
        """Every point of a signal from cycle start to cycle stop, with both ends interpolated."""
        inside = (self.time > start * PERIOD) & (self.time < stop * PERIOD)
        values = self.columns[name][inside]
        return np.concatenate(([self.value(name, start)], values, [self.value(name, stop)]))

    def held(self, name, start, stop, level):
        """Problem text if the signal crosses mid-supply against level between start and stop."""
        values = self.window(name, start, stop)
        half = 0.5 * self.supply
        if level and values.min() < half:
            return f"{name} fell to {values.min():.3f} V"
        if not level and values.max() > half:
            return f"{name} rose to {values.max():.3f} V"
        return None

    def off_problems(self, start, stop):
        """Problems if any enable or PG goes high, or discharge goes low, between two cycles."""
        problems = []
        for name in OUTPUTS:
            problem = self.held(name, start, stop, name == "discharge")
            if problem:
                problems.append(f"{problem} between {start * PERIOD * 1e6:.2f} and {stop * PERIOD * 1e6:.2f} us")
        return problems

    def final_vout(self, end):
        """VOUT averaged over the cycle before cycle end."""
        return float(np.mean(self.window("vout", end - 1.0, end)))


# stimulus

class Deck:
    def __init__(self, name, cycles, extra=""):
        self.name = name
        self.cycles = cycles
        self.extra = extra
        self.levels = {"rst_n": [(0.0, 0)], "en": [(0.0, 0)], "hold": [(0.0, 1)]}
        self.stopped = set()
        self.checks = []
        self.notes = []

    def set(self, signal, edge, level, delay=EVENT):
        """Drive signal to level at delay cycles after rising edge number edge."""
        changes = self.levels[signal]
        if edge + delay <= changes[-1][0]:
            raise BenchError(f"{self.name}: {signal} changes out of order at edge {edge}")
        changes.append((edge + delay, level))

    def stop_clock(self, first, last):
        """Leave out the rising edges first to last; the clock stays low."""
        self.stopped.update(range(first, last + 1))

    def check(self, name, function):
        self.checks.append((name, function))

    def pwl(self, signal, supply):
        points = []
        level = self.levels[signal][0][1]
        points.append((0.0, level * supply))
        for cycle, new in self.levels[signal][1:]:
            points.append((cycle * PERIOD, level * supply))
            points.append((cycle * PERIOD + CONTROL_EDGE, new * supply))
            level = new
        return format_pwl(points)

    def clock_pwl(self, supply):
        points = [(0.0, 0.0)]
        for edge in range(1, self.cycles):
            if edge in self.stopped:
                continue
            start = edge * PERIOD
            points += [(start, 0.0), (start + CLOCK_EDGE, supply),
                       (start + PERIOD / 2, supply), (start + PERIOD / 2 + CLOCK_EDGE, 0.0)]
        return format_pwl(points)

    def en_high_spans(self):
        """(rise, fall) of EN in cycles; the last one may end at the end of the run."""
        spans = []
        rise = None
        for cycle, level in self.levels["en"]:
            if level and rise is None:
                rise = cycle
            elif not level and rise is not None:
                spans.append((rise, cycle))
                rise = None
        if rise is not None:
            spans.append((rise, float(self.cycles)))
        return spans


def format_pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


# cases

def wake_up(deck, name, edge, length, delay=EVENT):
    """EN rises after edge; the sequence must run in order and reach PG within length cycles."""
    deck.set("en", edge, 1, delay)

    def run(trace):
        labels = trace.labels(edge + 1, edge + length)
        problems = wake_problems(labels)
        if "ON" not in labels:
            problems.append(f"PG not high within {length} cycles of EN")
        return problems

    deck.check(name, run)


def enable_low(deck, name, edge, state, cycles_low):
    """EN falls after edge in state; every output must go to OFF at once and stay there."""
    deck.set("en", edge, 0)

    def run(trace):
        problems = []
        before = trace.label(edge)
        if before != state:
            problems.append(f"outputs before EN fell show {before}, expected {state}")
        problems += trace.off_problems(edge + EVENT + 0.1, edge + cycles_low + EVENT - 0.05)
        return problems

    deck.check(name, run)


def pg_after_settle(deck):
    """Every PG rise, and every cycle read with PG high, needs VOUT within 2% of the value
    it ends at before EN falls."""

    def run(trace):
        problems = []
        for rise, fall in deck.en_high_spans():
            final = trace.final_vout(fall - 0.05)
            band = SETTLE * abs(final)
            start, stop = rise * PERIOD, fall * PERIOD
            inside = (trace.time >= start) & (trace.time <= stop)
            half = 0.5 * trace.supply
            for time in crossings(trace.time[inside], trace.columns["pg"][inside], half, True):
                vout = float(np.interp(time, trace.time, trace.columns["vout"]))
                if abs(vout - final) > band:
                    problems.append(f"PG rose at {time * 1e6:.2f} us with VOUT {vout:.4f} V, final {final:.4f} V")
            for edge in range(int(np.ceil(rise)), int(np.floor(fall))):
                if trace.value("pg", edge + SAMPLE) > half:
                    vout = trace.value("vout", edge + SAMPLE)
                    if abs(vout - final) > band:
                        problems.append(f"PG high at {(edge + SAMPLE):.2f} us with VOUT {vout:.4f} V, final {final:.4f} V")
        return problems

    deck.check("pg_after_settle", run)


def pg_after_two_high_cycles(deck):
    """PG may rise on edge n only if the comparator was high at edges n - 3 and n - 2,
    which the synchroniser hands on as two high cycles."""

    def run(trace):
        problems = []
        half = 0.5 * trace.supply
        for time in crossings(trace.time, trace.columns["pg"], half, True):
            edge = int(np.floor(time / PERIOD))
            if time / PERIOD - edge > 0.1:
                problems.append(f"PG rose at {time * 1e6:.3f} us, not on a clock edge")
                continue

            # a comparator edge within 20 ns of a clock edge may count either way
            for number in (edge - 3, edge - 2):
                if trace.window("cmp_seq", number - 0.02, number + 0.02).max() < half:
                    problems.append(f"PG rose on edge {edge} with the comparator low at edge {number}")
                    break
        return problems

    deck.check("pg_after_two_high_cycles", run)


def power_up_deck():
    deck = Deck("power_up", 45, extra="wrdata wake_model.dat vout pg")
    deck.set("rst_n", 2, 1)

    def reset(trace):
        return trace.off_problems(0.5, 5.2)

    deck.check("reset_off", reset)
    wake_up(deck, "power_up", 5, 39)
    pg_after_settle(deck)
    pg_after_two_high_cycles(deck)
    return deck


def sequences_deck():
    deck = Deck("sequences", 285)
    deck.set("rst_n", 2, 1)
    wake_up(deck, "wake_before_en_low_in_on", 5, 30)
    enable_low(deck, "en_low_in_on", 40, "ON", 0.2)

    # EN back after 200 ns, while the discharge is still pulling VOUT down
    wake_up(deck, "reenable_during_discharge", 40, 35, delay=EVENT + 0.2)

    def discharging(trace):
        return f"VOUT {trace.value('vout', 40 + EVENT + 0.2):.3f} V when EN returned 200 ns into the discharge"

    deck.notes.append(discharging)
    deck.set("en", 75, 0)

    wake_up_prefix(deck, 80)
    enable_low(deck, "en_low_in_off", 82, "OFF", 4)
    wake_up_prefix(deck, 86)
    enable_low(deck, "en_low_in_bias", 94, "BIAS", 4)
    wake_up_prefix(deck, 98)
    enable_low(deck, "en_low_in_amp", 110, "AMP", 4)
    wake_up_prefix(deck, 114)
    enable_low(deck, "en_low_in_ramp", 128, "RAMP", 4)

    # clock stopped low over edges 161 to 169, EN falls in between
    wake_up(deck, "wake_before_clock_stop", 132, 26)
    deck.stop_clock(161, 169)
    enable_low(deck, "en_low_clock_stopped", 163, "ON", 11)

    def clock_stopped(trace):
        problem = trace.held("clk", 160.6, 169.9, 0)
        return [f"the clock did not stop: {problem}"] if problem else []

    deck.check("en_low_clock_stopped", clock_stopped)
    wake_up(deck, "wake_after_clock_stop", 174, 26)

    # comparator dips at the sequencer, in ON
    pg_dip(deck, "pg_dip_3", 204, 3, drops=False)
    pg_dip(deck, "pg_dip_5", 216, 5, drops=True)

    # comparator held low through RAMP; released 27 cycles after RAMP began
    enable_low(deck, "en_low_before_timeout", 230, "ON", 4)
    deck.set("hold", 232, 0)
    deck.set("en", 234, 1)
    deck.set("hold", 274, 1)

    def timeout(trace):
        labels = trace.labels(235, 274)
        problems = wake_problems(labels)
        ramp = labels.count("RAMP")
        if "ON" in labels:
            problems.append(f"PG high at edge {235 + labels.index('ON')} with the comparator held low")
        if ramp < 27:
            problems.append(f"RAMP outputs held {ramp} cycles with the comparator low, expected all 27 to edge 274")
        problem = trace.held("pg", 234 + EVENT, 274 + EVENT, 0)
        if problem:
            problems.append(f"with the comparator held low, {problem}")
        if trace.value("cmp", 274) < 0.5 * trace.supply:
            problems.append("the model's comparator was low when the hold was released")
        if "ON" not in trace.labels(275, 281):
            problems.append("PG not high within 6 cycles of the comparator's release after the time-out")
        return problems

    deck.check("ramp_timeout", timeout)
    pg_after_settle(deck)
    pg_after_two_high_cycles(deck)
    return deck


def wake_up_prefix(deck, edge):
    deck.set("en", edge, 1)


def pg_dip(deck, name, edge, cycles, drops):
    """The hold pulls the comparator low at the sequencer for a number of cycles in ON."""
    deck.set("hold", edge, 0)
    deck.set("hold", edge + cycles, 1)

    def run(trace):
        problems = []
        if trace.label(edge) != "ON":
            problems.append(f"outputs before the dip show {trace.label(edge)}, expected ON")
        problem = trace.held("cmp_seq", edge + EVENT + 0.1, edge + cycles + EVENT - 0.05, 0)
        if problem:
            problems.append(f"the hold did not pull the comparator low: {problem}")
        labels = trace.labels(edge + 1, edge + cycles + 8)
        strange = [label for label in labels if label not in ("ON", "RAMP")]
        if strange:
            problems.append(f"outputs left ON during the dip: {strange[0]}")
        if drops:
            if "RAMP" not in labels:
                problems.append(f"PG stayed high through a {cycles}-cycle dip")
            elif labels[-1] != "ON":
                problems.append(f"PG not back 8 cycles after a {cycles}-cycle dip")
        else:
            problem = trace.held("pg", edge, edge + cycles + 8, 1)
            if problem:
                problems.append(f"a {cycles}-cycle dip dropped PG: {problem}")
        return problems

    deck.check(name, run)


# running

def write_deck(deck, template, header, card, vvp, supply, folder):
    fields = {
        "@HEADER@": header,
        "@CARD@": card,
        "@VVP@": vvp,
        "@CLK@": deck.clock_pwl(supply),
        "@RST_N@": deck.pwl("rst_n", supply),
        "@EN@": deck.pwl("en", supply),
        "@HOLD@": deck.pwl("hold", supply),
        "@TSTOP@": f"{deck.cycles * PERIOD:.9g}",
        "@DATA@": f"seq_{deck.name}.dat",
        "@EXTRA@": deck.extra,
    }
    text = template
    for key, value in fields.items():
        if key not in text:
            raise BenchError(f"the deck template has no {key}")
        text = text.replace(key, value)
    path = os.path.join(folder, f"seq_{deck.name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def read_run(deck, folder, supply):
    columns = read_wrdata(os.path.join(folder, f"seq_{deck.name}.dat"))
    trace = Trace(columns, supply)
    if trace.time[-1] < deck.cycles * PERIOD * (1 - 1e-9):
        raise MeasureError(f"{deck.name} stopped at {trace.time[-1] * 1e6:.3f} us")
    return trace


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    supply = float(environment("SIGNOFF_VDD_AO"))
    vvp = os.path.join(ROOT, "build", "rotlyn_seq.vvp")
    if not os.path.isfile(vvp):
        raise BenchError(f"{vvp} is missing (make rtl)")
    with open(os.path.join(ROOT, "benches", "seq_bench.sp")) as handle:
        template = handle.read()

    card = str(fit_model(folder))
    if not os.path.isfile(card):
        raise BenchError(f"fit_model gave {card}, which is not a file")

    decks = [power_up_deck(), sequences_deck()]
    runs = []
    for deck in decks:
        path = write_deck(deck, template, header, card, vvp, supply, folder)
        log = open(os.path.join(folder, f"seq_{deck.name}.log"), "w")
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        runs.append((deck, process, log))
    for deck, process, log in runs:
        process.wait()
        log.close()
        if process.returncode != 0:
            raise BenchError(f"ngspice exited with {process.returncode} on {deck.name}, see seq_{deck.name}.log")
        with open(os.path.join(folder, f"seq_{deck.name}.log"), errors="replace") as handle:
            errors = log_errors(handle.read())
        if errors:
            raise BenchError(f"ngspice reported '{errors[0]}' on {deck.name}, see seq_{deck.name}.log")

    # a check may be made of several parts, and fails once
    failed = {}
    for deck in decks:
        trace = read_run(deck, folder, supply)
        for name, function in deck.checks:
            failed.setdefault(name, []).extend(function(trace))
        for function in deck.notes:
            print(f"note: {function(trace)}")
    failures = 0
    for name, problems in failed.items():
        if problems:
            failures += 1
            print(f"FAIL {name}: {problems[0]}")
            for problem in problems[1:5]:
                print(f"     {problem}")
    if not os.path.isfile(os.path.join(folder, "wake_model.dat")):
        raise BenchError("wake_model.dat was not written")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
