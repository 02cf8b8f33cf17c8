import re

import numpy as np
import pytest

from kutpulse import measure, post

PS = 1e-12
NS = 1e-9
VDD = 1.8
SLOT = 29 * PS
LATENCY = 0.5 * NS
PEAK = 6e-3  # A, widest step
EDGES = (110 * NS, 160 * NS)


# SYNTHETIC STAIRCASES

def staircase(time, start, sign, shifts=None, edge=8 * PS):
    """Port current of one pulse, each step a smooth edge centred on its slot."""
    shifts = shifts or {}
    current = np.zeros_like(time)
    levels = np.array(measure.STAIRCASE) / 30 * PEAK
    for slot in range(1, 9):
        centre = start + slot * SLOT + shifts.get(slot, 0.0)
        current += (levels[slot] - levels[slot - 1]) * 0.5 * (1 + np.tanh((time - centre) / edge))
    return sign * current


LINE = 0.2 * NS  # line output of slot k crosses at edge + LINE + k SLOT
CONVERTER = 0.15 * NS
X_EDGE = 20 * PS  # tanh constant; 10-90 % is 2.197 times it
GATE_EDGE = 12 * PS
DIP = 0.04  # V, core supply during a pulse


def edge_wave(time, instant, constant, rising=True, hold=25 * NS):
    """0 to 1 at instant, back to 0 after hold, or the complement."""
    up = 0.5 * (np.tanh((time - instant) / constant) - np.tanh((time - instant - hold) / constant))
    return up if rising else 1 - up


def steps_record(folder, signs=(1, -1), shifts=(None, None), stop=200 * NS, xb_shift=None, slow_gate=None,
                 drop=(), step_edge=8 * PS):
    time = np.unique(np.concatenate([np.arange(0, stop, 10 * PS),
                                     *[np.arange(edge, edge + 1.5 * NS, 0.25 * PS) for edge in EDGES]]))
    clock = np.zeros_like(time)
    for edge in (10 * NS, 60 * NS) + EDGES:
        clock = np.maximum(clock, VDD * np.clip((time - edge) / (100 * PS) + 0.5, 0, 1)
                           * (time < edge + 25 * NS))
    current = 1e-7 + sum(staircase(time, edge + LATENCY, sign, shift, step_edge)
                         for edge, sign, shift in zip(EDGES, signs, shifts))
    columns = {"clk": clock, "vdd": np.full_like(time, VDD), "iout": current, "itx": current,
               "vcore": VDD - DIP * sum(edge_wave(time, edge + LATENCY, 50 * PS, hold=0.5 * NS) for edge in EDGES)}
    xb_shift = xb_shift or {}
    slow_gate = slow_gate or {}
    for slot in range(1, 9):
        difference, x, xb = np.zeros_like(time), np.zeros_like(time), np.ones_like(time)
        # each gate rests at the level that its own timed edge leaves
        armed = {gate: direction for moves in post.MOVING_GATES.values() for gate, direction in [moves[slot]]}
        gates = {gate: np.full_like(time, armed[gate] == "fall", dtype=float) for gate in ("gp", "gn")}
        for edge, sign in zip(EDGES, signs):
            line = edge + LINE + slot * SLOT
            difference += 2 * edge_wave(time, line, 5 * PS)
            x += edge_wave(time, line + CONVERTER, X_EDGE)
            xb -= edge_wave(time, line + CONVERTER + xb_shift.get((sign, slot), 0.0), X_EDGE)
            gate, direction = post.MOVING_GATES[sign][slot]
            moved = edge_wave(time, line + CONVERTER + 0.2 * NS, slow_gate.get((sign, slot), GATE_EDGE))
            gates[gate] += moved if direction == "rise" else -moved
        columns[f"d{slot}p"] = VDD - 0.2 + 0.1 * (difference - 1)
        columns[f"d{slot}n"] = VDD - 0.2 - 0.1 * (difference - 1)
        columns[f"x{slot}"], columns[f"xb{slot}"] = VDD * x, VDD * xb
        columns[f"gp{slot}"], columns[f"gn{slot}"] = VDD * gates["gp"], VDD * gates["gn"]
    names = [name for name in columns if name not in drop]
    with open(folder / "steps.txt", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        np.savetxt(handle, np.column_stack([time] + [columns[name] for name in names]), fmt="%.9e")


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    def run_post():
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        code = post.main(["steps"])
        out, err = capsys.readouterr()
        figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in out.splitlines())
        return code, {name: float(value) for name, value in figures.items()}, err
    return run_post


# STEP TIMES

