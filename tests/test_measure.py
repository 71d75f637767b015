import cmath
import math
import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def first_order_step(t, t0, start, final, tau):
    return [start if x < t0 else final + (start - final) * math.exp(-(x - t0) / tau) for x in t]


# Crossings and averages

def test_crossing_interpolates_and_keeps_direction():
    t = [0, 1, 2, 3, 4]
    y = [0, 2, 0, 2, 0]
    assert measure.crossing(t, y, 1.0) == pytest.approx(0.5)
    assert measure.crossing(t, y, 1.0, rising=False) == pytest.approx(1.5)
    assert measure.crossing(t, y, 1.0, after=1.0) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing(t, y, 3.0)


def test_mean_over_a_ramp_and_a_window_outside():
    t = [0, 1, 2]
    y = [0, 2, 4]
    assert measure.mean_over(t, y, 0, 2) == pytest.approx(2.0)
    assert measure.mean_over(t, y, 0.5, 1.5) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(t, y, 1, 3)


# Settling

def test_settle_time_of_a_first_order_step():
    tau = 50e-9
    t = [k * 1e-9 for k in range(2001)]
    y = first_order_step(t, 100e-9, 0.0, 1.0, tau)
    # within 1 % of a unit step after tau ln(100)
    assert measure.settle_time(t, y, 100e-9, 2e-6, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=0.01)
    falling = [1 - v for v in y]
    assert measure.settle_time(t, falling, 100e-9, 2e-6, 0.0, 0.01) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_counts_a_late_excursion():
    t = [k * 1e-9 for k in range(1001)]
    y = [1.0] * len(t)
    y[600] = 1.5
    assert measure.settle_time(t, y, 100e-9, 1e-6, 1.0, 0.01) == pytest.approx(501e-9, abs=1.1e-9)


def test_settle_time_fails_when_never_settled():
    t = [k * 1e-9 for k in range(101)]
    y = [float(k) for k in range(101)]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, y, 0, 100e-9, 200.0, 1.0)


# Code errors

def test_code_errors_finds_the_worst_in_either_order():
    codes = [0, 1, 2, 3]
    good = [0, 64e-6, 128e-6, 192e-6]
    assert measure.code_errors(codes, good)[0] == pytest.approx(0, abs=1e-9)
    low_first = [0, 62.72e-6, 128e-6, 194.88e-6]  # -2 % at code 1, +1.5 % at code 3
    assert measure.code_errors(codes, low_first) == (pytest.approx(2.0), 1)
    high_first = [0, 64.96e-6, 128e-6, 188.16e-6]  # +1.5 % at code 1, -2 % at code 3
    assert measure.code_errors(codes, high_first) == (pytest.approx(2.0), 3)
    # a factor of 2 reads as 100 %
    assert measure.code_errors([1], [128e-6])[0] == pytest.approx(100)


