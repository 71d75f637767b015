"""Per-edge settling of a step and the model's error against the transistors, on waveforms with known answers."""

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.append(os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from model import settling  # noqa: E402

LSB = 64e-6
RISE_AT, FALL_AT, STOP = 0.5e-6, 2.0e-6, 3.5e-6
VDD = 3.3


def step_wave(tau_rise, tau_fall, code_from=2, code_to=31, tail=None, dt=0.25e-9, end_code=None):
    """First-order edges from the middle of each code edge (2 ns ramps).

    tail = (share, tau) adds a second, slow term of that share of the final value to the falling edge."""
    low, high = code_from * LSB, code_to * LSB
    end = (code_from if end_code is None else end_code) * LSB
    rise_mid, fall_mid = RISE_AT + 1e-9, FALL_AT + 1e-9
    t, current, code4 = [], [], []
    for k in range(int(round(STOP / dt)) + 1):
        time = k * dt
        if time < rise_mid:
            value = low
        elif time < fall_mid:
            value = high + (low - high) * math.exp(-(time - rise_mid) / tau_rise)
        else:
            value = end + (high - end) * math.exp(-(time - fall_mid) / tau_fall)
            if tail:
                value += tail[0] * end * math.exp(-(time - fall_mid) / tail[1])
        pin = min(max((time - RISE_AT) / 2e-9, 0), 1) - min(max((time - FALL_AT) / 2e-9, 0), 1)
        t.append(time)
        current.append(value)
        code4.append(VDD * pin)
    return {"time": t, "iout": current, "code4": code4, "vdd": [VDD] * len(t)}


def settle(columns, code_from=2, code_to=31):
    rise, fall = settling.edge_times(columns["time"], columns["code4"], VDD, RISE_AT, FALL_AT)
    assert rise == pytest.approx(RISE_AT + 1e-9) and fall == pytest.approx(FALL_AT + 1e-9)
    return settling.step_settling(columns["time"], columns["iout"], rise, fall, FALL_AT, STOP, code_from, code_to)


def test_first_order_edges_settle_in_tau_ln_100():
    result = settle(step_wave(10e-9, 30e-9))
    assert result["rise"] == pytest.approx(10e-9 * math.log(100), rel=0.01)
    assert result["fall"] == pytest.approx(30e-9 * math.log(100), rel=0.01)
    # to 1 % of the final value: the band is code 31's or code 2's share of the step
    assert result["final_rise"] == pytest.approx(10e-9 * math.log(100 * 29 / 31), rel=0.01)
    assert result["final_fall"] == pytest.approx(30e-9 * math.log(100 * 29 / 2), rel=0.01)


def test_slow_tail_shows_in_the_final_value_only():
    result = settle(step_wave(10e-9, 10e-9, tail=(0.05, 100e-9)))
    assert 10e-9 * math.log(100) < result["fall"] < 1.1 * 10e-9 * math.log(100)
    assert result["final_fall"] == pytest.approx(100e-9 * math.log(5), rel=0.02)


def test_unseen_step_sizes():
    result = settle(step_wave(20e-9, 40e-9, code_from=8, code_to=31), 8, 31)
    assert result["rise"] == pytest.approx(20e-9 * math.log(100), rel=0.01)
    assert result["final_fall"] == pytest.approx(40e-9 * math.log(100 * 23 / 8), rel=0.01)


def test_falling_edge_that_never_comes_back_fails():
    with pytest.raises(measure.MeasureError, match="ends at"):
        settle(step_wave(10e-9, 10e-9, end_code=31))


def test_step_of_the_wrong_size_fails():
    with pytest.raises(measure.MeasureError, match="rising step"):
        settle(step_wave(10e-9, 10e-9, code_from=2, code_to=16), 2, 31)


def test_table_in_the_step_bench_format(tmp_path):
    columns = step_wave(10e-9, 30e-9)
    path = tmp_path / "step11.txt"
    with open(path, "w") as handle:
        handle.write("time iout code4 vdd\n")
        for row in zip(*(columns[name] for name in ("time", "iout", "code4", "vdd"))):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    result = settling.table_settling(str(path), RISE_AT, FALL_AT, STOP, 2, 31)
    assert result["fall"] == pytest.approx(30e-9 * math.log(100), rel=0.01)
    with pytest.raises(measure.MeasureError):
        settling.table_settling(str(tmp_path / "missing.txt"), RISE_AT, FALL_AT, STOP, 2, 31)


@pytest.mark.parametrize("model, transistors, worst, edge", [
    # a slow model rise against a slow transistor fall must not pass as a match
    ((66e-9, 43e-9, 66e-9, 150e-9), (36e-9, 63e-9, 36e-9, 330e-9), 83.3, "final_rise"),
    ((36e-9, 63e-9, 36e-9, 150e-9), (36e-9, 63e-9, 36e-9, 330e-9), 54.5, "final_fall"),
    ((40e-9, 50e-9, 40e-9, 300e-9), (40e-9, 100e-9, 40e-9, 300e-9), 50.0, "fall"),
    ((40e-9, 100e-9, 40e-9, 300e-9), (40e-9, 50e-9, 40e-9, 300e-9), 100.0, "fall"),
    ((30e-9, 50e-9, 40e-9, 300e-9), (40e-9, 50e-9, 40e-9, 300e-9), 25.0, "rise"),
])
def test_errors_are_edge_by_edge(model, transistors, worst, edge):
    result = settling.errors(dict(zip(settling.EDGES, model)), dict(zip(settling.EDGES, transistors)))
    assert result["worst"] == pytest.approx(worst, rel=1e-3)
    assert result[edge] == pytest.approx(worst, rel=1e-3)


def test_errors_refuse_a_transistor_edge_of_zero():
    edges = dict(zip(settling.EDGES, (40e-9, 50e-9, 40e-9, 300e-9)))
    with pytest.raises(measure.MeasureError):
        settling.errors(edges, dict(edges, fall=0.0))
