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


def codes_table(folder, gain=1.0, offset=0.0, reference=3.2e-6, bend=0.0):
    """Every code through an exact output, with I(A) = offset + code x gain x reference (+ bend at code 31)."""
    rows = [(c, c * 64e-6, 1.5, offset + c * gain * reference + (bend if c == 31 else 0.0), reference)
            for c in range(32)]
    write_table(os.path.join(folder, "codes.txt"), ["code", "iout", "vout", "idac", "iref"], rows)
    return measure.bench_codes(folder)


def test_dac_gain_from_the_slope_and_from_code_31(tmp_path):
    figures = codes_table(str(tmp_path), gain=1.005)
    assert figures["dac_gain_error_pct"] == pytest.approx(0.5)
    assert figures["dac_error31_pct"] == pytest.approx(0.5)
    assert figures["iref_ua"] == pytest.approx(3.2)
    # a fixed offset moves code 31 but not the slope
    figures = codes_table(str(tmp_path), gain=1.0, offset=-0.31 * 3.2e-6)
    assert figures["dac_gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["dac_error31_pct"] == pytest.approx(-1.0)
    assert figures["dac_code0_na"] == pytest.approx(-992)
    # a factor of 2 and a gain under one
    assert codes_table(str(tmp_path), gain=2.0)["dac_gain_error_pct"] == pytest.approx(100)
    assert codes_table(str(tmp_path), gain=0.99)["dac_gain_error_pct"] == pytest.approx(-1.0)


def test_dac_gain_is_judged_against_the_measured_reference(tmp_path):
    figures = codes_table(str(tmp_path), gain=1.0, reference=3.0e-6)
    assert figures["dac_gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["iref_ua"] == pytest.approx(3.0)
    # code 31 alone 1 % high: the slope moves by 31 x 31 x 1 % over sum (c - 15.5)^2 = 2728
    figures = codes_table(str(tmp_path), bend=0.31 * 3.2e-6)
    assert figures["dac_error31_pct"] == pytest.approx(1.0)
    assert figures["dac_gain_error_pct"] == pytest.approx(0.31 * 15.5 / 2728 * 100)


def test_dac_gain_needs_its_columns(tmp_path):
    write_table(tmp_path / "codes.txt", ["code", "iout", "vout"], [(c, c * 64e-6, 1.5) for c in range(32)])
    with pytest.raises(measure.MeasureError):
        measure.bench_codes(str(tmp_path))
    rows = [(c, c * 64e-6, 1.5, c * 3.2e-6, 3.2e-6 if c < 16 else 3.0e-6) for c in range(32)]
    write_table(tmp_path / "codes.txt", ["code", "iout", "vout", "idac", "iref"], rows)
    with pytest.raises(measure.MeasureError):
        measure.bench_codes(str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.dac_gain([31, 31], [1e-6, 2e-6], 3.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.dac_gain([0, 31], [0, 99.2e-6], 0.0)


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
    # one firing of the edge's own conveyor side, 20 ns long
    up = [300e-6 if rise_at < x < rise_at + 20e-9 else 0.0 for x in t]
    down = [300e-6 if fall_at < x < fall_at + 20e-9 else 0.0 for x in t]
    fast = [(x, i, c, 3.3, 0.5, 1.0, 1.0, u, d) for x, i, c, u, d in zip(t, current, code, up, down)]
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


# A - G at the conveyor release

def pulse(x, start, top_end, end, peak=300e-6):
    """Trapezoid: 2 ns up, flat to top_end, then straight down to zero at end."""
    if x <= start or x >= end:
        return 0.0
    if x < start + 2e-9:
        return peak * (x - start) / 2e-9
    if x <= top_end:
        return peak
    return peak * (end - x) / (end - top_end)


def with_release(fast, up, down, gap):
    """Rows with G at 1 V, A at 1 V + gap(t) and the conveyor currents up(t) and down(t)."""
    return [row[:5] + (1.0, 1.0 + gap(row[0]), up(row[0]), down(row[0])) for row in fast]


def test_step_reads_a_minus_g_where_each_side_releases(tmp_path):
    fast, slow = step_waveform(40e-9, 40e-9, 200e-9)
    # releases at 0.559 us (A - G = +205 mV) and 2.03933 us (A - G = -242.67 mV)
    fast = with_release(fast, lambda x: pulse(x, 0.5e-6, 0.53e-6, 0.56e-6),
                        lambda x: pulse(x, 2.0e-6, 2.02e-6, 2.04e-6),
                        lambda x: 0.5 - 5e6 * (x - 0.5e-6) if x < 2e-6 else -(0.4 - 4e6 * (x - 2e-6)))
    figures = run_step(tmp_path, fast, slow)
    assert figures["a_minus_g_release_rise_mv"] == pytest.approx(205, abs=0.5)
    assert figures["a_minus_g_release_fall_mv"] == pytest.approx(-242.67, abs=0.5)
    assert figures["release_rise_ns"] == pytest.approx(58.5, abs=1)
    assert figures["release_fall_ns"] == pytest.approx(38.8, abs=1)


@pytest.mark.parametrize("first, second, picked", [(0.1, 0.3, 300), (0.3, 0.1, 300), (0.1, -0.25, -250),
                                                   (-0.25, 0.1, -250)])
def test_step_release_takes_the_largest_gap_in_either_order(tmp_path, first, second, picked):
    fast, slow = step_waveform(40e-9, 40e-9, 200e-9)
    fast = with_release(fast, lambda x: pulse(x, 0.5e-6, 0.51e-6, 0.52e-6) + pulse(x, 0.8e-6, 0.81e-6, 0.82e-6),
                        lambda x: pulse(x, 2.0e-6, 2.02e-6, 2.04e-6),
                        lambda x: first if x < 0.7e-6 else second if x < 2e-6 else -0.2)
    figures = run_step(tmp_path, fast, slow)
    assert figures["a_minus_g_release_rise_mv"] == pytest.approx(picked)
    assert figures["a_minus_g_release_fall_mv"] == pytest.approx(-200)


def test_step_release_fails_without_a_release(tmp_path):
    fast, slow = step_waveform(40e-9, 40e-9, 200e-9)
    stuck = with_release(fast, lambda x: 300e-6 if x > 0.5e-6 else 0.0, lambda x: 0.0, lambda x: 0.1)
    with pytest.raises(measure.MeasureError):
        run_step(tmp_path, stuck, slow)
    silent = with_release(fast, lambda x: pulse(x, 0.5e-6, 0.51e-6, 0.52e-6), lambda x: 0.0, lambda x: 0.1)
    with pytest.raises(measure.MeasureError):
        run_step(tmp_path, silent, slow)


def test_step_release_needs_a_readable_a(tmp_path):
    fast, slow = step_waveform(40e-9, 40e-9, 200e-9)
    names = ["time", "iout", "code4", "vdd", "din", "g", "iccii_up", "iccii_down"]
    write_table(tmp_path / "step11.txt", names, [row[:6] + row[7:] for row in fast])
    write_table(tmp_path / "step00.txt", names, [row[:6] + row[7:] for row in slow])
    with pytest.raises(measure.MeasureError):
        measure.bench_step(str(tmp_path), rise_at=0.5e-6, fall_at=2.0e-6, stop=3.5e-6)
    run_step(tmp_path, fast, slow)
    text = (tmp_path / "step11.txt").read_text().splitlines()
    fields = text[600].split()
    fields[6] = "garbled"
    text[600] = " ".join(fields)
    (tmp_path / "step11.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_step(str(tmp_path), rise_at=0.5e-6, fall_at=2.0e-6, stop=3.5e-6)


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


# Loop bench: drain loop and gate loop from the same run

def write_probe_pair(folder, prefix, case, frequency, loop):
    # ideal driver, unloaded input, as in the Tian test above
    v1 = [1 / (1 + g) for g in loop]
    first = [(f, v.real, v.imag, 0.0, 0.0) for f, v in zip(frequency, v1)]
    second = [(f, 0.0, 0.0, 1.0, 0.0) for f in frequency]
    write_table(os.path.join(folder, f"{prefix}_{case}_v.txt"), ["frequency", "vx", "vx", "ix", "ix"], first)
    write_table(os.path.join(folder, f"{prefix}_{case}_i.txt"), ["frequency", "vx", "vx", "ix", "ix"], second)


def write_loop_bench(folder, drain_second, gate_second):
    frequency = [10 ** (k / 20) for k in range(40, 200)]
    for case, second in drain_second.items():
        write_probe_pair(folder, "loop", case, frequency, two_pole(frequency, 1000, 1e3, second))
    for case, second in gate_second.items():
        write_probe_pair(folder, "gate", case, frequency, two_pole(frequency, 300, 1e4, second))


DRAIN_CASES = ["code1_out1.0", "code1_out3.0", "code31_out1.0", "code31_out3.0"]
GATE_CASES = [f"code{code}_out{level}" for code in (1, 4, 31) for level in ("1.0", "3.0")]


@pytest.mark.parametrize("weak", [0, -1])
def test_loop_bench_keeps_the_two_loops_apart(tmp_path, weak):
    # one weak case in each loop, first or last, with a margin the other loop never has
    drain = {case: 50e6 for case in DRAIN_CASES}
    drain[DRAIN_CASES[weak]] = 0.5e6
    gate = {case: 100e6 for case in GATE_CASES}
    gate[GATE_CASES[weak]] = 20e6
    write_loop_bench(str(tmp_path), drain, gate)
    figures = measure.bench_loop(str(tmp_path))
    assert figures["phase_margin_deg"] == pytest.approx(analytic_margin(1000, 1e3, 0.5e6), abs=0.5)
    assert figures["gate_phase_margin_deg"] == pytest.approx(analytic_margin(300, 1e4, 20e6), abs=0.5)
    assert figures["phase_margin_deg"] < 50 < figures["gate_phase_margin_deg"] < 85


def test_loop_bench_needs_every_gate_case(tmp_path):
    write_loop_bench(str(tmp_path), {case: 50e6 for case in DRAIN_CASES},
                     {case: 100e6 for case in GATE_CASES[:-1]})
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(str(tmp_path))


# Core loop bench: the drawn core alone

CORE_CASES = [f"code{code}_out{level}" for code in (1, 31) for level in ("1.0", "3.0")]


def write_core_loop(folder, second_poles):
    # ideal driver and unloaded probe node: v = 1/(1+T) in the voltage run, i = 1 in the current run
    frequency = [10 ** (k / 20) for k in range(40, 200)]
    for case, second in second_poles.items():
        loop = two_pole(frequency, 1000, 1e3, second)
        voltage = [(f, (1 / (1 + g)).real, (1 / (1 + g)).imag, 0.0, 0.0) for f, g in zip(frequency, loop)]
        current = [(f, 0.0, 0.0, 1.0, 0.0) for f in frequency]
        names = ["frequency", "vx", "vx", "ix", "ix"]
        write_table(os.path.join(folder, f"core_loop_{case}_v.txt"), names, voltage)
        write_table(os.path.join(folder, f"core_loop_{case}_i.txt"), names, current)


@pytest.mark.parametrize("weak", [0, 1, 2, 3])
def test_core_loop_takes_the_worst_case(tmp_path, weak):
    poles = {case: 50e6 for case in CORE_CASES}
    poles[CORE_CASES[weak]] = 2e6
    write_core_loop(str(tmp_path), poles)
    figures = measure.bench_core_loop(str(tmp_path))
    weakest = analytic_margin(1000, 1e3, 2e6)
    # a second pole at half the frequency would read about 52 degrees
    assert figures["phase_margin_deg"] == pytest.approx(weakest, abs=0.5)
    assert 60 < weakest < 75
    tag = CORE_CASES[weak].replace(".", "v")
    assert figures[f"pm_{tag}_deg"] == pytest.approx(weakest, abs=0.5)
    assert figures[f"dc_gain_{tag}_db"] == pytest.approx(60, abs=0.1)
    others = [figures[f"pm_{case.replace('.', 'v')}_deg"] for case in CORE_CASES if case != CORE_CASES[weak]]
    assert min(others) > 85


def test_core_loop_fails_on_a_missing_or_garbled_case(tmp_path):
    write_core_loop(str(tmp_path), {case: 50e6 for case in CORE_CASES})
    (tmp_path / "core_loop_code31_out3.0_i.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_core_loop(str(tmp_path))
    write_core_loop(str(tmp_path), {case: 50e6 for case in CORE_CASES})
    (tmp_path / "core_loop_code1_out1.0_v.txt").write_text("frequency vx vx ix ix\n100 nan 0 0 0\n200 1 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_core_loop(str(tmp_path))