def test_codes_bench_needs_every_code(tmp_path):
    write_table(tmp_path / "codes.txt", ["code", "iout", "vout"], [(c, c * 64e-6, 1.5) for c in range(31)])
    with pytest.raises(measure.MeasureError):
        measure.bench_codes(str(tmp_path))


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))
    (tmp_path / "bad.txt").write_text("code iout\n1 64e-6\n2 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "bad.txt"))
    (tmp_path / "short.txt").write_text("code iout\n1 64e-6\n2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "short.txt"))
    (tmp_path / "text.txt").write_text("code iout\n1 64e-6\n2 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "text.txt"))


def test_rout_change_sign_free(tmp_path):
    write_table(tmp_path / "rout.txt", ["vout", "iout"], [(1.0, 1.984e-3), (3.0, 1.984e-3 * 1.002)])
    assert measure.bench_rout(str(tmp_path))["change_pct"] == pytest.approx(0.2)
    write_table(tmp_path / "rout.txt", ["vout", "iout"], [(1.0, 1.984e-3), (3.0, 1.984e-3 * 0.997)])
    assert measure.bench_rout(str(tmp_path))["change_pct"] == pytest.approx(0.3)


# Step bench on synthetic waveforms

def step_waveform(tau_rise, tau_fall, tau_slow, overshoot=0.0):
    rise_at, fall_at, stop = 0.5e-6, 2.0e-6, 3.5e-6
    low, high = 2 * 64e-6, 31 * 64e-6
    t = [k * 1e-9 for k in range(3501)]
    current, code = [], []
    for x in t:
        if x < rise_at + 1e-9:
            value = low
        elif x < fall_at + 1e-9:
            u = (x - rise_at - 1e-9) / tau_rise
            value = high + (low - high) * math.exp(-u) + overshoot * (high - low) * math.sin(u) * math.exp(-u / 3)
        else:
            value = low + (high - low) * math.exp(-(x - fall_at - 1e-9) / tau_fall)
        current.append(value)
        code.append(3.3 if rise_at + 1e-9 <= x < fall_at + 1e-9 else 0.0)
    fast = [(x, i, c, 3.3, 0.5, 1.0, 1.0, 0.0, 0.0) for x, i, c in zip(t, current, code)]
    slow_current = [low if x < rise_at + 1e-9 else high + (low - high) * math.exp(-(x - rise_at - 1e-9) / tau_slow)
                    for x in t if x <= fall_at]
    slow = [(x, i, c, 3.3, 0.5, 1.0, 1.0, 0.0, 0.0) for x, i, c in zip(t, slow_current, code)]
    return fast, slow


def run_step(tmp_path, fast, slow):
    names = ["time", "iout", "code4", "vdd", "din", "g", "a", "iccii_up", "iccii_down"]
    write_table(tmp_path / "step11.txt", names, fast)
    write_table(tmp_path / "step00.txt", names, slow)
    return measure.bench_step(str(tmp_path), rise_at=0.5e-6, fall_at=2.0e-6, stop=3.5e-6)


def test_step_settling_takes_the_slower_edge_in_either_order(tmp_path):
    step = 29 * 64e-6
    fast, slow = step_waveform(40e-9, 100e-9, 160e-9)
    figures = run_step(tmp_path, fast, slow)
    assert figures["settle_fall_ns"] == pytest.approx(100 * math.log(100), rel=0.02)
    assert figures["settle_rise_ns"] == pytest.approx(40 * math.log(100), rel=0.02)
    assert figures["settle_ns"] == pytest.approx(figures["settle_fall_ns"])
    fast, slow = step_waveform(100e-9, 40e-9, 160e-9)
    figures = run_step(tmp_path, fast, slow)
    assert figures["settle_ns"] == pytest.approx(figures["settle_rise_ns"])
    assert figures["settle_rise_ns"] == pytest.approx(100 * math.log(100), rel=0.02)
    # time to half the step at speed 00 over speed 11 is the ratio of time constants
    assert figures["ccii_boost"] == pytest.approx(1.6, rel=0.02)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert step > 0


def test_step_reports_overshoot(tmp_path):
    fast, slow = step_waveform(40e-9, 40e-9, 200e-9, overshoot=1.0)
    figures = run_step(tmp_path, fast, slow)
    step = 29 * 64e-6
    peak = max(row[1] for row in fast if row[0] < 2.0e-6)
    assert figures["overshoot_pct"] == pytest.approx((peak - 31 * 64e-6) / step * 100, rel=0.01)
    assert figures["overshoot_pct"] > 5
    assert figures["ccii_boost"] > 4


def test_step_rejects_a_missing_step(tmp_path):
    fast, slow = step_waveform(40e-9, 40e-9, 200e-9)
    flat = [(row[0], 2 * 64e-6) + row[2:] for row in fast]
    with pytest.raises(measure.MeasureError):
        run_step(tmp_path, flat, slow)
    (tmp_path / "step00.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_step(str(tmp_path), rise_at=0.5e-6, fall_at=2.0e-6, stop=3.5e-6)


def test_firings_counts_each_pulse_once():
    t = [k * 1e-9 for k in range(100)]
    current = [0.0] * 100
    for k in list(range(10, 20)) + list(range(40, 45)):
        current[k] = 300e-6
    current[70] = 5e-6  # under the threshold
    assert measure.firings(t, current, 0, 99e-9) == 2
    assert measure.firings(t, current, 30e-9, 99e-9) == 1
    # a pulse already on at the window start counts
    assert measure.firings(t, current, 15e-9, 30e-9) == 1


def test_step_counts_an_opposite_firing(tmp_path):
    fast, slow = step_waveform(40e-9, 40e-9, 200e-9)
    fast = [row[:7] + ((300e-6 if 0.5e-6 < row[0] < 0.52e-6 else 0.0),
                       (300e-6 if 0.53e-6 < row[0] < 0.54e-6 or 2.005e-6 < row[0] < 2.02e-6 else 0.0))
            for row in fast]
    figures = run_step(tmp_path, fast, slow)
    assert figures["ccii_fires_rise_up"] == 1
    assert figures["ccii_fires_rise_down"] == 1
    assert figures["ccii_fires_fall_down"] == 1
    assert figures["ccii_opposite_fires"] == 1
    assert figures["iccii_up_peak_ua"] == pytest.approx(300)


# Supply averages

def test_supply_subtracts_the_reference(tmp_path):
    t = [k * 1e-7 for k in range(61)]
    write_table(tmp_path / "supply.txt", ["time", "idd", "iref", "vp"],
                [(x, 140e-6 + 3.2e-6, 3.2e-6, 2.1) for x in t])
    figures = measure.bench_average(str(tmp_path), "supply", 4e-6, 6e-6)
    assert figures["idd_ua"] == pytest.approx(140)
    assert figures["iref_ua"] == pytest.approx(3.2)


# Loop gain from the Tian probe

def two_pole(frequency, dc, first, second):
    s = [2j * math.pi * f for f in frequency]
    return [dc / ((1 + x / (2 * math.pi * first)) * (1 + x / (2 * math.pi * second))) for x in s]


def analytic_margin(dc, first, second):
    f = [10 ** (k / 2000) for k in range(2000 * 2, 2000 * 10)]
    gain = two_pole(f, dc, first, second)
    for k in range(1, len(f)):
        if abs(gain[k]) <= 1 < abs(gain[k - 1]):
            return 180 + math.degrees(cmath.phase(gain[k]))
    raise AssertionError


def test_tian_combination_on_an_ideal_unilateral_loop():
    frequency = [10 ** (k / 20) for k in range(40, 200)]
    loop = two_pole(frequency, 1000, 1e3, 5e6)
    # ideal driver, unloaded input: v1 = 1/(1+T), i1 = 0, v2 = 0, i2 = 1
    v1 = [1 / (1 + g) for g in loop]
    gain = measure.tian_loop_gain(v1, [0] * len(loop), [0] * len(loop), [1] * len(loop))
    for found, true in zip(gain, loop):
        assert abs(found - true) < 1e-6 * abs(true)
    margin, _ = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(analytic_margin(1000, 1e3, 5e6), abs=0.5)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed for this case")
def test_tian_probe_in_ngspice_with_loading(tmp_path):
    shutil.copy(os.path.join(CASES, "tian_loop.sp"), tmp_path)
    run = subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    frequency, first = measure.read_complex_table(str(tmp_path / "tian_v.txt"))
    _, second = measure.read_complex_table(str(tmp_path / "tian_i.txt"))
    gain = measure.tian_loop_gain(first["vx"], first["ix"], second["vx"], second["ix"])
    # return ratio 9 at DC, poles at 15.9 kHz (10 kOhm, 1 nF) and 100 MHz (1 kOhm, 1.592 pF)
    assert abs(gain[0]) == pytest.approx(9, rel=0.01)
    margin, crossover = measure.phase_margin([f.real for f in frequency], gain)
    assert margin == pytest.approx(analytic_margin(9, 15.915e3, 99.97e6), abs=1.0)


def test_powerup_counts_from_the_end_of_the_ramp(tmp_path):
    t = [k * 10e-9 for k in range(2001)]
    final = 31 * 64e-6
    current = first_order_step(t, 10e-6, 0.0, final, 200e-9)
    write_table(tmp_path / "powerup.txt", ["time", "iout", "vdd", "vp"],
                [(x, i, 3.3, 2.1) for x, i in zip(t, current)])
    figures = measure.bench_powerup(str(tmp_path), ramp_end=10e-6, stop=20e-6)
    assert figures["time_ns"] == pytest.approx(200 * math.log(100), rel=0.02)
    assert figures["vp_below_vdd_v"] == pytest.approx(1.2)


def test_powerup_fails_when_the_output_never_comes(tmp_path):
    t = [k * 10e-9 for k in range(2001)]
    write_table(tmp_path / "powerup.txt", ["time", "iout", "vdd", "vp"], [(x, 1e-9, 3.3, 0.0) for x in t])
    with pytest.raises(measure.MeasureError):
        measure.bench_powerup(str(tmp_path), ramp_end=10e-6, stop=20e-6)


def test_complex_table_needs_pairs(tmp_path):
    (tmp_path / "ac.txt").write_text("frequency vx vx ix\n1 1 0 0\n2 1 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_complex_table(str(tmp_path / "ac.txt"))
    (tmp_path / "ac.txt").write_text("frequency vx vx ix ix\n1 1 0 0 0\n2 1 0 inf 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_complex_table(str(tmp_path / "ac.txt"))
    (tmp_path / "ac.txt").write_text("frequency vx vx ix ix\n1 1 2 3 4\n2 5 6 7 8\n")
    scale, columns = measure.read_complex_table(str(tmp_path / "ac.txt"))
    assert scale == [1, 2]
    assert columns["ix"] == [3 + 4j, 7 + 8j]
