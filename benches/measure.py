#!/usr/bin/env python3
"""Figures of the Tausink benches, computed from what each deck writes."""

import argparse
import cmath
import math
import os
import struct
import sys

LSB_OUT = 64e-6
STEP_LOW, STEP_HIGH = 2, 31
SETTLE_FRACTION = 0.01
FIRE_THRESHOLD = 10e-6


class MeasureError(Exception):
    pass


# Input files

def read_rows(path):
    """Header and numeric rows of a whitespace table, as wrdata writes it with wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names, rows = lines[0], []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {row}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite in {row}")
        rows.append(values)
    return names, rows


def read_table(path):
    """Columns of a table by name."""
    names, rows = read_rows(path)
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def read_complex_table(path):
    """wrdata of complex vectors: the scale, then a real and an imaginary column each."""
    names, rows = read_rows(path)
    if len(names) < 3 or (len(names) - 1) % 2:
        raise MeasureError(f"{path}: header {names} is not a scale and pairs")
    pairs = names[1::2]
    if names[2::2] != pairs:
        raise MeasureError(f"{path}: header {names} does not repeat each name twice")
    scale = [row[0] for row in rows]
    columns = {name: [complex(row[1 + 2 * index], row[2 + 2 * index]) for row in rows]
               for index, name in enumerate(pairs)}
    return scale, columns


def column(table, name):
    key = name.lower()
    for existing in table:
        if existing.lower() == key:
            return table[existing]
    raise MeasureError(f"no column {name} among {sorted(table)}")


# Waveform measurements

def crossing(t, y, level, after=0.0, rising=True):
    """First time after `after` at which y crosses level in the given direction."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        below, above = y[k - 1] < level, y[k] >= level
        if rising and below and above or not rising and not below and not above:
            if y[k] == y[k - 1]:
                return t[k]
            return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")


def mean_over(t, y, start, stop):
    """Time average of y from start to stop (trapezoids on the simulator's own points)."""
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if t[0] > start or t[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} is outside the run ({t[0]:g} to {t[-1]:g})")
    area = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], start), min(t[k], stop)
        if b <= a:
            continue
        slope = (y[k] - y[k - 1]) / (t[k] - t[k - 1])
        ya = y[k - 1] + slope * (a - t[k - 1])
        yb = y[k - 1] + slope * (b - t[k - 1])
        area += 0.5 * (ya + yb) * (b - a)
    return area / (stop - start)


