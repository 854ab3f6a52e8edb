import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import seq_bench  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

SUPPLY = 1.2
BITS = {state: bits for bits, state in seq_bench.STATES.items()}
WAKE = ["OFF"] * 4 + ["BIAS"] * 7 + ["AMP"] + ["RAMP"] * 3 + ["ON"] * 5


def columns_for(states, vout=None, pg_rise=None):
    """Columns of a run that shows one state a cycle, changing 10 ns after each edge,
    so that cycle k is read after edge k + 1."""
    cycles = len(states) + 1
    points = []
    for edge in range(cycles + 1):
        points += [edge, edge + 0.01, edge + 0.5]
    time = np.array(points, dtype=float) * seq_bench.PERIOD
    columns = {"time": time}
    for name in seq_bench.COLUMNS:
        columns[name] = np.zeros_like(time)
    for index, name in enumerate(seq_bench.OUTPUTS):
        level = []
        for point in points:
            cycle = int(np.floor(point - 0.01 + 1e-9)) - 1
            state = states[cycle] if 0 <= cycle < len(states) else "OFF"
            level.append(BITS[state][index] * SUPPLY)
        columns[name] = np.array(level)
    columns["vout"] = np.full_like(time, 1.2) if vout is None else vout(time)
    return columns


def test_logic_levels_and_decode():
    assert seq_bench.logic_level(1.0, SUPPLY) == 1
    assert seq_bench.logic_level(0.2, SUPPLY) == 0
    assert seq_bench.logic_level(0.6, SUPPLY) is None
    assert seq_bench.decode([1, 1, 0, 0, 0]) == "AMP"
    assert seq_bench.decode([1, 0, 0, 0, 0]) == "BIAS"
    assert seq_bench.decode([1, 1, 1, 0, 1]) == "ON"
    assert seq_bench.decode([0, 1, 0, 0, 0]) == "illegal 01000"
    assert seq_bench.decode([0, 0, 0, None, 0]) == "unknown 000x0"


def test_run_lengths():
    assert seq_bench.run_lengths(["OFF", "OFF", "BIAS", "OFF"]) == [("OFF", 2), ("BIAS", 1), ("OFF", 1)]
    assert seq_bench.run_lengths([]) == []


def test_wake_in_order_passes():
    assert seq_bench.wake_problems(WAKE) == []
    assert seq_bench.wake_problems(["OFF"] * 9 + WAKE[4:]) == []


@pytest.mark.parametrize("labels, words", [
    (["OFF"] * 3 + WAKE[4:], "OFF lasted 3"),
    (["OFF"] * 4 + ["BIAS"] * 6 + WAKE[11:], "BIAS lasted 6"),
    (["OFF"] * 4 + ["BIAS"] * 8 + WAKE[11:], "BIAS lasted 8"),
    (WAKE[:12] + ["AMP"] + WAKE[12:], "AMP lasted 2"),
    (["OFF"] * 4 + ["AMP"] * 7 + ["BIAS"] + WAKE[12:], "cycle 5 after EN shows AMP where BIAS"),
    (WAKE[:12] + ["ON"] * 4, "shows ON where RAMP"),
    (WAKE[:11], "end before AMP"),
    (WAKE + ["OFF"], "OFF after RAMP"),
    ([], "no cycles"),
])
def test_wake_out_of_order_fails(labels, words):
    problems = seq_bench.wake_problems(labels)
    assert any(words in problem for problem in problems), problems


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert seq_bench.crossings(time, value, 0.25, True) == pytest.approx([0.25])
    assert seq_bench.crossings(time, value, 0.25, False) == pytest.approx([2.75])


def test_trace_reads_one_state_a_cycle():
    trace = seq_bench.Trace(columns_for(WAKE), SUPPLY)
    assert trace.labels(1, len(WAKE)) == WAKE
    assert trace.label(4) == "OFF"
    assert trace.label(5) == "BIAS"
    assert trace.off_problems(0.2, 4.9) == []
    problems = trace.off_problems(0.2, 6.0)
    assert any(problem.startswith("en_bias rose") for problem in problems)
    assert any(problem.startswith("discharge fell") for problem in problems)


