import cmath
import math
import os
import shutil
import struct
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


# settling to 1 % of the final value: 19.84 uA at code 31, 1.28 uA at code 2
@pytest.mark.parametrize("tau_rise, tau_fall, edge", [(40e-9, 100e-9, "fall"), (100e-9, 20e-9, "rise")])
def test_step_settle_final_takes_each_edge_with_its_own_band(tmp_path, tau_rise, tau_fall, edge):
    fast, slow = step_waveform(tau_rise, tau_fall, 160e-9)
    figures = run_step(tmp_path, fast, slow)
    step = 29 * 64e-6
    rise = tau_rise * math.log(step / (0.01 * 31 * 64e-6))
    fall = tau_fall * math.log(step / (0.01 * 2 * 64e-6))
    # the half-sample delay of the code edge on the 1 ns grid
    expected = (fall if edge == "fall" else rise) + 0.5e-9
    assert figures["settle_final_ns"] == pytest.approx(expected * 1e9, rel=0.005)
    # 1 % of the step on both edges is a different figure
    assert figures["settle_ns"] == pytest.approx(max(tau_rise, tau_fall) * math.log(100) * 1e9 + 0.5, rel=0.005)


def test_step_fails_when_the_output_stays_at_code_31(tmp_path):
    fast, slow = step_waveform(40e-9, 40e-9, 200e-9)
    held = [(row[0], 31 * 64e-6 if row[0] > 0.5e-6 + 40e-9 * 10 else row[1]) + row[2:] for row in fast]
    with pytest.raises(measure.MeasureError, match="after the falling edge"):
        run_step(tmp_path, held, slow)


@pytest.mark.parametrize("code_high, code_low, where", [(30, 2, "after the rising edge"),
                                                        (31, 1, "after the falling edge"),
                                                        (31, 3, "after the falling edge")])
def test_step_fails_when_a_level_is_off_by_one_code(tmp_path, code_high, code_low, where):
    fast, slow = step_waveform(40e-9, 40e-9, 200e-9)
    moved = []
    for row in fast:
        value = row[1]
        if 0.9e-6 < row[0] <= 2.0e-6 + 1e-9:
            value = code_high * 64e-6
        elif row[0] > 2.5e-6:
            value = code_low * 64e-6
        moved.append((row[0], value) + row[2:])
    with pytest.raises(measure.MeasureError, match=where):
        run_step(tmp_path, moved, slow)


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


def sleep_table(folder, idd, iref=3.2e-6, vdd=3.6, vp=2.3):
    t = [k * 0.1e-6 for k in range(201)]
    write_table(os.path.join(folder, "sleep.txt"), ["time", "idd", "iref", "vp", "vdd"],
                [(x, idd + iref, iref, vp, vdd) for x in t])
    return measure.bench_average(folder, "sleep", 10e-6, 20e-6)


def test_sleep_reads_leakage_and_vdd_minus_vp(tmp_path):
    figures = sleep_table(str(tmp_path), 35e-9, vdd=3.6, vp=2.3)
    assert figures["idd_ua"] == pytest.approx(0.035)
    assert figures["vdd_minus_vp_v"] == pytest.approx(1.3)
    # VP above VDD reads negative, and a VP at half its distance reads half
    assert sleep_table(str(tmp_path), 35e-9, vdd=2.7, vp=2.9)["vdd_minus_vp_v"] == pytest.approx(-0.2)
    assert sleep_table(str(tmp_path), 35e-9, vdd=2.7, vp=2.05)["vdd_minus_vp_v"] == pytest.approx(0.65)


def test_sleep_vdd_minus_vp_is_read_at_the_end_of_the_run(tmp_path):
    t = [k * 0.1e-6 for k in range(201)]
    # VP sags from 2.3 V to 2.0 V over the first half and then stays
    write_table(tmp_path / "sleep.txt", ["time", "idd", "iref", "vp", "vdd"],
                [(x, 3.235e-6, 3.2e-6, 2.3 - 0.3 * min(x, 10e-6) / 10e-6, 3.3) for x in t])
    figures = measure.bench_average(str(tmp_path), "sleep", 10e-6, 20e-6)
    assert figures["vdd_minus_vp_v"] == pytest.approx(1.3)
    assert figures["vp_drift_mv"] == pytest.approx(0, abs=1e-6)


def test_sleep_refuses_a_supply_current_below_the_reference(tmp_path):
    # a few pA either way is the simulator's sum at the supply node
    assert sleep_table(str(tmp_path), -5e-12)["idd_ua"] == pytest.approx(-5e-6)
    with pytest.raises(measure.MeasureError):
        sleep_table(str(tmp_path), -2e-9)
    with pytest.raises(measure.MeasureError):
        sleep_table(str(tmp_path), -3.2e-6)