def settle_time(t, y, start, stop, final, band):
    """Time after start from which y stays within band of final up to stop."""
    if band <= 0:
        raise MeasureError("settling band must be positive")
    last_outside = None
    for k in range(len(t)):
        if t[k] < start or t[k] > stop:
            continue
        if abs(y[k] - final) > band:
            last_outside = k
    if last_outside is None:
        return 0.0
    if last_outside + 1 >= len(t) or t[last_outside + 1] > stop:
        raise MeasureError(f"not settled within {band:g} of {final:g} by {stop:g}")
    k = last_outside
    target = final + band if y[k] > final else final - band
    if y[k + 1] == y[k]:
        return t[k + 1] - start
    when = t[k] + (target - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    return max(when, start) - start


def extreme(t, y, start, stop, highest=True):
    values = [v for time, v in zip(t, y) if start <= time <= stop]
    if not values:
        raise MeasureError(f"no points between {start:g} and {stop:g}")
    return max(values) if highest else min(values)


def firings(t, current, start, stop, threshold=FIRE_THRESHOLD):
    """Number of times the current rises through the threshold between start and stop."""
    count, above = 0, None
    for time, value in zip(t, current):
        if time < start or time > stop:
            continue
        now = value >= threshold
        if above is not None and now and not above:
            count += 1
        if above is None and now:
            count += 1
        above = now
    return count


def releases(t, current, start, stop, threshold=FIRE_THRESHOLD):
    """Times at which the current falls back through the threshold between start and stop."""
    times, previous = [], None
    for k in range(len(t)):
        if t[k] < start or t[k] > stop:
            continue
        if previous is not None and current[previous] >= threshold > current[k]:
            share = (threshold - current[previous]) / (current[k] - current[previous])
            times.append(t[previous] + share * (t[k] - t[previous]))
        previous = k
    if previous is not None and current[previous] >= threshold:
        raise MeasureError(f"the conveyor is still firing at {t[previous]:g}")
    return times


def value_at(t, y, when):
    for k in range(1, len(t)):
        if t[k - 1] <= when <= t[k]:
            if t[k] == t[k - 1]:
                return y[k]
            return y[k - 1] + (y[k] - y[k - 1]) * (when - t[k - 1]) / (t[k] - t[k - 1])
    raise MeasureError(f"{when:g} is outside the run")


def release_gap(t, current, a, g, start, stop):
    """A - G at the conveyor release of largest |A - G| between start and stop, and its time."""
    found = releases(t, current, start, stop)
    if not found:
        raise MeasureError(f"no conveyor release between {start:g} and {stop:g}")
    gaps = [(value_at(t, a, when) - value_at(t, g, when), when) for when in found]
    return max(gaps, key=lambda gap: abs(gap[0]))


# Bench figures

def code_errors(codes, currents, first=1):
    """Worst |I / (code x LSB) - 1| in % over the codes from `first` up, and its code."""
    worst, worst_code = None, None
    for code, current in zip(codes, currents):
        if code < first:
            continue
        error = abs(current / (code * LSB_OUT) - 1) * 100
        if worst is None or error > worst:
            worst, worst_code = error, code
    if worst is None:
        raise MeasureError("no code to judge")
    return worst, worst_code


def dac_gain(codes, currents, reference):
    """DAC gain errors in % against code x reference: the least-squares slope over every code, and code 31 alone."""
    if len(codes) < 2 or len(set(codes)) < 2:
        raise MeasureError("the DAC gain needs at least two codes")
    if not reference > 0:
        raise MeasureError(f"reference current {reference:g} is not positive")
    if 31 not in codes:
        raise MeasureError("no code 31 to judge the DAC gain at")
    count = len(codes)
    mean_code, mean_current = sum(codes) / count, sum(currents) / count
    spread = sum((code - mean_code) ** 2 for code in codes)
    slope = sum((code - mean_code) * (current - mean_current) for code, current in zip(codes, currents)) / spread
    full = currents[codes.index(31)]
    return (slope / reference - 1) * 100, (full / (31 * reference) - 1) * 100


def edge_figures(t, current, edge, stop, step_size):
    """Settling of one code edge: times to the band of the step and to 1% of the final value."""
    final = mean_over(t, current, stop - 50e-9, stop)
    settle = settle_time(t, current, edge, stop, final, SETTLE_FRACTION * step_size)
    settle_final = settle_time(t, current, edge, stop, final, SETTLE_FRACTION * abs(final))
    return final, settle, settle_final


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain from a Tian probe, with v and i taken at the loop input node x.

    The probe source has its + side at x and i is the current through it from x
    towards the driver. Run 1 drives the probe voltage, run 2 injects current into x.
    """
    gain = []
    for a, b, c, d in zip(v1, i1, v2, i2):
        denominator = 2 * (b * c - a * d) + a + d
        if denominator == 0:
            raise MeasureError("Tian probe runs are degenerate")
        gain.append(-1 / (1 - 1 / denominator))
    return gain


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity-gain crossing of the loop gain."""
    magnitudes = [abs(g) for g in gain]
    if magnitudes[0] <= 1:
        raise MeasureError(f"loop gain {magnitudes[0]:g} at {frequency[0]:g} Hz is not above 1")
    for k in range(1, len(gain)):
        if magnitudes[k] <= 1 < magnitudes[k - 1]:
            share = math.log(magnitudes[k - 1]) / (math.log(magnitudes[k - 1]) - math.log(magnitudes[k]))
            phase_before = math.degrees(cmath.phase(gain[k - 1]))
            phase_after = phase_before + math.degrees(cmath.phase(gain[k] / gain[k - 1]))
            phase = phase_before + share * (phase_after - phase_before)
            margin = 180 + phase
            while margin > 180:
                margin -= 360
            while margin <= -180:
                margin += 360
            return margin, math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    raise MeasureError("loop gain never falls to 1")


def bench_codes(folder):
    table = read_table(os.path.join(folder, "codes.txt"))
    codes, currents = column(table, "code"), column(table, "iout")
    if sorted(int(c) for c in codes) != list(range(32)):
        raise MeasureError(f"codes.txt holds codes {codes}, not 0 to 31")
    worst, worst_code = code_errors(codes, currents)
    zero = currents[codes.index(0)]
    figures = {"error_max_pct": worst, "error_max_code": worst_code, "code0_ua": zero * 1e6}

    # DAC gain against the reference current of the same operating points
    dac, reference = column(table, "idac"), column(table, "iref")
    mean_reference = sum(reference) / len(reference)
    if max(reference) - min(reference) > 1e-3 * mean_reference:
        raise MeasureError(f"the reference current moves from {min(reference):g} to {max(reference):g} over the codes")
    slope_error, full_error = dac_gain(codes, dac, mean_reference)
    figures["dac_gain_error_pct"] = slope_error
    figures["dac_error31_pct"] = full_error
    figures["dac_code0_na"] = dac[codes.index(0)] * 1e9
    figures["iref_ua"] = mean_reference * 1e6
    return figures


def bench_copy(folder):
    table = read_table(os.path.join(folder, "copy.txt"))
    result = {}
    for code, current in zip(column(table, "code"), column(table, "iout")):
        result[f"error{int(code)}_pct"] = (current / (code * LSB_OUT) - 1) * 100
    for name in ("error4_pct", "error31_pct"):
        if name not in result:
            raise MeasureError(f"copy.txt has no point for {name}")
    return result


def bench_rout(folder):
    table = read_table(os.path.join(folder, "rout.txt"))
    points = dict(zip(column(table, "vout"), column(table, "iout")))
    if 1.0 not in points or 3.0 not in points:
        raise MeasureError(f"rout.txt holds outputs {sorted(points)}, not 1.0 and 3.0 V")
    change = abs(points[3.0] - points[1.0]) / points[1.0] * 100
    return {"change_pct": change, "iout_1v0_ma": points[1.0] * 1e3, "iout_3v0_ma": points[3.0] * 1e3}


def bench_step(folder, rise_at, fall_at, stop):
    fast = read_table(os.path.join(folder, "step11.txt"))
    slow = read_table(os.path.join(folder, "step00.txt"))
    t, current, code_pin = column(fast, "time"), column(fast, "iout"), column(fast, "code4")
    vdd = column(fast, "vdd")[0]
    step_size = (STEP_HIGH - STEP_LOW) * LSB_OUT

    rise_edge = crossing(t, code_pin, vdd / 2, after=rise_at - 10e-9, rising=True)
    fall_edge = crossing(t, code_pin, vdd / 2, after=fall_at - 10e-9, rising=False)
    start = mean_over(t, current, rise_at - 50e-9, rise_at - 5e-9)
    high, rise_settle, rise_final = edge_figures(t, current, rise_edge, fall_at, step_size)
    low, fall_settle, fall_final = edge_figures(t, current, fall_edge, stop, step_size)

    # settle_time reads 0 when nothing leaves the band, so each level must be its code's
    band = SETTLE_FRACTION * step_size
    for where, level, code in (("before the rising edge", start, STEP_LOW), ("after the rising edge", high, STEP_HIGH),
                               ("after the falling edge", low, STEP_LOW)):
        if abs(level - code * LSB_OUT) > band:
            raise MeasureError(f"{where} the output ends at {level * 1e6:.1f} uA, "
                               f"not within {band * 1e6:.2f} uA of code {code}")

    overshoot = (extreme(t, current, rise_edge, fall_at, True) - high) / step_size * 100
    undershoot = (low - extreme(t, current, fall_edge, stop, False)) / step_size * 100
    din = column(fast, "din")
    lowest_din = extreme(t, din, fall_edge, stop, False)

    half = start + 0.5 * (high - start)
    half_fast = crossing(t, current, half, after=rise_edge) - rise_edge
    t_slow, current_slow, code_slow = column(slow, "time"), column(slow, "iout"), column(slow, "code4")
    rise_slow = crossing(t_slow, code_slow, vdd / 2, after=rise_at - 10e-9, rising=True)
    half_slow = crossing(t_slow, current_slow, half, after=rise_slow) - rise_slow

    figures = {
        "settle_ns": max(rise_settle, fall_settle) * 1e9,
        "settle_rise_ns": rise_settle * 1e9,
        "settle_fall_ns": fall_settle * 1e9,
        "settle_final_ns": max(rise_final, fall_final) * 1e9,
        "overshoot_pct": max(overshoot, undershoot),
        "overshoot_rise_pct": overshoot,
        "undershoot_fall_pct": undershoot,
        "ccii_boost": half_slow / half_fast,
        "half_rise_speed11_ns": half_fast * 1e9,
        "half_rise_speed00_ns": half_slow * 1e9,
        "din_lowest_v": lowest_din,
        "iout_code2_ua": low * 1e6,
        "iout_code31_ua": high * 1e6,
    }
    up, down = column(fast, "iccii_up"), column(fast, "iccii_down")
    figures["iccii_up_peak_ua"] = extreme(t, up, rise_edge, fall_at, True) * 1e6
    figures["iccii_down_peak_ua"] = extreme(t, down, fall_edge, stop, True) * 1e6
    figures["ccii_fires_rise_up"] = firings(t, up, rise_edge, fall_edge)
    figures["ccii_fires_rise_down"] = firings(t, down, rise_edge, fall_edge)
    figures["ccii_fires_fall_down"] = firings(t, down, fall_edge, stop)
    figures["ccii_fires_fall_up"] = firings(t, up, fall_edge, stop)
    figures["ccii_opposite_fires"] = figures["ccii_fires_rise_down"] + figures["ccii_fires_fall_up"]

    # A - G where the firing side lets go
    a, g = column(fast, "a"), column(fast, "g")
    for name, side, start, end in (("rise", up, rise_edge, fall_edge), ("fall", down, fall_edge, stop)):
        gap, when = release_gap(t, side, a, g, start, end)
        figures[f"a_minus_g_release_{name}_mv"] = gap * 1e3
        figures[f"release_{name}_ns"] = (when - start) * 1e9
    return figures


# The sleep figure is the difference of two nearly equal currents. ngspice holds
# the supply node's current sum to abstol (1 pA), and the cold corners read a few
# pA, so a difference below -1 nA is a bench fault and not a leakage.
DIFFERENCE_TOLERANCE = 1e-9


def bench_average(folder, name, start, stop):
    """Supply current less the reference current measured in the same run, averaged."""
    table = read_table(os.path.join(folder, f"{name}.txt"))
    t = column(table, "time")
    supply = mean_over(t, column(table, "idd"), start, stop)
    reference = mean_over(t, column(table, "iref"), start, stop)
    if supply - reference < -DIFFERENCE_TOLERANCE:
        raise MeasureError(f"the supply current ({supply * 1e6:.4f} uA) is below the reference current "
                           f"({reference * 1e6:.4f} uA) by more than {DIFFERENCE_TOLERANCE * 1e9:g} nA")
    vp = column(table, "vp")
    vp_start = mean_over(t, vp, start, start + 0.1 * (stop - start))
    vp_stop = mean_over(t, vp, stop - 0.1 * (stop - start), stop)
    figures = {"idd_ua": (supply - reference) * 1e6, "iref_ua": reference * 1e6,
               "idd_total_ua": supply * 1e6, "vp_drift_mv": (vp_stop - vp_start) * 1e3, "vp_v": vp_stop}
    if any(key.lower() == "vdd" for key in table):
        figures["vdd_minus_vp_v"] = mean_over(t, column(table, "vdd"), stop - 0.1 * (stop - start), stop) - vp_stop
    return figures


def bench_wake(folder, wake_at, stop):
    table = read_table(os.path.join(folder, "wake.txt"))
    t, current, enable = column(table, "time"), column(table, "iout"), column(table, "en")
    vdd = column(table, "vdd")[0]
    edge = crossing(t, enable, vdd / 2, after=wake_at - 10e-9, rising=True)
    final = mean_over(t, current, stop - 100e-9, stop)
    if final < 0.8 * STEP_HIGH * LSB_OUT:
        raise MeasureError(f"the output reached {final * 1e6:.1f} uA, not code 31")
    figures = {"time_ns": settle_time(t, current, edge, stop, final, SETTLE_FRACTION * final) * 1e9,
               "iout_final_ua": final * 1e6}
    for node in ("vp", "cg", "g"):
        trace = column(table, node)
        level = mean_over(t, trace, stop - 100e-9, stop)
        figures[f"{node}_settle_ns"] = settle_time(t, trace, edge, stop, level, 0.01 * max(abs(level), 0.1)) * 1e9
    return figures


def bench_powerup(folder, ramp_end, stop):
    """Time from the end of the supply ramp until the output stays within 1 % of its final value."""
    table = read_table(os.path.join(folder, "powerup.txt"))
    t, current = column(table, "time"), column(table, "iout")
    final = mean_over(t, current, stop - 100e-9, stop)
    if final < 0.8 * STEP_HIGH * LSB_OUT:
        raise MeasureError(f"the output reached {final * 1e6:.1f} uA, not code 31")
    return {"time_ns": settle_time(t, current, ramp_end, stop, final, SETTLE_FRACTION * final) * 1e9,
            "iout_final_ua": final * 1e6,
            "vp_below_vdd_v": mean_over(t, column(table, "vdd"), stop - 100e-9, stop)
            - mean_over(t, column(table, "vp"), stop - 100e-9, stop)}


LOWCODE_NODES = ("a", "g", "din", "dout", "cg", "vp", "vpc", "vcn", "vbo", "nbias", "gbuf", "up_ref_top", "up_ref", "dn_ref")


def bench_lowcode(folder, edge, stop, notes=None):
    """Code 1: EN rising with code 1 set, and code0 rising with EN high, to 1 % of the final value.

    Each node that the deck writes is timed to 1 % of its final level (at least
    1 mV), and A - G is followed, which must pass the pull-up window for the
    conveyor to fire.
    """
    figures = {}
    for mode, name, pin in ((1, "wake_code1", "en"), (0, "step_code0_to_1", "code0")):
        table = read_table(os.path.join(folder, f"lowcode{mode}.txt"))
        t, current = column(table, "time"), column(table, "iout")
        vdd = column(table, "vdd")[0]
        start = crossing(t, column(table, pin), vdd / 2, after=edge - 10e-9, rising=True)
        final = mean_over(t, current, stop - 100e-9, stop)
        if abs(final / LSB_OUT - 1) > 0.2:
            raise MeasureError(f"{name}: the output reached {final * 1e6:.2f} uA, not code 1")
        figures[f"{name}_ns"] = settle_time(t, current, start, stop, final, SETTLE_FRACTION * final) * 1e9
        figures[f"{name}_final_ua"] = final * 1e6

        slowest = None
        for node in LOWCODE_NODES:
            trace = column(table, node)
            level = mean_over(t, trace, stop - 100e-9, stop)
            settle = settle_time(t, trace, start, stop, level, max(0.01 * abs(level), 1e-3))
            figures[f"{name}_{node}_settle_ns"] = settle * 1e9
            if slowest is None or settle > slowest[1]:
                slowest = (node, settle)
        if notes is not None:
            notes.append(f"{name}: slowest node {slowest[0]}, {slowest[1] * 1e9:.0f} ns to 1 % of its level")

        a, g = column(table, "a"), column(table, "g")
        gap = [x - y for x, y in zip(a, g)]
        figures[f"{name}_a_minus_g_peak_mv"] = extreme(t, gap, start, stop, True) * 1e3
        figures[f"{name}_g_start_v"] = value_at(t, g, start)
        figures[f"{name}_g_final_v"] = mean_over(t, g, stop - 100e-9, stop)
    return figures


SHARE_BLANKING = 10e-9


def bench_open_led(folder, open_at=1e-6, stop=5e-6):
    """LED away from the pin at code 31: overshoot of the pin current on reconnection, and where CG and DOUT went."""
    table = read_table(os.path.join(folder, "open_led.txt"))
    t, current, led, control = column(table, "time"), column(table, "iout"), column(table, "iled"), column(table, "control")
    opened = crossing(t, control, 0.5, after=open_at - 10e-9, rising=False)
    closed = crossing(t, control, 0.5, after=opened, rising=True)
    before = mean_over(t, current, opened - 100e-9, opened)
    final = mean_over(t, current, stop - 200e-9, stop)
    if abs(final / (STEP_HIGH * LSB_OUT) - 1) > 0.1:
        raise MeasureError(f"the output came back to {final * 1e6:.1f} uA, not code 31")
    # The LED's own capacitance shares its charge with the pin through its 10 Ohm
    # within a few ns, so the overshoot is read on the LED current from 10 ns on.
    after = closed + SHARE_BLANKING
    figures = {
        "iout_before_ua": before * 1e6,
        "iout_final_ua": final * 1e6,
        "iout_open_ua": mean_over(t, current, closed - 100e-9, closed) * 1e6,
        "overshoot_pct": (extreme(t, led, after, stop, True) - final) / final * 100,
        "undershoot_pct": (final - extreme(t, led, after, stop, False)) / final * 100,
        "recover_ns": settle_time(t, led, closed, stop, final, SETTLE_FRACTION * final) * 1e9,
        "led_peak_ma": extreme(t, led, closed, stop, True) * 1e3,
        "pin_peak_ma": extreme(t, current, closed, stop, True) * 1e3,
    }
    cg, dout, out, g = column(table, "cg"), column(table, "dout"), column(table, "out"), column(table, "g")
    figures["cg_before_v"] = mean_over(t, cg, opened - 100e-9, opened)
    figures["cg_open_max_v"] = extreme(t, cg, opened, closed, True)
    figures["cg_reconnect_max_v"] = extreme(t, cg, closed, stop, True)
    figures["dout_before_v"] = mean_over(t, dout, opened - 100e-9, opened)
    figures["dout_open_min_v"] = extreme(t, dout, opened, closed, False)
    figures["out_open_min_v"] = extreme(t, out, opened, closed, False)
    figures["g_reconnect_rise_mv"] = (extreme(t, g, closed, stop, True) - mean_over(t, g, stop - 200e-9, stop)) * 1e3
    return figures


# Conveyor block benches

CCII_GATES = ("0.65", "1.00", "1.30", "1.55")
WINDOW_CURRENT = 1e-6
DRIVE_BEYOND = 0.3
REST_START, REST_STOP = 1e-6, 2e-6
DAC_LOW, DAC_HIGH = 6.4e-6, 99.2e-6


def crossings(t, y, level, start, stop, rising=True):
    """Every time between start and stop at which y crosses level in the given direction."""
    times = []
    for k in range(1, len(t)):
        if t[k - 1] < start or t[k] > stop:
            continue
        if rising and y[k - 1] < level <= y[k] or not rising and y[k - 1] > level >= y[k]:
            times.append(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))
    return times