def test_final_vout_is_the_last_cycle():
    columns = columns_for(WAKE, vout=lambda time: 1e5 * time)
    trace = seq_bench.Trace(columns, SUPPLY)
    assert trace.final_vout(10.0) == pytest.approx(0.95, rel=0.02)
    assert trace.final_vout(20.0) == pytest.approx(1.95, rel=0.02)


def test_clock_and_control_waveforms():
    deck = seq_bench.Deck("case", 6)
    deck.stop_clock(3, 4)
    deck.set("en", 1, 1)
    deck.set("en", 4, 0)
    points = np.array(deck.clock_pwl(SUPPLY).split(), dtype=float).reshape(-1, 2)
    rising = [time for (time, value), (_, before) in zip(points[1:], points[:-1]) if value > before]
    assert rising == pytest.approx([t * 1e-6 + seq_bench.CLOCK_EDGE for t in (1, 2, 5)])
    points = np.array(deck.pwl("en", SUPPLY).split(), dtype=float).reshape(-1, 2)
    assert np.interp(1.2e-6, points[:, 0], points[:, 1]) == 0
    assert np.interp(1.3e-6, points[:, 0], points[:, 1]) == SUPPLY
    assert np.interp(4.3e-6, points[:, 0], points[:, 1]) == 0
    assert deck.en_high_spans() == [(1.25, 4.25)]
    with pytest.raises(seq_bench.BenchError):
        deck.set("en", 3, 1)


def settle_problems(vout_at_pg):
    """pg_after_settle on a wake-up whose VOUT steps to vout_at_pg one cycle before PG
    rises and ends at 1.2 V."""
    states = ["OFF"] * 6 + WAKE[4:] + ["ON"] * 4
    pg_edge = states.index("ON") + 1

    def vout(time):
        cycle = time / seq_bench.PERIOD
        return np.where(cycle < pg_edge - 1, 0.5, np.where(cycle < pg_edge + 1.5, vout_at_pg, 1.2))

    deck = seq_bench.Deck("case", len(states) + 1)
    deck.set("en", 2, 1)
    seq_bench.pg_after_settle(deck)
    trace = seq_bench.Trace(columns_for(states, vout=vout), SUPPLY)
    return deck.checks[0][1](trace)


def test_pg_after_settle_tolerance():
    assert settle_problems(1.2 * 0.985) == []
    assert settle_problems(1.2 * 1.015) == []
    assert settle_problems(1.2 * 0.975)
    assert settle_problems(1.2 * 1.025)


def test_missing_column_fails():
    columns = read_wrdata(os.path.join(HERE, "cases", "seq_missing_pg.dat"))
    with pytest.raises(MeasureError):
        seq_bench.Trace(columns, SUPPLY)


def test_run_that_stopped_early_fails():
    deck = seq_bench.Deck("stopped", 45)
    with pytest.raises(MeasureError):
        seq_bench.read_run(deck, os.path.join(HERE, "cases"), SUPPLY)


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "model", "seq_bench.py")],
                            cwd=os.path.join(HERE, ".."), env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def qualification_problems(cmp_rise):
    """pg_after_two_high_cycles on a wake-up whose PG rises on edge 16."""
    columns = columns_for(WAKE)
    columns["cmp_seq"] = np.where(columns["time"] >= cmp_rise * seq_bench.PERIOD, SUPPLY, 0.0)
    deck = seq_bench.Deck("case", len(WAKE) + 1)
    seq_bench.pg_after_two_high_cycles(deck)
    return deck.checks[0][1](seq_bench.Trace(columns, SUPPLY))


def test_pg_needs_the_comparator_two_cycles_ahead():
    assert qualification_problems(12.5) == []
    assert qualification_problems(13.5) == ["PG rose on edge 16 with the comparator low at edge 13"]
    assert qualification_problems(14.5) == ["PG rose on edge 16 with the comparator low at edge 13"]
