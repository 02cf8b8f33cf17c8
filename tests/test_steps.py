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


def steps_record(folder, signs=(1, -1), shifts=(None, None), stop=200 * NS):
    time = np.unique(np.concatenate([np.arange(0, stop, 10 * PS),
                                     *[np.arange(edge, edge + 1.5 * NS, 0.25 * PS) for edge in EDGES]]))
    clock = np.zeros_like(time)
    for edge in (10 * NS, 60 * NS) + EDGES:
        clock = np.maximum(clock, VDD * np.clip((time - edge) / (100 * PS) + 0.5, 0, 1)
                           * (time < edge + 25 * NS))
    current = 1e-7 + sum(staircase(time, edge + LATENCY, sign, shift)
                         for edge, sign, shift in zip(EDGES, signs, shifts))
    with open(folder / "steps.txt", "w") as handle:
        handle.write("time clk vdd iout itx\n")
        np.savetxt(handle, np.column_stack([time, clock, np.full_like(time, VDD), current, current]), fmt="%.9e")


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