def window_edge(offset, drive, level=WINDOW_CURRENT):
    """First |A - G| outward from A = G at which the drive reaches level.

    offset is A - G along a sweep that starts at A = G and moves one way, and
    drive is the conveyor current counted positive in the firing direction.
    The edge is returned with the sign of the sweep.
    """
    distance = [abs(x) for x in offset]
    if any(b <= a for a, b in zip(distance, distance[1:])):
        raise MeasureError("the sweep does not move steadily away from A = G")
    if drive[0] >= level:
        raise MeasureError(f"the conveyor already gives {drive[0]:g} A at A = G")
    edge = crossing(distance, drive, level)
    return edge if offset[-1] > 0 else -edge


def sweep_side(table, gate, upward):
    """A - G and the drive in the firing direction, speed 11 less speed 00, for one sweep of ccii_dc."""
    a = column(table, "av")
    drive = [one - two for one, two in zip(column(table, "ig1"), column(table, "ig2"))]
    if not upward:
        drive = [-value for value in drive]
    offset = [value - gate for value in a]
    if abs(offset[0]) > 1e-6 or (offset[-1] > 0) != upward:
        raise MeasureError(f"the sweep at G = {gate} V runs from {a[0]:g} to {a[-1]:g} V")
    return offset, drive


def conveyor_drive(folder, prefix):
    """Window edges and the drive 0.3 V beyond them at each G, from the sweeps PREFIX_G_up and PREFIX_G_down.

    Returns the figures, the least drive of each side in A and the sweeps read.
    """
    figures, least_up, least_down, sweeps = {}, None, None, {}
    for gate_text in CCII_GATES:
        gate = float(gate_text)
        tag = "g" + gate_text.replace(".", "")
        up = read_table(os.path.join(folder, f"{prefix}_{gate_text}_up.txt"))
        down = read_table(os.path.join(folder, f"{prefix}_{gate_text}_down.txt"))
        sweeps[gate_text] = (up, down)
        sides = {}
        for name, table, upward in (("up", up, True), ("dn", down, False)):
            offset, drive = sweep_side(table, gate, upward)
            edge = window_edge(offset, drive)
            target = abs(edge) + DRIVE_BEYOND
            distance = [abs(x) for x in offset]
            if distance[-1] < target:
                raise MeasureError(f"the sweep at G = {gate} V ends {distance[-1]:g} V from A = G, short of {target:g} V")
            sides[name] = (edge, value_at(distance, drive, target))
        edge_up, drive_up = sides["up"]
        edge_down, drive_down = sides["dn"]
        figures[f"win_hi_{tag}_v"] = edge_up
        figures[f"win_lo_{tag}_v"] = edge_down
        figures[f"iup_{tag}_ua"] = drive_up * 1e6
        figures[f"idn_{tag}_ua"] = -drive_down * 1e6
        figures[f"dvup_{tag}_v"] = edge_up + DRIVE_BEYOND
        figures[f"dvdn_{tag}_v"] = edge_down - DRIVE_BEYOND
        least_up = drive_up if least_up is None else min(least_up, drive_up)
        least_down = drive_down if least_down is None else min(least_down, drive_down)
    return figures, least_up, least_down, sweeps


