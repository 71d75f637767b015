"""Known-answer tests of the bias-loop, input-level and supply-line figures."""

import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# Bias loop

def write_probe(folder, loop):
    """Tian probe files of an ideal driver into an unloaded input: v1 = 1/(1+T), i1 = 0, v2 = 0, i2 = 1."""
    frequencies = [10 ** (2 + k / 20) for k in range(141)]
    gains = [1 / (1 + loop(f)) for f in frequencies]
    names = ["frequency", "vx", "vx", "ix", "ix"]
    write_table(folder / "bias_loop_code31_v.txt", names,
                [[f, g.real, g.imag, 0.0, 0.0] for f, g in zip(frequencies, gains)])
    write_table(folder / "bias_loop_code31_i.txt", names,
                [[f, 0.0, 0.0, 1.0, 0.0] for f in frequencies])


def two_pole(dc, first, second):
    return lambda f: dc / ((1 + 1j * f / first) * (1 + 1j * f / second))


def analytic_margin(dc, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(dc, first, second)(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(two_pole(dc, first, second)(low)))


@pytest.mark.parametrize("second", [2e6, 20e6])
def test_bias_loop_margin_of_a_two_pole_loop(tmp_path, second):
    write_probe(tmp_path, two_pole(1000, 1e3, second))
    figures = measure.bench_bias_loop(str(tmp_path))
    assert figures["phase_margin_deg"] == pytest.approx(analytic_margin(1000, 1e3, second), abs=1.0)


def test_bias_loop_needs_both_probe_runs(tmp_path):
    write_probe(tmp_path, two_pole(1000, 1e3, 2e6))
    os.remove(tmp_path / "bias_loop_code31_i.txt")
    with pytest.raises(measure.MeasureError):
        measure.bench_bias_loop(str(tmp_path))


# Input levels

LEVEL_NAMES = ["supply", "code", "enable", "high", "low", "iout", "error", "idd", "iref"]


def level_table(levels_error=None, sleep=None):
    """Rows 0.1 % above code x 64 uA with full-swing inputs; levels_error[(supply, code)] sets a 0.7 VDD row's error."""
    levels_error = levels_error or {}
    sleep = sleep or {2.7: 3.3e-6, 3.6: 3.4e-6}
    rows = []
    for supply in (2.7, 3.6):
        for code in (1, 31):
            ideal = code * 64e-6
            full = 1e-3
            level = levels_error.get((supply, code), full)
            rows.append([supply, code, 1, 1.0, 0.0, ideal * (1 + full), full, 170e-6, 3.2e-6])
            rows.append([supply, code, 1, 0.7, 0.3, ideal * (1 + level), level, 171e-6, 3.2e-6])
    for supply in (2.7, 3.6):
        rows.append([supply, 21, 0, 0.7, 0.3, 1e-12, -1.0, sleep[supply], 3.2e-6])
    return rows


def test_levels_worst_change_either_supply_and_sign(tmp_path):
    # errors against code x 64 uA, 1e-3 with full-swing inputs
    write_table(tmp_path / "levels.txt", LEVEL_NAMES, level_table({(2.7, 31): -1.002e-3, (3.6, 1): 1.5e-3}))
    figures = measure.bench_levels(str(tmp_path))
    assert figures["change_pct"] == pytest.approx(0.2, rel=1e-3)
    assert figures["change_2v7_code31_pct"] == pytest.approx(-0.2, rel=1e-3)
    write_table(tmp_path / "levels.txt", LEVEL_NAMES, level_table({(2.7, 31): 0.5e-3, (3.6, 1): 3.002e-3}))
    figures = measure.bench_levels(str(tmp_path))
    assert figures["change_pct"] == pytest.approx(0.2, rel=1e-3)
    assert figures["change_3v6_code1_pct"] == pytest.approx(0.2, rel=1e-3)


def test_levels_change_below_the_current_column_digits(tmp_path):
    # a change of 1e-7 that six digits of the current would print as no change
    write_table(tmp_path / "levels.txt", LEVEL_NAMES, level_table({(3.6, 31): 1.1e-3}))
    assert measure.bench_levels(str(tmp_path))["change_pct"] == pytest.approx(0.00999, rel=1e-2)


def test_levels_error_column_that_disagrees_fails(tmp_path):
    rows = level_table()
    rows[1][6] = 0.01
    write_table(tmp_path / "levels.txt", LEVEL_NAMES, rows)
    with pytest.raises(measure.MeasureError):
        measure.bench_levels(str(tmp_path))


def test_levels_sleep_current_less_the_reference_worst_supply(tmp_path):
    write_table(tmp_path / "levels.txt", LEVEL_NAMES, level_table(sleep={2.7: 3.5e-6, 3.6: 3.3e-6}))
    assert measure.bench_levels(str(tmp_path))["sleep_idd_ua"] == pytest.approx(0.3)
    write_table(tmp_path / "levels.txt", LEVEL_NAMES, level_table(sleep={2.7: 3.3e-6, 3.6: 3.5e-6}))
    figures = measure.bench_levels(str(tmp_path))
    assert figures["sleep_idd_ua"] == pytest.approx(0.3)
    assert figures["sleep_idd_2v7_ua"] == pytest.approx(0.1)


def test_levels_missing_case_fails(tmp_path):
    write_table(tmp_path / "levels.txt", LEVEL_NAMES, level_table()[1:])
    with pytest.raises(measure.MeasureError):
        measure.bench_levels(str(tmp_path))


def test_levels_sink_that_never_ran_fails(tmp_path):
    rows = level_table()
    rows[0][5] = 1e-9
    rows[0][6] = 1e-9 / 64e-6 - 1
    write_table(tmp_path / "levels.txt", LEVEL_NAMES, rows)
    with pytest.raises(measure.MeasureError):
        measure.bench_levels(str(tmp_path))


def test_levels_output_left_on_in_power_down_fails(tmp_path):
    rows = level_table()
    rows[-1][5] = 100e-6
    write_table(tmp_path / "levels.txt", LEVEL_NAMES, rows)
    with pytest.raises(measure.MeasureError):
        measure.bench_levels(str(tmp_path))


def test_levels_garbled_file_fails(tmp_path):
    (tmp_path / "levels.txt").write_text("supply code enable high low iout error idd iref\n"
                                          "2.7 1 1 1 0 x 0 1 1\n2.7 1 1 1 0 1 0 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_levels(str(tmp_path))


# Supply line

LINE_NAMES = ["time", "iout", "vdd"]


def line_supply(x, up=4e-6, down=9e-6):
    if x < up:
        return 2.7
    if x < up + 1e-6:
        return 2.7 + 0.9 * (x - up) / 1e-6
    if x < down:
        return 3.6
    if x < down + 1e-6:
        return 3.6 - 0.9 * (x - down) / 1e-6
    return 2.7


def line_rows(rise_error, fall_error, static=0.0, supply=line_supply):
    """Code 31 on a static line of `static` per volt, plus a lag error held during each ramp."""
    rows = []
    for k in range(1401):
        x = k * 10e-9
        v = supply(x)
        current = 31 * 64e-6 * (1 + static * (v - 2.7))
        if 4e-6 < x < 5e-6:
            current *= 1 + rise_error
        elif 9e-6 < x < 10e-6:
            current *= 1 - fall_error
        rows.append([x, current, v])
    return rows


def test_line_deviation_worst_edge_in_both_orders(tmp_path):
    write_table(tmp_path / "line.txt", LINE_NAMES, line_rows(0.04, 0.02, static=0.01))
    figures = measure.bench_line(str(tmp_path))
    assert figures["deviation_pct"] == pytest.approx(4.0, rel=1e-3)
    assert figures["deviation_fall_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["static_change_pct"] == pytest.approx(0.9, rel=1e-3)
    write_table(tmp_path / "line.txt", LINE_NAMES, line_rows(0.02, 0.04, static=0.01))
    figures = measure.bench_line(str(tmp_path))
    assert figures["deviation_pct"] == pytest.approx(4.0, rel=1e-3)
    assert figures["deviation_rise_pct"] == pytest.approx(2.0, rel=1e-3)


def test_line_static_slope_is_not_a_deviation(tmp_path):
    write_table(tmp_path / "line.txt", LINE_NAMES, line_rows(0.0, 0.0, static=0.02))
    assert measure.bench_line(str(tmp_path))["deviation_pct"] == pytest.approx(0.0, abs=1e-9)


def test_line_ramp_that_never_comes_fails(tmp_path):
    write_table(tmp_path / "line.txt", LINE_NAMES, line_rows(0.1, 0.1, supply=lambda x: 2.7))
    with pytest.raises(measure.MeasureError):
        measure.bench_line(str(tmp_path))


def test_line_missing_or_short_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_line(str(tmp_path))
    write_table(tmp_path / "line.txt", LINE_NAMES, line_rows(0.0, 0.0)[:1000])
    with pytest.raises(measure.MeasureError):
        measure.bench_line(str(tmp_path))