def test_sleep_needs_its_columns(tmp_path):
    t = [k * 0.1e-6 for k in range(201)]
    write_table(tmp_path / "sleep.txt", ["time", "idd", "vp", "vdd"], [(x, 3.2e-6, 2.3, 3.6) for x in t])
    with pytest.raises(measure.MeasureError):
        measure.bench_average(str(tmp_path), "sleep", 10e-6, 20e-6)
    (tmp_path / "sleep.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_average(str(tmp_path), "sleep", 10e-6, 20e-6)


# Copy bench

def test_copy_errors_at_both_codes(tmp_path):
    write_table(tmp_path / "copy.txt", ["code", "iout"], [(4, 4 * 64e-6 * 1.012), (31, 31 * 64e-6 * 0.995)])
    figures = measure.bench_copy(str(tmp_path))
    assert figures["error4_pct"] == pytest.approx(1.2)
    assert figures["error31_pct"] == pytest.approx(-0.5)
    # the codes the other way round, and a factor of 2
    write_table(tmp_path / "copy.txt", ["code", "iout"], [(31, 31 * 64e-6 * 2), (4, 4 * 64e-6 * 0.99)])
    figures = measure.bench_copy(str(tmp_path))
    assert figures["error31_pct"] == pytest.approx(100)
    assert figures["error4_pct"] == pytest.approx(-1.0)


def test_copy_needs_both_codes(tmp_path):
    write_table(tmp_path / "copy.txt", ["code", "iout"], [(4, 256e-6), (30, 30 * 64e-6)])
    with pytest.raises(measure.MeasureError):
        measure.bench_copy(str(tmp_path))
    (tmp_path / "copy.txt").write_text("code iout\n4 256e-6\n31 x\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_copy(str(tmp_path))


# Wake bench

def wake_table(folder, tau=100e-9, final=31 * 64e-6, enable_at=5e-6, tau_cg=20e-9, edge=True):
    t = [k * 1e-9 for k in range(9001)]
    rows = []
    for x in t:
        enable = 3.3 if x >= enable_at and edge else 0.0
        age = x - enable_at
        current = final * (1 - math.exp(-age / tau)) if age > 0 else 0.0
        cg = 1.4 - 1.0 * math.exp(-age / tau_cg) if age > 0 else 0.4
        rows.append((x, current, enable, 3.3, 2.1, cg, 1.0 if age > 0 else 0.0))
    write_table(os.path.join(folder, "wake.txt"), ["time", "iout", "en", "vdd", "vp", "cg", "g"], rows)
    return measure.bench_wake(folder, wake_at=5e-6, stop=9e-6)


def test_wake_time_from_the_enable_edge(tmp_path):
    figures = wake_table(str(tmp_path), tau=100e-9)
    assert figures["time_ns"] == pytest.approx(100 * math.log(100), rel=0.01)
    assert figures["iout_final_ua"] == pytest.approx(1984, rel=1e-4)
    # CG from 1 V below its 1.4 V level to 14 mV: 20 ns x ln(1 / 0.014)
    assert figures["cg_settle_ns"] == pytest.approx(20 * math.log(1 / 0.014), rel=0.01)
    assert figures["vp_settle_ns"] == pytest.approx(0, abs=1e-9)
    assert wake_table(str(tmp_path), tau=200e-9)["time_ns"] == pytest.approx(200 * math.log(100), rel=0.01)


def test_wake_fails_without_an_edge_or_code_31(tmp_path):
    with pytest.raises(measure.MeasureError, match="crossing"):
        wake_table(str(tmp_path), edge=False)
    with pytest.raises(measure.MeasureError):
        wake_table(str(tmp_path), final=4 * 64e-6)
    (tmp_path / "wake.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_wake(str(tmp_path), wake_at=5e-6, stop=9e-6)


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


def test_tian_probe_in_ngspice_with_loading(tmp_path):
    # the only check of the probe's combination on a loaded node, so a missing simulator fails it
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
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


# Conveyor DC transfer

GATES = ("0.65", "1.00", "1.30", "1.55")


def conveyor_drive(offset, edge, slope):
    """Drive in the firing direction: zero inside the window, slope x (|A - G| - edge) beyond it."""
    return max(0.0, abs(offset) - edge) * slope


def write_sweeps(folder, bench, edges=None, slopes=None, leak=None, resistor=50e3):
    """Conveyor sweeps with known window edges (V) and drive slopes (A/V), keyed by G and side. ccii_dc
    writes a third column of the same cell at rest (with leak), ccii_block does not."""
    edges = edges or {}
    slopes = slopes or {}
    names = ["v-sweep", "av", "ig1", "ig2"] + (["ig3"] if leak is not None else [])
    for gate_text in GATES:
        gate = float(gate_text)
        for side, sign in (("up", 1), ("down", -1)):
            edge = edges.get((gate_text, side), 0.25)
            slope = slopes.get((gate_text, side), 2e-3)
            rows = []
            for k in range(400):
                a = gate + sign * k * 0.002
                through_r = (a - gate) / resistor
                row = (a, a, through_r + sign * conveyor_drive(a - gate, edge, slope))
                rows.append(row + ((through_r + leak, through_r) if leak is not None else (through_r,)))
            write_table(os.path.join(folder, f"{bench}_{gate_text}_{side}.txt"), names, rows)


def write_ccii_dc(folder, edges=None, slopes=None, leak=0.0, resistor=50e3):
    write_sweeps(folder, "ccii_dc", edges, slopes, leak, resistor)
    t = [k * 10e-9 for k in range(201)]
    for gate_text in GATES:
        write_table(os.path.join(folder, f"ccii_rest_{gate_text}.txt"), ["time", "ig1", "ia1", "idd1"],
                    [(x, 0.2e-9, -1e-9, -6.9e-6) for x in t])
    write_table(os.path.join(folder, "ccii_power_down.txt"), ["time", "ig1", "ia1", "idd1"],
                [(x, 1e-12, 0.0, -5e-12) for x in t])


def test_ccii_dc_reads_edges_and_drive_beyond_them(tmp_path):
    write_ccii_dc(str(tmp_path), edges={("1.00", "up"): 0.28, ("1.00", "down"): 0.18}, leak=3e-9)
    figures = measure.bench_ccii_dc(str(tmp_path))
    # 1 uA on a 2 mA/V slope is 0.5 mV beyond the edge
    assert figures["win_hi_g100_v"] == pytest.approx(0.2805, abs=1e-5)
    assert figures["win_lo_g100_v"] == pytest.approx(-0.1805, abs=1e-5)
    assert figures["win_hi_g065_v"] == pytest.approx(0.2505, abs=1e-5)
    # 0.3 V beyond the 1 uA edge
    assert figures["iup_g100_ua"] == pytest.approx(601, abs=0.1)
    assert figures["idn_g100_ua"] == pytest.approx(-601, abs=0.1)
    assert figures["dvup_g100_v"] == pytest.approx(0.5805, abs=1e-5)
    assert figures["dvdn_g100_v"] == pytest.approx(-0.4805, abs=1e-5)
    assert figures["r_g130_kohm"] == pytest.approx(50)
    assert figures["ioff_max_na"] == pytest.approx(3)
    assert figures["irest_na"] == pytest.approx(0.2)
    assert figures["ia_rest_na"] == pytest.approx(1)
    assert figures["idd_rest_ua"] == pytest.approx(6.9)
    assert figures["idd_pd_na"] == pytest.approx(0.005)


@pytest.mark.parametrize("weak", [("0.65", "up"), ("1.55", "up"), ("0.65", "down"), ("1.55", "down")])
def test_ccii_dc_least_drive_in_either_order(tmp_path, weak):
    write_ccii_dc(str(tmp_path), slopes={weak: 1e-3})
    figures = measure.bench_ccii_dc(str(tmp_path))
    side = "iup_least_ua" if weak[1] == "up" else "idn_least_ua"
    other = "idn_least_ua" if weak[1] == "up" else "iup_least_ua"
    # half the slope: the edge moves 0.5 mV out and the drive halves
    assert figures[side] == pytest.approx(1e-3 * 0.301 * 1e6, abs=0.1)
    assert figures[other] == pytest.approx(601, abs=0.1)


def test_ccii_dc_refuses_a_conveyor_of_the_wrong_sign(tmp_path):
    write_ccii_dc(str(tmp_path), slopes={("1.30", "down"): -2e-3})
    with pytest.raises(measure.MeasureError):
        measure.bench_ccii_dc(str(tmp_path))


def test_ccii_dc_refuses_a_sweep_short_of_its_test_point(tmp_path):
    write_ccii_dc(str(tmp_path), edges={("0.65", "down"): 0.6})
    with pytest.raises(measure.MeasureError):
        measure.bench_ccii_dc(str(tmp_path))


def test_ccii_dc_missing_or_garbled(tmp_path):
    write_ccii_dc(str(tmp_path))
    (tmp_path / "ccii_rest_1.30.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_ccii_dc(str(tmp_path))
    write_ccii_dc(str(tmp_path))
    path = tmp_path / "ccii_dc_1.55_up.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_ccii_dc(str(tmp_path))


def test_window_edge_is_signed_by_the_sweep():
    offset = [k * 0.01 for k in range(50)]
    drive = [conveyor_drive(x, 0.2, 1e-3) for x in offset]
    assert measure.window_edge(offset, drive) == pytest.approx(0.201)
    assert measure.window_edge([-x for x in offset], drive) == pytest.approx(-0.201)
    assert measure.window_edge(offset, drive, 10e-6) == pytest.approx(0.21)
    with pytest.raises(measure.MeasureError):
        measure.window_edge(offset, [1e-3] * 50)
    with pytest.raises(measure.MeasureError):
        measure.window_edge(offset[::-1], drive[::-1])


# Conveyor step: fire and release against the window of the same run

def excursion(x, start, peak_at, back_at, height):
    """A - G: up from zero at start to height at peak_at, then straight down to zero at back_at."""
    if x <= start or x >= back_at:
        return 0.0
    if x < peak_at:
        return height * (x - start) / (peak_at - start)
    return height * (back_at - x) / (back_at - peak_at)


def write_ccii_tran(folder, delay=5e-9, edge=0.25, slope=2e-3, tau_fast=20e-9, tau_slow=80e-9, down_delay=None):
    down_delay = delay if down_delay is None else down_delay
    t = [k * 0.2e-9 for k in range(25001)]
    rows, slow = [], []
    for x in t:
        up = excursion(x, 1e-6, 1.02e-6, 1.42e-6, 0.6)
        down = excursion(x, 3e-6, 3.02e-6, 3.42e-6, 0.5)
        offset = up - down
        drive = (conveyor_drive(excursion(x - delay, 1e-6, 1.02e-6, 1.42e-6, 0.6), edge, slope)
                 - conveyor_drive(excursion(x - down_delay, 3e-6, 3.02e-6, 3.42e-6, 0.5), edge, slope))
        if x < 1e-6:
            mirror = 6.4e-6
        elif x < 3e-6:
            mirror = 99.2e-6 - 92.8e-6 * math.exp(-(x - 1e-6) / tau_fast)
        else:
            mirror = 6.4e-6 + 92.8e-6 * math.exp(-(x - 3e-6) / tau_fast)
        rows.append((x, 1.0 + offset, 1.0, drive, 0.5e-9 + drive, mirror, -6.9e-6))
        slow.append((x, 6.4e-6 if x < 1e-6 else 99.2e-6 - 92.8e-6 * math.exp(-(x - 1e-6) / tau_slow)))
    write_table(os.path.join(folder, "ccii_tran11.txt"), ["time", "av", "gv", "iccii", "ig", "im", "idd"], rows)
    write_table(os.path.join(folder, "ccii_tran00.txt"), ["time", "im"], slow)
    for name, gate, sign in (("ccii_window_up.txt", 1.05, 1), ("ccii_window_down.txt", 0.66, -1)):
        sweep = []
        for k in range(700):
            a = gate + sign * k * 0.001
            sweep.append((a, a, gate, sign * conveyor_drive(a - gate, edge, slope)))
        write_table(os.path.join(folder, name), ["v-sweep", "av", "gv", "iccii"], sweep)
    return measure.bench_ccii_tran(folder)


@pytest.mark.parametrize("delay", [5e-9, -3e-9])
def test_ccii_tran_release_against_the_window_of_the_run(tmp_path, delay):
    figures = write_ccii_tran(str(tmp_path), delay=delay)
    # the 10 uA edge is 5 mV beyond the window; read at the 1 uA edge, the slow
    # return of A - G (1.5 mV/ns) would shift the release by 3 ns
    assert figures["edge_up_mv"] == pytest.approx(255, abs=0.01)
    assert figures["edge_dn_mv"] == pytest.approx(-255, abs=0.01)
    assert figures["win_up_mv"] == pytest.approx(250.5, abs=0.01)
    assert figures["fire_up_ns"] == pytest.approx(delay * 1e9, abs=0.1)
    assert figures["release_up_ns"] == pytest.approx(delay * 1e9, abs=0.1)
    assert figures["fire_dn_ns"] == pytest.approx(delay * 1e9, abs=0.1)
    assert figures["release_dn_ns"] == pytest.approx(delay * 1e9, abs=0.1)
    assert figures["ipk_up_ua"] == pytest.approx(2e-3 * 0.35 * 1e6, rel=1e-3)
    assert figures["ipk_dn_ua"] == pytest.approx(-2e-3 * 0.25 * 1e6, rel=1e-3)


def test_ccii_tran_keeps_the_two_sides_apart(tmp_path):
    figures = write_ccii_tran(str(tmp_path), delay=2e-9, down_delay=8e-9)
    assert figures["release_up_ns"] == pytest.approx(2, abs=0.1)
    assert figures["release_dn_ns"] == pytest.approx(8, abs=0.1)
    # A - G where the drive falls through 10 uA, 2 ns after A - G passed 255 mV on its way back
    assert figures["a_minus_g_release_up_mv"] == pytest.approx(255 - 2 * 1.5, abs=0.1)
    assert figures["a_minus_g_release_dn_mv"] == pytest.approx(-(255 - 8 * 1.25), abs=0.1)
    assert figures["fires_up_rise"] == 1 and figures["fires_dn_rise"] == 0
    assert figures["fires_dn_fall"] == 1 and figures["fires_up_fall"] == 0


def test_ccii_tran_boost_rest_and_settling(tmp_path):
    figures = write_ccii_tran(str(tmp_path), tau_fast=20e-9, tau_slow=80e-9)
    assert figures["t_half11_ns"] == pytest.approx(20 * math.log(2), rel=0.01)
    assert figures["boost"] == pytest.approx(4, rel=0.01)
    assert figures["settle_up_ns"] == pytest.approx(20 * math.log(100), rel=0.01)
    assert figures["settle_dn_ns"] == pytest.approx(20 * math.log(100), rel=0.01)
    assert figures["irest_na"] == pytest.approx(0.5)
    assert figures["idd_rest_ua"] == pytest.approx(6.9)


def test_ccii_tran_missing_or_garbled(tmp_path):
    write_ccii_tran(str(tmp_path))
    (tmp_path / "ccii_window_down.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_ccii_tran(str(tmp_path))
    write_ccii_tran(str(tmp_path))
    (tmp_path / "ccii_window_up.txt").write_text("v-sweep av gv iccii\n1.05 1.05 1.05 0\n1.06 1.06 1.05\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_ccii_tran(str(tmp_path))


def test_ccii_tran_refuses_a_conveyor_that_never_lets_go(tmp_path):
    write_ccii_tran(str(tmp_path))
    path = tmp_path / "ccii_tran11.txt"
    names, rows = measure.read_rows(str(path))
    rows = [row[:3] + [300e-6 if row[0] > 1e-6 else row[3]] + row[4:] for row in rows]
    write_table(str(path), names, rows)
    with pytest.raises(measure.MeasureError):
        measure.bench_ccii_tran(str(tmp_path))


# Gate stress

GATE_CASE = os.path.join(CASES, "gate_stress")
ENABLED = ("code0", "code1", "code31", "step")


def write_raw(path, vectors, binary=True):
    """An ngspice raw file of real vectors, binary or ascii."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: case", "Date: none", "Plotname: case", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            for point in range(points):
                handle.write(struct.pack(f"<{len(names)}d", *(vectors[name][point] for name in names)))
        else:
            lines = header + ["Values:"]
            for point in range(points):
                lines.append(f" {point}\t{vectors[names[0]][point]!r}")
                lines += [f"\t{vectors[name][point]!r}" for name in names[1:]]
            handle.write(("\n".join(lines) + "\n").encode())


def gate_voltages(enabled=True, pb=0.5, bias=1.0):
    """Node voltages of the case cell at 3.6 V: EN as given, both speed bits low."""
    en = 3.6 if enabled else 0.0
    return {"v(vdd)": 3.6, "v(en)": en, "v(speed0)": 0.0, "v(speed1)": 0.0, "v(bias)": bias if enabled else 3.6,
            "v(outa)": 1.5, "v(xdut.enb)": 3.6 - en, "v(xdut.mid)": 3.6, "v(xdut.nor)": 3.6,
            "v(xdut.ref)": 0.7, "v(xdut.tail)": 0.35, "v(xdut.pb)": pb, "v(n.xdut.xmn1.nsg13_hv_nmos#bi)": 99.0}


def write_gate_case(folder, step=None, binary=True, **levels):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(GATE_CASE, name), folder)
    for case in ("code0", "code1", "code31"):
        write_raw(os.path.join(folder, f"gate_stress_{case}.raw"),
                  {key: [value] for key, value in gate_voltages(**levels).items()}, binary)
    write_raw(os.path.join(folder, "gate_stress_off.raw"),
              {key: [value] for key, value in gate_voltages(enabled=False).items()}, binary)
    trace = {key: [value] * 3 for key, value in gate_voltages(**levels).items()}
    trace["time"] = [0.0, 1e-9, 2e-9]
    for key, values in (step or {}).items():
        trace[key] = values
    write_raw(os.path.join(folder, "gate_stress_step.raw"), trace, binary)
    return measure.bench_gate_stress(folder)


def test_logic_nets_follow_inverters_and_stacks_but_not_switches():
    subcircuits, top = measure.read_netlist([os.path.join(GATE_CASE, name) for name in ("run.sp", "cells.spice")])
    devices = measure.mos_devices(subcircuits, top)
    assert sorted(device["name"] for device in devices)[:3] == ["xdut.xma", "xdut.xmg1", "xdut.xmg3"]
    assert {"xdut.xsub.xmb": "xdut.pb"}["xdut.xsub.xmb"] in [d["g"] for d in devices]
    assert [d["l"] for d in devices if d["name"] == "xdut.xmnn1"] == [pytest.approx(0.45e-6)]
    logic = measure.logic_nets(devices)
    assert {"en", "xdut.enb", "xdut.nor"} <= logic
    assert not {"bias", "xdut.ref", "xdut.mid", "xdut.pb", "outa"} & logic


def gate_device(name, kind, drain, gate, source):
    bulk = "vdd" if kind == "pmos" else "0"
    return {"name": name, "type": kind, "d": drain, "g": gate, "s": source, "b": bulk, "l": 1e-6}


def test_logic_nets_pass_a_keeper_on_the_middle_of_a_nor():
    # EN inverter, then a NOR of code0 and ENB whose PMOS middle has an NMOS keeper, then a restoring inverter
    devices = [gate_device("p1", "pmos", "enb", "en", "vdd"), gate_device("n1", "nmos", "enb", "en", "0"),
               gate_device("pa", "pmos", "kb", "code0", "kp"), gate_device("pb", "pmos", "kp", "enb", "vdd"),
               gate_device("keep", "nmos", "kp", "enb", "0"),
               gate_device("na", "nmos", "kb", "code0", "0"), gate_device("nb", "nmos", "kb", "enb", "0"),
               gate_device("pr", "pmos", "bit", "kb", "vdd"), gate_device("nr", "nmos", "bit", "kb", "0")]
    assert {"enb", "kb", "bit"} <= measure.logic_nets(devices)

    # the same keeper to a bias net instead of a rail leaves the NOR's output out
    devices[4] = gate_device("keep", "nmos", "kp", "enb", "bias")
    logic = measure.logic_nets(devices)
    assert "enb" in logic and not {"kb", "bit"} & logic


@pytest.mark.parametrize("binary", [True, False])
def test_gate_stress_names_the_worst_device_of_each_group(tmp_path, binary):
    figures, lines = write_gate_case(str(tmp_path), binary=binary, pb=0.5, bias=1.0)
    # xmb: PB at 0.5 V against its source at 3.6 V, xma: BIAS at 1.0 V
    assert figures["signal_vgs_max_v"] == pytest.approx(3.1)
    assert any("largest signal |VGS| 3.100 V on xdut.xsub.xmb" in line for line in lines)
    assert figures["signal_over_3v3"] == 0
    assert figures["pin_vgs_max_v"] == pytest.approx(3.6)
    # the 0.45 um NMOS of the NOR sees 3.6 V from NOR to its gate
    assert figures["pin_short_over_3v0"] == 1
    assert any(line.startswith("pin over 3.3 V: xdut.xmnn1 nmos L 0.45 um") for line in lines)
    assert figures["signal_devices"] == 3 and figures["pin_devices"] == 8


def test_gate_stress_in_either_order(tmp_path):
    figures, lines = write_gate_case(str(tmp_path), pb=3.0, bias=3.5)
    assert figures["signal_vgs_max_v"] == pytest.approx(3.5)
    assert any("largest signal |VGS| 3.500 V on xdut.xma" in line for line in lines)
    assert figures["signal_over_3v3"] == 1
    # power-down holds BIAS at 3.6 V, counted apart
    assert figures["signal_off_vgs_max_v"] == pytest.approx(3.6)
    assert figures["signal_off_over_3v3"] == 1


def test_gate_stress_takes_the_worst_instant_of_the_step(tmp_path):
    figures, lines = write_gate_case(str(tmp_path), step={"v(xdut.pb)": [0.5, -0.2, 0.5]})
    assert figures["signal_vgs_max_v"] == pytest.approx(3.8)
    assert any("3.800 V on xdut.xsub.xmb (step)" in line for line in lines)


def test_gate_stress_refuses_missing_or_garbled_input(tmp_path):
    write_gate_case(str(tmp_path))
    (tmp_path / "gate_stress_code1.raw").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_gate_stress(str(tmp_path))
    write_gate_case(str(tmp_path))
    data = (tmp_path / "gate_stress_step.raw").read_bytes()
    (tmp_path / "gate_stress_step.raw").write_bytes(data[:-8])
    with pytest.raises(measure.MeasureError):
        measure.bench_gate_stress(str(tmp_path))
    voltages = {key: [value] for key, value in gate_voltages().items() if key != "v(xdut.ref)"}
    write_raw(str(tmp_path / "gate_stress_code0.raw"), voltages)
    with pytest.raises(measure.MeasureError):
        measure.bench_gate_stress(str(tmp_path))
    (tmp_path / "gate_stress_code0.raw").write_text("Title: case\nnothing else\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_gate_stress(str(tmp_path))


# Open LED

def write_open_led(folder, bump=0.15, dip=0.0, final=31 * 64e-6, reconnect=True):
    """LED away from 1 us to 2 us: on reconnection a 100 mA charge-sharing spike of 0.5 ns,
    then bump x final decaying over 30 ns from 10 ns on, and a dip of dip x final at 60 to 80 ns."""
    rows = []
    for k in range(5001):
        x = k * 1e-9
        connected = x < 1e-6 or (reconnect and x >= 2e-6)
        control = 1.0 if connected else 0.0
        if not connected:
            led = 0.0
        elif x < 1e-6:
            led = final
        else:
            age = x - 2e-6
            led = final + 100e-3 * math.exp(-age / 0.5e-9)
            if age >= 10e-9:
                led += bump * final * math.exp(-(age - 10e-9) / 30e-9)
            if 60e-9 <= age <= 80e-9:
                led -= dip * final
        out = 1.5 if connected else 0.0
        cg = 1.4 if x < 1e-6 else 2.0 if not connected else 1.4 + 1.5 * math.exp(-(x - 2e-6) / 20e-9)
        g = 1.05 + (0.2 * math.exp(-(x - 2e-6) / 20e-9) if x >= 2e-6 else 0.0)
        rows.append((x, led, led, out, cg, 0.6 * out / 1.5, 0.6, g, control))
    write_table(os.path.join(folder, "open_led.txt"),
                ["time", "iout", "iled", "out", "cg", "dout", "din", "g", "control"], rows)
    return measure.bench_open_led(folder)


def test_open_led_reads_past_the_charge_sharing(tmp_path):
    figures = write_open_led(str(tmp_path), bump=0.15)
    assert figures["overshoot_pct"] == pytest.approx(15, abs=0.05)
    # 0.15 exp(-t / 30 ns) falls to 1 % at 30 ns x ln 15, 10 ns after reconnection
    assert figures["recover_ns"] == pytest.approx(10 + 30 * math.log(15), abs=1)
    assert figures["led_peak_ma"] == pytest.approx(100 + 1.984, abs=0.5)
    assert figures["cg_open_max_v"] == pytest.approx(2.0)
    assert figures["cg_reconnect_max_v"] == pytest.approx(2.9, abs=0.01)
    assert figures["dout_open_min_v"] == pytest.approx(0)
    assert figures["g_reconnect_rise_mv"] == pytest.approx(200, abs=1)
    assert figures["iout_final_ua"] == pytest.approx(1984, abs=0.5)
    # twice the bump reads twice the overshoot
    assert write_open_led(str(tmp_path), bump=0.30)["overshoot_pct"] == pytest.approx(30, abs=0.05)


def test_open_led_keeps_overshoot_and_undershoot_apart(tmp_path):
    figures = write_open_led(str(tmp_path), bump=0.15, dip=0.4)
    assert figures["overshoot_pct"] == pytest.approx(15, abs=0.05)
    assert figures["undershoot_pct"] == pytest.approx(40 - 15 * math.exp(-70 / 30), abs=0.05)
    figures = write_open_led(str(tmp_path), bump=0.0, dip=0.1)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.05)
    assert figures["undershoot_pct"] == pytest.approx(10, abs=0.05)
    assert figures["recover_ns"] == pytest.approx(80, abs=1.5)


def test_open_led_refuses_a_wrong_level_or_no_reconnection(tmp_path):
    with pytest.raises(measure.MeasureError):
        write_open_led(str(tmp_path), final=4 * 64e-6)
    with pytest.raises(measure.MeasureError):
        write_open_led(str(tmp_path), reconnect=False)
    (tmp_path / "open_led.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_open_led(str(tmp_path))


# Code 1

def write_lowcode(folder, tau_out=200e-9, tau_slow=400e-9, slow_node="up_ref", drop=None):
    """Both lowcode runs: the output settles with tau_out after the edge at 2 us, slow_node with tau_slow, others at once."""
    t = [k * 4e-9 for k in range(2001)]
    names = ["time", "iout", "en", "code0", "vdd", "a", "g"] + [n for n in measure.LOWCODE_NODES if n not in ("a", "g")]
    for mode in (1, 0):
        rows = []
        for x in t:
            after = x >= 2e-6
            age = x - 2e-6
            iout = 64e-6 * (1 - math.exp(-age / tau_out)) if after else 0.0
            pin = 3.3 if after else 0.0
            levels = {}
            for node in measure.LOWCODE_NODES:
                level = 0.6 if node != "g" else 0.5
                tau = tau_slow if node == slow_node else 1e-9
                levels[node] = level * (1 - 0.5 * math.exp(-age / tau)) if after else 0.5 * level
            levels["a"] = levels["g"] + (0.12 * math.exp(-age / tau_out) if after else 0.0)
            en, code0 = (pin, 3.3) if mode else (3.3, pin)
            rows.append([x, iout, en, code0, 3.3, levels["a"], levels["g"]]
                        + [levels[n] for n in names[7:]])
        columns = [n for n in names if n != drop]
        write_table(os.path.join(folder, f"lowcode{mode}.txt"), columns,
                    [[value for name, value in zip(names, row) if name != drop] for row in rows])
    notes = []
    return measure.bench_lowcode(folder, edge=2e-6, stop=8e-6, notes=notes), notes


@pytest.mark.parametrize("slow", ["up_ref", "vp"])
def test_lowcode_times_the_output_and_names_the_slowest_node(tmp_path, slow):
    figures, notes = write_lowcode(str(tmp_path), slow_node=slow)
    assert figures["step_code0_to_1_ns"] == pytest.approx(200 * math.log(100), rel=0.01)
    assert figures["wake_code1_ns"] == pytest.approx(200 * math.log(100), rel=0.01)
    # half the level away, back to 1 % of it: tau ln 50
    assert figures[f"wake_code1_{slow}_settle_ns"] == pytest.approx(400 * math.log(50), rel=0.01)
    assert notes[0].startswith(f"wake_code1: slowest node {slow},")
    assert figures["step_code0_to_1_a_minus_g_peak_mv"] == pytest.approx(120, abs=1)
    assert figures["step_code0_to_1_g_final_v"] == pytest.approx(0.5, abs=1e-4)


def test_lowcode_needs_every_node(tmp_path):
    with pytest.raises(measure.MeasureError):
        write_lowcode(str(tmp_path), drop="dn_ref")


# DAC block: code 31 across A's working range

def write_dac_block(folder, error_at, reference=3.2e-6, start=0.45, stop=1.55):
    """I(A) = 31 x 3.2 uA x (1 + error_at(A) / 100) along a sweep of A."""
    count = round((stop - start) / 0.01)
    rows = []
    for k in range(count + 1):
        a = start + k * 0.01
        rows.append((a, 31 * 3.2e-6 * (1 + error_at(a) / 100), reference))
    write_table(os.path.join(folder, "dac_block.txt"), ["av", "ia", "iref"], rows)
    return measure.bench_dac_block(folder)


def test_dac_block_reads_a_flat_gain_error(tmp_path):
    figures = write_dac_block(str(tmp_path), lambda a: 0.2)
    assert figures["full_scale_error_pct"] == pytest.approx(0.2)
    assert figures["ia_spread_pct"] == pytest.approx(0, abs=1e-9)
    # half the units read -50 %, and the measured reference is reported beside the nominal one
    figures = write_dac_block(str(tmp_path), lambda a: -50.0, reference=3.0e-6)
    assert figures["full_scale_error_pct"] == pytest.approx(-50)
    assert figures["full_scale_vs_iref_pct"] == pytest.approx((0.5 * 3.2 / 3.0 - 1) * 100)
    assert figures["iref_ua"] == pytest.approx(3.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_dac_block_takes_the_worst_end_of_a_in_either_order(tmp_path, sign):
    # +0.4 % at one end and -0.6 % at the other: the worst keeps its sign
    figures = write_dac_block(str(tmp_path), lambda a: 0.4 - 1.0 * (a - 0.45) / 1.1 if sign > 0
                              else -0.6 + 1.0 * (a - 0.45) / 1.1)
    assert figures["full_scale_error_pct"] == pytest.approx(-0.6)
    assert figures["full_scale_error_a_v"] == pytest.approx(1.55 if sign > 0 else 0.45)
    assert figures["full_scale_error_low_a_pct"] == pytest.approx(0.4 if sign > 0 else -0.6)
    assert figures["ia_spread_pct"] == pytest.approx(1.0)


def test_dac_block_catches_a_collapse_inside_the_range(tmp_path):
    # the DAC leaves compliance above 1.4 V
    figures = write_dac_block(str(tmp_path), lambda a: 0.05 if a < 1.4 else -5.0 * (a - 1.4) / 0.15)
    assert figures["full_scale_error_pct"] == pytest.approx(-5.0, abs=0.01)


def test_dac_block_needs_the_whole_range_and_its_columns(tmp_path):
    with pytest.raises(measure.MeasureError):
        write_dac_block(str(tmp_path), lambda a: 0.0, stop=1.2)
    with pytest.raises(measure.MeasureError):
        write_dac_block(str(tmp_path), lambda a: 0.0, start=0.65)
    write_table(tmp_path / "dac_block.txt", ["av", "ia"], [(0.45, 99.2e-6), (1.55, 99.2e-6)])
    with pytest.raises(measure.MeasureError):
        measure.bench_dac_block(str(tmp_path))
    (tmp_path / "dac_block.txt").write_text("av ia iref\n0.45 99.2e-6 3.2e-6\n1.55 nan 3.2e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_dac_block(str(tmp_path))
    (tmp_path / "dac_block.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_dac_block(str(tmp_path))


# Conveyor block: the drive figure of ccii_dc, alone

def write_ccii_block(folder, edges=None, slopes=None, resistor=50e3):
    write_sweeps(folder, "ccii_block", edges, slopes, None, resistor)
    return measure.bench_ccii_block(folder)


def test_ccii_block_drive_beyond_the_edge(tmp_path):
    figures = write_ccii_block(str(tmp_path), edges={("1.00", "up"): 0.28})
    # 0.3 V beyond the 1 uA edge on a 2 mA/V slope
    assert figures["drive_min_ua"] == pytest.approx(601, abs=0.1)
    assert figures["win_hi_g100_v"] == pytest.approx(0.2805, abs=1e-5)
    # the current in R, the same in both copies, is not drive
    assert write_ccii_block(str(tmp_path), resistor=5e3)["drive_min_ua"] == pytest.approx(601, abs=0.1)


@pytest.mark.parametrize("weak", [("0.65", "up"), ("1.55", "up"), ("0.65", "down"), ("1.55", "down")])
def test_ccii_block_takes_the_weaker_side_in_either_order(tmp_path, weak):
    figures = write_ccii_block(str(tmp_path), slopes={weak: 0.9e-3})
    assert figures["drive_min_ua"] == pytest.approx(0.9e-3 * (0.3 + 1e-6 / 0.9e-3) * 1e6, abs=0.1)
    side = "iup_least_ua" if weak[1] == "up" else "idn_least_ua"
    other = "idn_least_ua" if weak[1] == "up" else "iup_least_ua"
    assert figures[side] == pytest.approx(figures["drive_min_ua"])
    assert figures[other] == pytest.approx(601, abs=0.1)


def test_ccii_block_refuses_a_wrong_sign_a_short_sweep_or_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        write_ccii_block(str(tmp_path), slopes={("1.00", "down"): -2e-3})
    with pytest.raises(measure.MeasureError):
        write_ccii_block(str(tmp_path), edges={("0.65", "down"): 0.6})
    write_ccii_block(str(tmp_path))
    (tmp_path / "ccii_block_1.30_down.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_ccii_block(str(tmp_path))