def bench_ccii_block(folder):
    """The smaller of the pull-up and pull-down drives 0.3 V beyond the window, over G."""
    figures, least_up, least_down, _ = conveyor_drive(folder, "ccii_block")
    figures["iup_least_ua"] = least_up * 1e6
    figures["idn_least_ua"] = least_down * 1e6
    figures["drive_min_ua"] = min(least_up, least_down) * 1e6
    return figures


def bench_ccii_dc(folder):
    figures, least_up, least_down, sweeps = conveyor_drive(folder, "ccii_dc")
    widest_off = 0.0
    for gate_text in CCII_GATES:
        gate = float(gate_text)
        tag = "g" + gate_text.replace(".", "")
        up, down = sweeps[gate_text]

        # R from the powered-down copy within 0.1 V above A = G
        a, current = column(up, "av"), column(up, "ig3")
        near = [(x - gate, i) for x, i in zip(a, current) if x - gate < 0.1]
        if len(near) < 3:
            raise MeasureError(f"fewer than three points near A = G at G = {gate} V")
        figures[f"r_{tag}_kohm"] = sum(v * v for v, _ in near) / sum(v * i for v, i in near) * 1e-3

        # speed 00 against power-down, what the slow setting leaves beside R
        off = max(abs(two - three) for table in (up, down)
                  for two, three in zip(column(table, "ig2"), column(table, "ig3")))
        figures[f"ioff_{tag}_na"] = off * 1e9
        widest_off = max(widest_off, off)
    figures["ioff_max_na"] = widest_off * 1e9
    figures["iup_least_ua"] = least_up * 1e6
    figures["idn_least_ua"] = least_down * 1e6

    # rest currents with A = G, the largest of each over G
    largest = {"irest_na": 0.0, "ia_rest_na": 0.0, "idd_rest_ua": None}
    for gate_text in CCII_GATES:
        tag = "g" + gate_text.replace(".", "")
        table = read_table(os.path.join(folder, f"ccii_rest_{gate_text}.txt"))
        t = column(table, "time")
        rest = mean_over(t, column(table, "ig1"), REST_START, REST_STOP) * 1e9
        into_a = mean_over(t, column(table, "ia1"), REST_START, REST_STOP) * 1e9
        supply = -mean_over(t, column(table, "idd1"), REST_START, REST_STOP) * 1e6
        figures[f"irest_{tag}_na"] = rest
        figures[f"ia_rest_{tag}_na"] = into_a
        figures[f"idd_rest_{tag}_ua"] = supply
        largest["irest_na"] = max(largest["irest_na"], abs(rest))
        largest["ia_rest_na"] = max(largest["ia_rest_na"], abs(into_a))
        largest["idd_rest_ua"] = supply if largest["idd_rest_ua"] is None else max(largest["idd_rest_ua"], supply)
    figures.update(largest)

    table = read_table(os.path.join(folder, "ccii_power_down.txt"))
    t = column(table, "time")
    figures["ipd_g_na"] = mean_over(t, column(table, "ig1"), REST_START, REST_STOP) * 1e9
    figures["idd_pd_na"] = -mean_over(t, column(table, "idd1"), REST_START, REST_STOP) * 1e9
    return figures