def test_step_times_of_a_clean_staircase():
    time = np.arange(0, 1 * NS, 0.25 * PS)
    instants = measure.step_times(time, staircase(time, 0.2 * NS, 1, edge=3 * PS), 0, 1 * NS)
    assert instants == pytest.approx([0.2 * NS + slot * SLOT for slot in range(1, 9)], abs=0.05 * PS)


def test_a_staircase_that_stops_early_fails():
    time = np.arange(0, 1 * NS, 0.25 * PS)
    current = staircase(time, 0.2 * NS, 1)
    current[time > 0.2 * NS + 6.5 * SLOT] = current[time <= 0.2 * NS + 6.5 * SLOT][-1]
    with pytest.raises(measure.MeasureError, match="step 7"):
        measure.step_times(time, current, 0, 1 * NS)


# SKEW

def test_matched_pulses_have_no_skew(tmp_path, run):
    steps_record(tmp_path)
    code, figures, err = run()
    assert code == 0, err
    assert figures["step_skew_ps"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("signs", [(1, -1), (-1, 1)])
@pytest.mark.parametrize("late, early", [(1.2 * PS, -0.5 * PS), (-0.5 * PS, 1.2 * PS)])
def test_worst_slot_in_either_order(tmp_path, run, signs, late, early):
    steps_record(tmp_path, signs=signs, shifts=({5: late}, {2: early}))
    code, figures, err = run()
    assert code == 0, err
    assert figures["step_skew_ps"] == pytest.approx(1.2, abs=0.05)


def test_a_shift_of_both_pulses_is_no_skew(tmp_path, run):
    every = {slot: 3 * PS for slot in range(1, 9)}
    steps_record(tmp_path, shifts=(every, every))
    assert run()[1]["step_skew_ps"] == pytest.approx(0, abs=0.05)


def test_two_pulses_of_one_sign_fail(tmp_path, run):
    steps_record(tmp_path, signs=(1, 1))
    code, figures, err = run()
    assert code != 0 and figures == {}
    assert "same sign" in err


def test_a_record_cut_inside_the_last_pulse_fails(tmp_path, run):
    steps_record(tmp_path, stop=EDGES[1] + LATENCY + 4 * SLOT)
    code, figures, err = run()
    assert code != 0 and figures == {}
    assert "covers" in err


def test_a_missing_current_fails(tmp_path, run):
    steps_record(tmp_path)
    text = (tmp_path / "steps.txt").read_text().replace("iout", "ibad", 1)
    (tmp_path / "steps.txt").write_text(text)
    code, figures, err = run()
    assert code != 0 and figures == {}


# TIMING PATH

TEN_NINETY = 2 * np.arctanh(0.8)


def test_timing_path_figures_of_a_clean_record(tmp_path, run):
    steps_record(tmp_path, step_edge=2 * PS)
    code, figures, err = run()
    assert code == 0, err
    assert figures["xskew_ps"] == pytest.approx(0, abs=0.05)
    assert figures["x_edge_ps"] == pytest.approx(TEN_NINETY * X_EDGE / PS, rel=0.01)
    assert figures["gate_edge_ps"] == pytest.approx(TEN_NINETY * GATE_EDGE / PS, rel=0.01)
    assert figures["spacing_error_ps"] == pytest.approx(0, abs=0.05)
    assert figures["vdd_droop_mv"] == pytest.approx(DIP * 1e3, rel=0.02)


@pytest.mark.parametrize("shift", [{(1, 3): 0.8 * PS, (-1, 6): -0.3 * PS}, {(1, 3): -0.3 * PS, (-1, 6): 0.8 * PS}])
def test_worst_converter_skew_in_either_order(tmp_path, run, shift):
    steps_record(tmp_path, xb_shift=shift)
    assert run()[1]["xskew_ps"] == pytest.approx(0.8, abs=0.05)


def test_the_slowest_moving_gate_sets_the_gate_edge(tmp_path, run):
    steps_record(tmp_path, slow_gate={(-1, 7): 2 * GATE_EDGE})
    assert run()[1]["gate_edge_ps"] == pytest.approx(2 * TEN_NINETY * GATE_EDGE / PS, rel=0.01)


def test_a_late_step_is_a_spacing_error(tmp_path, run):
    steps_record(tmp_path, shifts=({5: 2 * PS}, None), step_edge=2 * PS)
    code, figures, err = run()
    assert code == 0, err
    assert figures["spacing_error_ps"] == pytest.approx(2, abs=0.1)


@pytest.mark.parametrize("name", ["x3", "gn5", "d8n", "vcore"])
def test_a_missing_inner_vector_fails(tmp_path, run, name):
    steps_record(tmp_path, drop=(name,))
    code, figures, err = run()
    assert code != 0 and figures == {}
    assert name in err