def drive_delays(t, offset, drive, edge, start, stop, threshold=FIRE_THRESHOLD):
    """Fire and release delays of one conveyor side, in s, against the window edge found at the same threshold.

    offset is A - G and drive the conveyor current, both counted positive in the
    firing direction. The fire delay runs from A - G passing the edge to the drive
    rising through the threshold, the release delay from A - G coming back inside
    the edge to the drive falling through it. A conveyor that follows A - G at DC
    has zero delays.
    """
    fired = crossings(t, drive, threshold, start, stop, rising=True)
    released = crossings(t, drive, threshold, start, stop, rising=False)
    out = crossings(t, offset, edge, start, stop, rising=True)
    back = crossings(t, offset, edge, start, stop, rising=False)
    if not fired or not released:
        raise MeasureError(f"the conveyor does not fire and let go between {start:g} and {stop:g}")
    if not out or not back:
        raise MeasureError(f"A - G does not leave the window and come back between {start:g} and {stop:g}")
    if released[-1] < fired[0] or back[-1] < out[0]:
        raise MeasureError("a release comes before its firing")
    if value_at(t, drive, stop) >= threshold:
        raise MeasureError(f"the conveyor is still firing at {stop:g}")
    return fired[0] - out[0], released[-1] - back[-1], released[-1]


def bench_ccii_tran(folder, rise_at=1e-6, fall_at=3e-6, stop=5e-6):
    fast = read_table(os.path.join(folder, "ccii_tran11.txt"))
    slow = read_table(os.path.join(folder, "ccii_tran00.txt"))
    t, drive, mirror = column(fast, "time"), column(fast, "iccii"), column(fast, "im")
    offset = [a - g for a, g in zip(column(fast, "av"), column(fast, "gv"))]
    step = DAC_HIGH - DAC_LOW
    half = DAC_LOW + 0.5 * step
    figures = {}

    # boost: time to half the step at speed 00 over speed 11
    half_fast = crossing(t, mirror, half, after=rise_at) - rise_at
    half_slow = crossing(column(slow, "time"), column(slow, "im"), half, after=rise_at) - rise_at
    figures["t_half00_ns"] = half_slow * 1e9
    figures["t_half11_ns"] = half_fast * 1e9
    figures["boost"] = half_slow / half_fast

    figures["irest_na"] = mean_over(t, column(fast, "ig"), rise_at - 200e-9, rise_at) * 1e9
    figures["idd_rest_ua"] = -mean_over(t, column(fast, "idd"), rise_at - 200e-9, rise_at) * 1e6

    # window edges of this run, at the threshold that times the drive and at 1 uA
    edges = {}
    for side, name, upward in (("up", "ccii_window_up.txt", True), ("dn", "ccii_window_down.txt", False)):
        table = read_table(os.path.join(folder, name))
        gate = column(table, "gv")[0]
        offset_dc = [a - gate for a in column(table, "av")]
        drive_dc = column(table, "iccii") if upward else [-i for i in column(table, "iccii")]
        if abs(offset_dc[0]) > 1e-6 or (offset_dc[-1] > 0) != upward:
            raise MeasureError(f"{name}: the sweep runs from A - G = {offset_dc[0]:g} to {offset_dc[-1]:g} V")
        edges[side] = window_edge(offset_dc, drive_dc, FIRE_THRESHOLD)
        figures[f"win_{side}_mv"] = window_edge(offset_dc, drive_dc) * 1e3
        figures[f"edge_{side}_mv"] = edges[side] * 1e3
        figures[f"window_gate_{side}_v"] = gate

    for side, edge_name, start, end, sign in (("up", "rise", rise_at, fall_at, 1), ("dn", "fall", fall_at, stop, -1)):
        side_drive = [sign * i for i in drive]
        side_offset = [sign * v for v in offset]
        fire, release, let_go = drive_delays(t, side_offset, side_drive, abs(edges[side]), start, end)
        figures[f"ipk_{side}_ua"] = extreme(t, drive, start, end, sign > 0) * 1e6
        figures[f"fire_{side}_ns"] = fire * 1e9
        figures[f"release_{side}_ns"] = release * 1e9
        figures[f"a_minus_g_release_{side}_mv"] = value_at(t, offset, let_go) * 1e3
        final = mean_over(t, mirror, end - 50e-9, end)
        figures[f"settle_{side}_ns"] = settle_time(t, mirror, start, end, final, SETTLE_FRACTION * step) * 1e9
        figures[f"fires_up_{edge_name}"] = firings(t, drive, start, end)
        figures[f"fires_dn_{edge_name}"] = firings(t, [-i for i in drive], start, end)
    return figures


# DAC block

DAC_UNIT = 3.2e-6
DAC_A_RANGE = (0.45, 1.55)


def bench_dac_block(folder):
    """Worst I_A / (31 x 3.2 uA) - 1 at code 31 over A's working range, in %."""
    table = read_table(os.path.join(folder, "dac_block.txt"))
    a, current, reference = column(table, "av"), column(table, "ia"), column(table, "iref")
    low, high = DAC_A_RANGE
    if min(a) > low + 1e-3 or max(a) < high - 1e-3:
        raise MeasureError(f"A runs from {min(a):g} to {max(a):g} V, not across {low:g} to {high:g} V")
    ideal = STEP_HIGH * DAC_UNIT
    errors = [(value / ideal - 1) * 100 for value in current]
    worst = max(range(len(errors)), key=lambda k: abs(errors[k]))
    figures = {
        "full_scale_error_pct": errors[worst],
        "full_scale_error_a_v": a[worst],
        "full_scale_error_low_a_pct": errors[a.index(min(a))],
        "full_scale_error_high_a_pct": errors[a.index(max(a))],
        "ia_spread_pct": (max(current) - min(current)) / ideal * 100,
    }
    # against the reference current that the same run drew from IREF
    measured = sum(reference) / len(reference)
    if not measured > 0:
        raise MeasureError(f"reference current {measured:g} is not positive")
    figures["iref_ua"] = measured * 1e6
    figures["full_scale_vs_iref_pct"] = max(((value / (STEP_HIGH * measured) - 1) * 100 for value in current), key=abs)
    return figures


# Gate stress

RATED_GATE = 3.3
PIN_STRESS = 3.0
PIN_LENGTH = {"nmos": 0.6e-6, "pmos": 0.5e-6}
TOP_PINS = ("en", "code0", "code1", "code2", "code3", "code4", "speed0", "speed1")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix (0.5u, 10meg, 2e-6)."""
    text = text.lower()
    for suffix in sorted(SI, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * SI[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"not a number: {text}")


def read_raw(path):
    """Real vectors of an ngspice raw file, binary or ascii, by lower-case name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, "rb") as handle:
        data = handle.read()
    names, count, points, offset = [], None, None, None
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode(errors="replace")
        position = end + 1
        key = line.split(":")[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise MeasureError(f"{path}: complex data")
        elif key == "no. variables":
            count = int(line.split(":")[1])
        elif key == "no. points":
            points = int(line.split(":")[1])
        elif key == "variables":
            for _ in range(count or 0):
                end = data.find(b"\n", position)
                fields = data[position:end].decode(errors="replace").split()
                position = end + 1
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            offset = (key, position)
            break
    if offset is None or not count or points is None or len(names) != count:
        raise MeasureError(f"{path}: not an ngspice raw file")
    kind, position = offset
    if kind == "binary":
        size = 8 * count * points
        if len(data) - position < size:
            raise MeasureError(f"{path}: {len(data) - position} bytes of data, {size} expected")
        values = struct.unpack(f"<{count * points}d", data[position:position + size])
    else:
        fields = data[position:].decode(errors="replace").split()
        try:
            values = [float(field) for index, field in enumerate(fields) if index % (count + 1)]
        except ValueError:
            raise MeasureError(f"{path}: garbled values")
        if len(values) != count * points:
            raise MeasureError(f"{path}: {len(values)} values, {count * points} expected")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: values that are not finite")
    vectors = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = list(values[index::count])
    return vectors


def read_netlist(paths):
    """Subcircuits and top-level lines of SPICE files, continuation lines joined, in lower case."""
    subcircuits, top, current = {}, [], None
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
        lines = []
        with open(path) as handle:
            for raw in handle:
                line = raw.split(";")[0].rstrip().lower()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line.strip() and not line.lstrip().startswith("*"):
                    lines.append(line.strip())
        for line in lines:
            fields = line.split()
            if fields[0] == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field]
                current = subcircuits[fields[1]] = (ports, [])
            elif fields[0] == ".ends":
                current = None
            elif current is not None:
                current[1].append(fields)
            else:
                top.append(fields)
    return subcircuits, top


def mos_devices(subcircuits, top):
    """Every sg13 MOS device under the top level: path, type, drain, gate, source, bulk nets and L."""
    devices = []

    def expand(lines, path, nets):
        for fields in lines:
            if not fields[0].startswith("x"):
                continue
            words = [field for field in fields[1:] if "=" not in field]
            params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            model, nodes = words[-1], words[:-1]
            name = path + fields[0]
            mapped = [nets.get(node, node if node == "0" or not path else path + node) for node in nodes]
            if model.startswith("sg13_") and model.endswith(("nmos", "pmos")):
                if len(mapped) != 4 or "l" not in params:
                    raise MeasureError(f"{name}: a MOS device needs four nets and l")
                devices.append({"name": name, "type": model[-4:], "d": mapped[0], "g": mapped[1],
                                "s": mapped[2], "b": mapped[3], "l": spice_number(params["l"])})
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(mapped):
                    raise MeasureError(f"{name}: {len(mapped)} nets for the {len(ports)} ports of {model}")
                expand(body, name + ".", dict(zip(ports, mapped)))

    expand(top, "", {})
    if not devices:
        raise MeasureError("no MOS device found in the netlist")
    return devices


def logic_nets(devices, pins=TOP_PINS, supply="vdd", ground="0"):
    """The pins, and every net driven rail to rail by a PMOS and an NMOS gated from logic.

    A pull-up or pull-down may pass through a series node that only logic-gated
    devices of its own type touch (the middle of a NOR stack), or a logic-gated
    keeper of the other type from that node to a rail. A transmission gate or a
    switch into a bias net does not make that net logic, because its other side
    is not a rail.
    """
    logic = set(pins)
    touching = {}
    for device in devices:
        for terminal in "dgsb":
            touching.setdefault(device[terminal], []).append((device, terminal))

    def reaches_rail(device, net, rail, seen):
        other = device["s"] if device["d"] == net else device["d"]
        if other == rail:
            return True
        if other in seen:
            return False
        links = touching.get(other, [])
        stack = [item for item, terminal in links if terminal in "ds" and item is not device]
        if any(terminal in "gb" for _, terminal in links):
            return False
        if any(item["g"] not in logic for item in stack):
            return False
        same = [item for item in stack if item["type"] == device["type"]]
        keepers = [item for item in stack if item["type"] != device["type"]]
        if any((item["s"] if item["d"] == other else item["d"]) not in (supply, ground) for item in keepers):
            return False
        return any(reaches_rail(item, other, rail, seen | {other}) for item in same)

    changed = True
    while changed:
        changed = False
        for net, links in touching.items():
            if net in logic or net in (supply, ground):
                continue
            drivers = [device for device, terminal in links if terminal in "ds" and device["g"] in logic]
            up = any(d["type"] == "pmos" and reaches_rail(d, net, supply, {net}) for d in drivers)
            down = any(d["type"] == "nmos" and reaches_rail(d, net, ground, {net}) for d in drivers)
            if up and down:
                logic.add(net)
                changed = True
    return logic


def device_stress(devices, cases):
    """Largest |VGS|, |VGD| and |VDS| of each device over the cases, with the case of each."""
    results = []
    for device in devices:
        worst = {"vgs": (0.0, None), "vgd": (0.0, None), "vds": (0.0, None)}
        for case, vectors in cases.items():
            def trace(net):
                if net == "0":
                    return None
                if net not in vectors:
                    raise MeasureError(f"{case}: no voltage of {net} for {device['name']}")
                return vectors[net]
            nets = {terminal: trace(device[terminal]) for terminal in "dgs"}
            length = max(len(v) for v in nets.values() if v is not None) if any(nets.values()) else 1
            series = {terminal: v if v is not None else [0.0] * length for terminal, v in nets.items()}
            for key, first, second in (("vgs", "g", "s"), ("vgd", "g", "d"), ("vds", "d", "s")):
                value = max(abs(x - y) for x, y in zip(series[first], series[second]))
                if value > worst[key][0]:
                    worst[key] = (value, case)
        results.append((device, worst))
    return results


def bench_gate_stress(folder, enabled=("code0", "code1", "code31", "step"), powered_down=("off",)):
    """Largest gate and drain stress of the signal-path and the pin-driven devices, and every device over 3.3 V."""
    paths = [os.path.join(folder, name) for name in ("run.sp", "cells.spice")]
    subcircuits, top = read_netlist(paths)
    devices = mos_devices(subcircuits, top)
    logic = logic_nets(devices)
    vectors = {case: read_raw(os.path.join(folder, f"gate_stress_{case}.raw")) for case in enabled + powered_down}
    working = device_stress(devices, {case: vectors[case] for case in enabled})
    sleeping = device_stress(devices, {case: vectors[case] for case in powered_down})

    figures, lines = {}, []
    groups = (("signal", working, False), ("signal_off", sleeping, False), ("pin", working, True),
              ("pin_off", sleeping, True))
    for group, stress, pin in groups:
        members = [item for item in stress if (item[0]["g"] in logic) == pin]
        if not members:
            raise MeasureError(f"no {'pin-driven' if pin else 'signal-path'} device")
        figures[f"{group}_devices"] = len(members)
        for key in ("vgs", "vgd", "vds"):
            device, worst = max(members, key=lambda item: item[1][key][0])
            figures[f"{group}_{key}_max_v"] = worst[key][0]
            lines.append(f"largest {group} |{key.upper()}| {worst[key][0]:.3f} V on {device['name']} ({worst[key][1]})")
        over = [(d, w) for d, w in members if max(w["vgs"][0], w["vgd"][0]) > RATED_GATE]
        if pin:
            figures[f"{group}_short_over_3v0"] = sum(
                1 for d, w in members if max(w["vgs"][0], w["vgd"][0]) > PIN_STRESS
                and d["l"] < PIN_LENGTH[d["type"]] - 1e-9)
        figures[f"{group}_over_3v3"] = len(over)
        for device, worst in sorted(over, key=lambda item: item[0]["name"]):
            lines.append(f"{group} over 3.3 V: {device['name']} {device['type']} L {device['l'] * 1e6:.2f} um, "
                         f"|VGS| {worst['vgs'][0]:.3f} V ({worst['vgs'][1]}), "
                         f"|VGD| {worst['vgd'][0]:.3f} V ({worst['vgd'][1]})")
    return figures, lines


def probe_margins(folder, prefix, cases, figure_prefix=""):
    """Phase margin of each Tian-probe case, and the worst of them."""
    worst = None
    figures = {}
    for case in cases:
        frequency, first = read_complex_table(os.path.join(folder, f"{prefix}_{case}_v.txt"))
        _, second = read_complex_table(os.path.join(folder, f"{prefix}_{case}_i.txt"))
        gain = tian_loop_gain(column(first, "vx"), column(first, "ix"), column(second, "vx"), column(second, "ix"))
        margin, crossover = phase_margin([f.real for f in frequency], gain)
        tag = figure_prefix + case.replace(".", "v")
        figures[f"pm_{tag}_deg"] = margin
        figures[f"ugf_{tag}_mhz"] = crossover / 1e6
        figures[f"dc_gain_{tag}_db"] = 20 * math.log10(abs(gain[0]))
        worst = margin if worst is None else min(worst, margin)
    return worst, figures


DRAIN_CASES = [f"code{code}_out{level}" for code in (1, 31) for level in ("1.0", "3.0")]


def bench_loop(folder):
    gate_cases = [f"code{code}_out{level}" for code in (1, 4, 31) for level in ("1.0", "3.0")]
    drain_worst, figures = probe_margins(folder, "loop", DRAIN_CASES)
    gate_worst, gate_figures = probe_margins(folder, "gate", gate_cases, figure_prefix="gate_")
    figures.update(gate_figures)
    figures["phase_margin_deg"] = drain_worst
    figures["gate_phase_margin_deg"] = gate_worst
    return figures


def bench_core_loop(folder):
    """Drain-loop phase margin of the core alone, at codes 1 and 31 and OUT at 1.0 and 3.0 V."""
    worst, figures = probe_margins(folder, "core_loop", DRAIN_CASES)
    figures["phase_margin_deg"] = worst
    return figures


def with_notes(run):
    notes = []
    figures = run(notes)
    return figures, notes


BENCHES = {
    "codes": lambda folder: bench_codes(folder),
    "copy": lambda folder: bench_copy(folder),
    "rout": lambda folder: bench_rout(folder),
    "step": lambda folder: bench_step(folder, rise_at=0.5e-6, fall_at=2.0e-6, stop=3.5e-6),
    "sleep": lambda folder: bench_average(folder, "sleep", start=10e-6, stop=20e-6),
    "supply": lambda folder: bench_average(folder, "supply", start=4e-6, stop=6e-6),
    "wake": lambda folder: bench_wake(folder, wake_at=5e-6, stop=9e-6),
    "loop": lambda folder: bench_loop(folder),
    "core_loop": lambda folder: bench_core_loop(folder),
    "powerup": lambda folder: bench_powerup(folder, ramp_end=10e-6, stop=20e-6),
    "lowcode": lambda folder: with_notes(lambda notes: bench_lowcode(folder, edge=2e-6, stop=8e-6, notes=notes)),
    "ccii_dc": lambda folder: bench_ccii_dc(folder),
    "ccii_block": lambda folder: bench_ccii_block(folder),
    "dac_block": lambda folder: bench_dac_block(folder),
    "ccii_tran": lambda folder: bench_ccii_tran(folder),
    "gate_stress": lambda folder: bench_gate_stress(folder),
    "open_led": lambda folder: bench_open_led(folder),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](args.dir)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    if isinstance(figures, tuple):
        figures, notes = figures
        for note in notes:
            print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0



# Bias loop, input levels and supply line

LEVEL_SUPPLIES = (2.7, 3.6)
LEVEL_CODES = (1, 31)
LINE_LOW, LINE_HIGH = 2.7, 3.6
LINE_UP, LINE_HOLD, LINE_DOWN, LINE_STOP = 4e-6, 9e-6, 10e-6, 14e-6
LINE_RAMP = 1e-6
LINE_SETTLE = 0.5e-6


def bench_bias_loop(folder):
    """Phase margin of the VP buffer's loop, opened between VPO and VP."""
    worst, figures = probe_margins(folder, "bias_loop", ["code31"])
    figures["phase_margin_deg"] = worst
    return figures


def level_rows(table):
    """The rows of levels.txt keyed by (supply, code, enable, high level)."""
    names = ("supply", "code", "enable", "high", "iout", "error", "idd", "iref")
    columns = [column(table, name) for name in names]
    rows = {}
    for supply, code, enable, high, iout, error, idd, iref in zip(*columns):
        key = (round(supply, 2), int(round(code)), int(round(enable)), round(high, 2))
        if key in rows:
            raise MeasureError(f"levels.txt repeats the case {key}")
        if enable and abs(iout / (code * LSB_OUT) - 1 - error) > 1e-4:
            raise MeasureError(f"levels.txt: the error column of {key} does not match its current")
        rows[key] = (iout, idd, iref, error)
    return rows


def bench_levels(folder):
    """I_OUT with inputs at 0.7 and 0.3 VDD against full-swing inputs, and the power-down
    supply current with EN at 0.3 VDD, less the reference current of the same run."""
    rows = level_rows(read_table(os.path.join(folder, "levels.txt")))
    figures = {}
    change = None
    for supply in LEVEL_SUPPLIES:
        for code in LEVEL_CODES:
            full, levels = rows.get((supply, code, 1, 1.0)), rows.get((supply, code, 1, 0.7))
            if full is None or levels is None:
                raise MeasureError(f"levels.txt lacks code {code} at {supply} V with full-swing or 0.7 VDD inputs")
            ideal = code * LSB_OUT
            if abs(full[0] / ideal - 1) > 0.1:
                raise MeasureError(f"full-swing inputs gave {full[0] * 1e6:.2f} uA at code {code} and {supply} V")
            percent = ((1 + levels[3]) / (1 + full[3]) - 1) * 100
            tag = f"{supply:.1f}".replace(".", "v")
            figures[f"change_{tag}_code{code}_pct"] = percent
            change = abs(percent) if change is None else max(change, abs(percent))
    figures["change_pct"] = change

    sleep = None
    for supply in LEVEL_SUPPLIES:
        case = rows.get((supply, 21, 0, 0.7))
        if case is None:
            raise MeasureError(f"levels.txt lacks the power-down case at {supply} V")
        iout, idd, iref, _ = case
        if abs(iout) > 1e-6:
            raise MeasureError(f"{iout * 1e6:.2f} uA at the output in power-down at {supply} V")
        if not 2e-6 < iref < 4e-6:
            raise MeasureError(f"reference current of {iref * 1e6:.2f} uA in power-down at {supply} V")
        current = (idd - iref) * 1e6
        figures[f"sleep_idd_{supply:.1f}_ua".replace(".", "v", 1)] = current
        sleep = current if sleep is None else max(sleep, current)
    figures["sleep_idd_ua"] = sleep
    return figures


def bench_line(folder):
    """Worst deviation of I_OUT from its static line while VDD ramps 2.7 to 3.6 V in 1 us and back.

    The static line runs between the settled currents before each ramp, against the supply
    at each time point, so only the lag of the sink behind the supply counts."""
    table = read_table(os.path.join(folder, "line.txt"))
    t, current, supply = column(table, "time"), column(table, "iout"), column(table, "vdd")
    if t[-1] < LINE_STOP:
        raise MeasureError(f"the run stops at {t[-1]:g} s, before {LINE_STOP:g} s")
    levels = [mean_over(t, supply, end - LINE_SETTLE, end) for end in (LINE_UP, LINE_HOLD, LINE_STOP)]
    for level, want, end in zip(levels, (LINE_LOW, LINE_HIGH, LINE_LOW), (LINE_UP, LINE_HOLD, LINE_STOP)):
        if abs(level - want) > 0.02:
            raise MeasureError(f"VDD is {level:.3f} V before {end * 1e6:g} us, not {want} V")
    low, high, back = (mean_over(t, current, end - LINE_SETTLE, end) for end in (LINE_UP, LINE_HOLD, LINE_STOP))
    if low < 0.8 * STEP_HIGH * LSB_OUT:
        raise MeasureError(f"the output is {low * 1e6:.1f} uA before the ramp, not code 31")

    def worst(start, stop):
        deviation = None
        for x, i, v in zip(t, current, supply):
            if start <= x <= stop:
                line = low + (high - low) * (v - levels[0]) / (levels[1] - levels[0])
                error = abs(i / line - 1) * 100
                deviation = error if deviation is None else max(deviation, error)
        if deviation is None:
            raise MeasureError(f"no points from {start:g} to {stop:g} s")
        return deviation

    rise = worst(LINE_UP, LINE_HOLD)
    fall = worst(LINE_HOLD, LINE_STOP - LINE_SETTLE)
    return {"deviation_pct": max(rise, fall), "deviation_rise_pct": rise, "deviation_fall_pct": fall,
            "static_change_pct": (high / low - 1) * 100, "return_pct": (back / low - 1) * 100,
            "iout_ma": low * 1e3}


BENCHES.update({
    "bias_loop": bench_bias_loop,
    "levels": bench_levels,
    "line": bench_line,
})

if __name__ == "__main__":
    sys.exit(main())
