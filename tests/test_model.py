"""Tests of the Python model, its fit and its parameter file, on inputs with known answers."""

import copy
import importlib.util
import json
import math
import os
import random
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, ROOT)
sys.path.append(os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from model import dynamic, fit, parameters, static  # noqa: E402

SYNTHETIC = os.path.join(CASES, "synthetic.json")
GM20, RATIO, C_G = 200e-6, 20.5, 10e-12
C_A, C_DIN = 0.2e-12, 1e-12
TAU = (C_G + C_A + C_DIN) / GM20


def load_bench():
    """benches/model.py shares its name with the package, so it is loaded under another."""
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def synthetic():
    return parameters.load(SYNTHETIC)


# Gate loop

def step_time_constant(columns, at):
    """Time from `at` to 63.2 % of the output's step."""
    t, current = columns["time"], columns["iout"]
    start = measure.mean_over(t, current, at - 50e-9, at - 5e-9)
    final = current[-1]
    level = start + (1 - math.exp(-1)) * (final - start)
    return measure.crossing(t, current, level, after=at, rising=final > start) - at


def test_first_order_loop_has_its_time_constant(synthetic):
    # A and DIN follow G here, so their capacitances add to the gate's
    columns = dynamic.simulate_step(synthetic, rise_at=0.1e-6, fall_at=0.6e-6, stop=0.6e-6)
    tau = step_time_constant(columns, 0.1e-6 + 1e-9)
    assert tau == pytest.approx(TAU, rel=0.03)
    assert columns["iout"][-1] == pytest.approx(RATIO * 31 * 3.2e-6 - 10e-6 * 1e-3 + 2e-6 * 0.5, rel=1e-3)


def test_first_order_loop_follows_its_gate_capacitance(synthetic):
    doubled = copy.deepcopy(synthetic)
    doubled["loop"]["c_g_f"] = [2 * c for c in doubled["loop"]["c_g_f"]]
    columns = dynamic.simulate_step(doubled, rise_at=0.1e-6, fall_at=0.6e-6, stop=0.6e-6)
    assert step_time_constant(columns, 0.1e-6 + 1e-9) == pytest.approx((2 * C_G + C_A + C_DIN) / GM20, rel=0.03)


def test_falling_step_has_the_same_time_constant(synthetic):
    columns = dynamic.simulate_step(synthetic, code_from=31, code_to=2, rise_at=0.1e-6, fall_at=0.6e-6, stop=0.6e-6)
    tau = step_time_constant(columns, 0.1e-6 + 1e-9)
    # the falling step runs against a falling g_m, so only its order is held here
    assert TAU * 0.8 < tau < TAU * 1.3


def test_conveyor_pulls_the_gate_its_own_way(synthetic):
    firing = copy.deepcopy(synthetic)
    # 1 mA per volt beyond 0.2 V on either side
    grid = [round(-1.0 + 0.01 * k, 2) for k in range(201)]
    row = [1e-3 * (max(d - 0.2, 0) + min(d + 0.2, 0)) for d in grid]
    firing["conveyor"].update(a_minus_g_v=grid, current_a=[row, row], sense_a=[[0.0] * 201] * 2)
    firing["loop"]["r_ohm"] = [50e3] * 2
    slow = dynamic.simulate_step(synthetic, rise_at=0.1e-6, fall_at=0.6e-6, stop=0.6e-6)
    fast = dynamic.simulate_step(firing, rise_at=0.1e-6, fall_at=0.6e-6, stop=0.6e-6)
    assert max(fast["iccii_up"]) > 10e-6
    assert step_time_constant(fast, 0.1e-6 + 1e-9) < 0.8 * step_time_constant(slow, 0.1e-6 + 1e-9)

    # a conveyor wired the wrong way round must not look like a fast one
    swapped = copy.deepcopy(firing)
    swapped["conveyor"]["current_a"] = [[-value for value in row]] * 2
    try:
        columns = dynamic.simulate_step(swapped, rise_at=0.1e-6, fall_at=0.6e-6, stop=0.6e-6)
        expected = RATIO * 31 * 3.2e-6
        settled = abs(columns["iout"][-1] / expected - 1) < 0.01
        quick = settled and step_time_constant(columns, 0.1e-6 + 1e-9) < 0.8 * TAU
    except (ArithmeticError, measure.MeasureError):
        quick = False
    assert not quick


# Static transfer

def test_mirror_ratio_offset_and_output_conductance(synthetic):
    for code in (1, 4, 31):
        current = code * 3.2e-6
        at_1v0 = RATIO * current - 10e-6 * 1e-3
        at_3v0 = RATIO * current - 10e-6 * 0.5e-3 + 2e-6 * 2.0
        assert static.output_current(synthetic, code, 1.0) == pytest.approx(at_1v0, rel=1e-9)
        assert static.output_current(synthetic, code, 3.0) == pytest.approx(at_3v0, rel=1e-9)
    assert static.copy_error(synthetic, 4) == pytest.approx((RATIO * 12.8e-6 - 1e-8) / (4 * 64e-6) - 1, rel=1e-9)
    change = abs(static.output_current(synthetic, 31, 3.0) / static.output_current(synthetic, 31, 1.0) - 1)
    assert static.output_change(synthetic) == pytest.approx(change, rel=1e-9)


def test_a_bit_error_moves_its_codes_only(synthetic):
    wrong = copy.deepcopy(synthetic)
    wrong["dac"]["bit_a"][2] = [2 * value for value in wrong["dac"]["bit_a"][2]]
    for code in (1, 2, 3, 8):
        assert static.output_current(wrong, code) == pytest.approx(static.output_current(synthetic, code), rel=1e-9)
    assert static.output_current(wrong, 4) == pytest.approx(2 * RATIO * 12.8e-6 - 10e-6 * 1e-3, rel=1e-9)


@pytest.mark.parametrize("bow", [0.01, -0.01])
def test_inl_endpoint_of_a_known_bow(bow):
    currents = [code + bow * code * (31 - code) for code in range(32)]
    inl = static.inl_endpoint(currents)
    assert inl[0] == pytest.approx(0) and inl[31] == pytest.approx(0)
    assert max(abs(value) for value in inl) == pytest.approx(abs(bow) * 15 * 16, rel=1e-9)
    assert (inl[15] > 0) == (bow > 0)
    scaled = static.inl_endpoint([2 * c + 5 for c in currents])
    assert scaled == pytest.approx(inl)
    with pytest.raises(ValueError):
        static.inl_endpoint(list(reversed(currents)))


def test_mismatch_spread_follows_area(synthetic):
    small = copy.deepcopy(synthetic)
    small["mirror"]["m20_area_um2"] /= 4
    small["mirror"]["m21_area_um2"] /= 4
    assert static.sigmas(small)["ratio"] == pytest.approx(2 * static.sigmas(synthetic)["ratio"], rel=1e-9)
    assert static.copy_sigma(synthetic, 4) > static.copy_sigma(synthetic, 31)
    rng = random.Random(1)
    draws = [static.draw(synthetic, rng).mirror_vt_v for _ in range(4000)]
    spread = math.sqrt(sum(d * d for d in draws) / len(draws))
    assert spread == pytest.approx(static.sigmas(synthetic)["mirror_vt_v"], rel=0.05)


# Fit

NO_GATE = {"gm_s": 0.0, "couple_a": 0.0, "couple_din": 0.0, "recover_s": 1e-8}


def test_loop_elements_from_a_known_admittance():
    r, c_f, c_a, c_g, c_din, gm20, g_mc = 50e3, 0.4e-12, 0.2e-12, 10e-12, 1.5e-12, 100e-6, 500e-6

    def admittance(frequency):
        s = 2j * math.pi * frequency
        return [[1 / r + s * (c_a + c_f) + g_mc, -1 / r - s * c_f, -g_mc],
                [-1 / r - s * c_f, 1 / r + s * (c_g + c_f), 0],
                [-g_mc, gm20, s * c_din + g_mc]]
    low, high, middle = 1e4, 4e7, 1e6
    elements = fit.loop_elements(low, admittance(low), high, admittance(high), middle, admittance(middle), NO_GATE)
    assert elements["r_ohm"] == pytest.approx(r, rel=1e-9)
    assert elements["c_f_f"] == pytest.approx(c_f, rel=1e-9)
    assert elements["c_a_f"] == pytest.approx(c_a, rel=1e-9)
    assert elements["c_g_f"] == pytest.approx(c_g, rel=1e-9)
    assert elements["c_din_f"] == pytest.approx(c_din, rel=1e-9)
    assert elements["gm20_s"] == pytest.approx(gm20, rel=1e-9)


def din_admittance(frequency, c_din, g_ds, g_m, k, tau):
    """DIN with the cascode in triode: mostly g_ds, and the gate's deviation through g_m only."""
    s = 2j * math.pi * frequency
    return s * c_din + g_ds + g_m - g_m * k * s * tau / (1 + s * tau)


def test_din_capacitance_takes_out_the_cascode_gate_share_with_its_own_gm():
    # code 2 at ss_hot: g_ds 731 uS beside a g_m of 62 uS
    c_din, g_ds, g_m, k, tau, frequency = 1.0e-12, 731e-6, 62e-6, 0.36, 19e-9, 1e6
    s = 2j * math.pi * frequency
    y = [[1 / 5e4 + s * 0.6e-12, -1 / 5e4 - s * 0.4e-12, 0], [-1 / 5e4 - s * 0.4e-12, 1 / 5e4 + s * 10.4e-12, 0],
         [0, 1e-4, din_admittance(frequency, c_din, g_ds, g_m, k, tau)]]
    gate = {"gm_s": g_m, "couple_a": 0.0, "couple_din": k, "recover_s": tau}
    elements = fit.loop_elements(1e4, y, 4e7, y, frequency, y, gate)
    assert elements["c_din_f"] == pytest.approx(c_din, rel=1e-6)

    # the real part of Y_DD in place of g_m takes twelve times the share out, far too much
    wrong = dict(gate, gm_s=y[2][2].real)
    share = g_m * k * tau / (1 + (2 * math.pi * frequency * tau) ** 2)
    assert fit.loop_elements(1e4, y, 4e7, y, frequency, y, wrong)["c_din_f"] > c_din + 5 * share

    # and leaving it in reads the node low
    unfixed = dict(gate, couple_din=0.0)
    assert fit.loop_elements(1e4, y, 4e7, y, frequency, y, unfixed)["c_din_f"] == pytest.approx(c_din - share, rel=1e-6)


def test_a_capacitance_takes_out_the_cascode_gate_share():
    c_a, c_f, g_m, k, tau, frequency = 0.3e-12, 0.4e-12, 200e-6, 0.1, 19e-9, 4e7
    s = 2j * math.pi * frequency
    y_aa = 1 / 5e4 + s * (c_a + c_f) + 20e-6 + g_m * k * s * tau / (1 + s * tau)
    y = [[y_aa, -1 / 5e4 - s * c_f, 0], [-1 / 5e4 - s * c_f, 1 / 5e4 + s * 10e-12, 0], [0, 1e-4, s * 1e-12]]
    gate = {"gm_s": g_m, "couple_a": k, "couple_din": 0.0, "recover_s": tau}
    assert fit.loop_elements(1e4, y, frequency, y, 1e6, y, gate)["c_a_f"] == pytest.approx(c_a, rel=1e-6)


@pytest.mark.parametrize("k, tau", [(0.36, 19e-9), (0.1, 5e-9), (-0.2, 40e-9)])
def test_high_pass_of_a_known_gate_deviation(k, tau):
    frequencies = [10 ** (4 + 0.1 * n) for n in range(41)]
    response = [k * 2j * math.pi * f * tau / (1 + 2j * math.pi * f * tau) for f in frequencies]
    if k < 0:
        # a negative coupling is the same high-pass turned over, which the phase window does not take
        with pytest.raises(fit.FitError):
            fit.high_pass(frequencies, response)
        return
    gain, fitted = fit.high_pass(frequencies, response)
    assert gain == pytest.approx(k, rel=1e-6)
    assert fitted == pytest.approx(tau, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.high_pass(frequencies, [k / (1 + 2j * math.pi * f * tau) for f in frequencies])


def test_cascode_gm_from_its_own_table():
    # I = beta ((VCN - DIN - V_T) (A - DIN) - (A - DIN)^2 / 2) in triode, VCN 1.4 V, V_T 0.5 V
    beta = 1e-3
    din = [round(0.3 + 0.01 * n, 2) for n in range(61)]
    a = [round(0.3 + 0.01 * n, 2) for n in range(171)]

    def current(x, y):
        vds = min(max(x - y, 0.0), 1.4 - y - 0.5)
        return beta * ((1.4 - y - 0.5) * vds - vds * vds / 2)
    cascode = {"din_v": din, "a_v": a, "current_a": [[current(x, y) for x in a] for y in din]}
    bench = load_bench()
    # g_m = beta V_DS in triode, so 20 uS at a V_DS of 20 mV, while g_ds is about 0.3 mS there
    assert bench.cascode_gm(cascode, 0.62, 0.60) == pytest.approx(beta * 0.02, rel=0.02)
    assert bench.cascode_gm(cascode, 1.5, 0.60) == pytest.approx(beta * 0.3, rel=0.02)


def test_invert_gives_the_inverse():
    rng = random.Random(3)
    matrix = [[complex(rng.uniform(-1, 1), rng.uniform(-1, 1)) for _ in range(3)] for _ in range(3)]
    inverse = fit.invert(matrix)
    for i in range(3):
        for j in range(3):
            product = sum(matrix[i][k] * inverse[k][j] for k in range(3))
            assert abs(product - (1 if i == j else 0)) < 1e-12
    with pytest.raises(fit.FitError):
        fit.invert([[1, 2], [2, 4]])


def test_output_lag_of_a_first_order_gain():
    tau = 2.5e-9
    frequencies = [10 ** (4 + 0.1 * k) for k in range(41)]
    gain = [4e-3 / (1 + 2j * math.pi * f * tau) for f in frequencies]
    assert fit.output_lag(frequencies, gain) == pytest.approx(tau, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.output_lag(frequencies, [4e-3 * (1 + 2j * math.pi * f * tau) for f in frequencies])


def window_drive(grid):
    return [1e-3 * (max(d - 0.3, 0) + min(d + 0.2, 0)) for d in grid]


@pytest.mark.parametrize("difference, shift, tau", [(0.6, 0.08, 500e-9), (0.6, -0.05, 300e-9),
                                                    (-0.5, -0.04, 600e-9), (-0.5, 0.06, 200e-9)])
def test_reference_shift_recovers_jump_and_time_constant(difference, shift, tau):
    grid = [round(-1.0 + 0.01 * k, 2) for k in range(201)]
    drive = window_drive(grid)
    on, off = 100e-9, 400e-9
    t = [k * 0.5e-9 for k in range(1000)]
    current = []
    for time in t:
        if on <= time <= off:
            u = shift * math.exp(-(time - on) / tau)
            current.append(fit.interpolate(grid, drive, difference - u))
        else:
            current.append(0.0)
    jump, fitted_tau, plateau = fit.reference_shift(t, current, grid, drive, difference, on, off)
    assert jump == pytest.approx(shift, rel=0.02)
    assert fitted_tau == pytest.approx(tau, rel=0.02)
    assert (plateau > 0) == (difference > 0)


@pytest.mark.parametrize("up", [True, False])
def test_drive_lags_of_a_known_pole(up):
    frequency = 20e6
    omega = 2 * math.pi * frequency
    beyond = [-0.6, -0.5, -0.4, -0.1, 0.0, 0.1, 0.4, 0.5, 0.6]
    drive = [-900e-6, -500e-6, -300e-6, 0.0, 0.0, 0.0, 200e-6, 400e-6, 800e-6]
    lags = [0.3e-9, 0.6e-9, 0.9e-9, 5e-9, 5e-9, 5e-9, 2e-9, 1e-9, 0.5e-9]
    response = [1e-3 / complex(1, omega * lag) for lag in lags]
    currents, fitted = fit.drive_lags(beyond, response, drive, frequency, up)
    if up:
        assert currents == pytest.approx([200e-6, 400e-6, 800e-6])
        assert fitted == pytest.approx([2e-9, 1e-9, 0.5e-9], rel=1e-6)
    else:
        assert currents == pytest.approx([300e-6, 500e-6, 900e-6])
        assert fitted == pytest.approx([0.9e-9, 0.6e-9, 0.3e-9], rel=1e-6)


def test_drive_lags_refuse_a_lead_or_too_few_points():
    frequency = 20e6
    beyond, drive = [0.3, 0.4, 0.5], [100e-6, 200e-6, 400e-6]
    leading = [complex(1e-3, 1e-4)] * 3
    with pytest.raises(fit.FitError, match="leads"):
        fit.drive_lags(beyond, leading, drive, frequency, up=True)
    with pytest.raises(fit.FitError, match="pull-down"):
        fit.drive_lags(beyond, [complex(1e-3, -1e-4)] * 3, drive, frequency, up=False)


def test_reference_slope_of_two_points():
    assert fit.reference_slope([0.95, 1.05], [0.68, 0.777]) == pytest.approx(0.97)
    with pytest.raises(fit.FitError, match="falls"):
        fit.reference_slope([0.95, 1.05], [0.777, 0.68])
    with pytest.raises(fit.FitError):
        fit.reference_slope([1.0], [0.7])


def test_reference_follows_the_sense_device_share():
    """With G held, u moves by the share of A read at the sense device's own state."""
    p = parameters.load(SYNTHETIC)
    c = p["conveyor"]
    c.update(share_beyond_v=[0.0, 0.3, 0.6], share_a_up=[0.1, 0.1, 0.3], share_g_up=[0.8] * 3,
             reference_slope_up=1.0)
    loop = dynamic.GateLoop(p)
    assert loop.shift_rate("up", 0.6, 1.0, 0.0) == pytest.approx(0.3)
    assert loop.shift_rate("up", 0.1, 1.0, 0.0) == pytest.approx(0.1)
    assert loop.shift_rate("up", 0.1, 0.0, 1.0) == pytest.approx(-0.2)


def test_reference_recovery_drives_a_and_g_through_its_shares():
    """A reference 10 mV above its DC place, recovering in 1 us through 1.4 pF with shares 0.1 and 0.8,
    pulls 1.4 nA out of A and 11.2 nA out of G."""
    p = parameters.load(SYNTHETIC)
    c = p["conveyor"]
    c.update(share_beyond_v=[-0.5, 0.0, 0.5], share_a_up=[0.1] * 3, share_g_up=[0.8] * 3,
             share_a_down=[0.3, 0.2, 0.2], share_g_down=[0.6] * 3,
             capacitance_up_f=[1.4e-12] * 3, capacitance_down_f=[0.3e-12, 0.4e-12, 0.4e-12],
             recover_up_s=1e-6, recover_down_s=0.5e-6)
    loop = dynamic.GateLoop(p)
    into_a, into_g = loop.recovery_currents("up", 0.0, 0.01)
    assert into_a == pytest.approx(-1.4e-9)
    assert into_g == pytest.approx(-11.2e-9)
    into_a, into_g = loop.recovery_currents("up", 0.0, -0.01)
    assert (into_a, into_g) == (pytest.approx(1.4e-9), pytest.approx(11.2e-9))
    # the pull-down's own capacitance, shares and recovery, read at its own state
    into_a, into_g = loop.recovery_currents("down", -0.5, 0.01)
    assert into_a == pytest.approx(-0.3 * 0.3e-12 * 0.01 / 0.5e-6)
    assert into_g == pytest.approx(-0.6 * 0.3e-12 * 0.01 / 0.5e-6)
    assert loop.recovery_currents("down", 0.0, 0.0) == (0.0, 0.0)


def test_recovering_reference_pulls_the_rest_point():
    """With the pull-up's reference held 10 mV above its DC place, G sits below the operating
    point, because the recovery takes charge out of it; with no shift it stays there."""
    def settled(shift):
        p = parameters.load(SYNTHETIC)
        p["conveyor"].update(recover_up_s=1.0, capacitance_up_f=[1e-6] * 2, share_g_up=[1.0] * 2)
        loop = dynamic.GateLoop(p, speed_on=False)
        _, gate = static.operating_point(p, 2)
        state = (gate, gate, 0.0, 0.0, 0.0, shift, 0.0, 0.0)
        dac = dynamic.dac_source(p, static.bits_of(2))
        return loop.derivatives(state, dac, 0.0)[1]
    # 10 nA out of the synthetic 10 pF on G
    assert settled(0.0) == pytest.approx(0.0, abs=1e-3)
    assert settled(0.01) == pytest.approx(-1e3, rel=1e-6)
    assert settled(-0.01) == pytest.approx(1e3, rel=1e-6)


def test_reference_capacitance_must_be_positive():
    assert fit.reference_capacitance([1.4e-12, 1.5e-12], "up") == [1.4e-12, 1.5e-12]
    with pytest.raises(fit.FitError, match="down"):
        fit.reference_capacitance([0.3e-12, 0.0], "down")
    with pytest.raises(fit.FitError):
        fit.reference_capacitance([], "up")


def test_drive_lag_follows_its_own_current():
    p = parameters.load(SYNTHETIC)
    c = p["conveyor"]
    c.update(lag_current_up_a=[10e-6, 100e-6], lag_up_s=[4e-9, 0.5e-9],
             lag_current_down_a=[10e-6, 100e-6], lag_down_s=[2e-9, 0.3e-9])
    loop = dynamic.GateLoop(p)
    assert loop.lag(100e-6) == pytest.approx(0.5e-9)
    assert loop.lag(1e-6) == pytest.approx(4e-9)
    assert loop.lag(-100e-6) == pytest.approx(0.3e-9)
    assert loop.lag(-10e-6) == pytest.approx(2e-9)


# Parameter file

def write(tmp_path, data, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return str(path)


def test_synthetic_file_round_trips(tmp_path, synthetic):
    path = str(tmp_path / "again.json")
    parameters.save(synthetic, path)
    assert parameters.load(path) == parameters.rounded(synthetic)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(parameters.ParameterError, match="missing.json"):
        parameters.load(str(tmp_path / "missing.json"))


def test_truncated_file_is_refused():
    with pytest.raises(parameters.ParameterError, match="not JSON"):
        parameters.load(os.path.join(CASES, "truncated.json"))


@pytest.mark.parametrize("edit, message", [
    (lambda p: p["loop"].pop("c_g_f"), "loop.c_g_f: missing"),
    (lambda p: p.pop("mismatch"), "mismatch: missing"),
    (lambda p: p["loop"].update(r_ohm=[5e3, "5k"]), r"loop.r_ohm\[1\]"),
    (lambda p: p["loop"].update(c_g_f=[10e-12, -10e-12]), "positive"),
    (lambda p: p["mirror"].update(gate_v=list(reversed(p["mirror"]["gate_v"]))), "does not rise"),
    (lambda p: p["dac"]["bit_a"].pop(), "5"),
    (lambda p: p["conveyor"]["current_a"][0].append(0.0), "conveyor.current_a"),
    (lambda p: p.update(format="tausink-model-0"), "format"),
    (lambda p: p["conveyor"].update(lag_up_s=True), "lag_up_s"),
    (lambda p: p["loop"].update(recover_s=[1e-8, float("nan")]), "recover_s"),
    (lambda p: p["conveyor"].update(rest_a=[0.0]), "rest_a"),
])
def test_garbled_parameter_is_refused(tmp_path, synthetic, edit, message):
    garbled = copy.deepcopy(synthetic)
    edit(garbled)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(garbled))
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.load(str(path))


# Netlist and sweep reading of the bench

def test_spice_numbers():
    bench = load_bench()
    assert bench.spice_number("40u") == pytest.approx(40e-6)
    assert bench.spice_number("0.5e-6") == pytest.approx(0.5e-6)
    assert bench.spice_number("2meg") == pytest.approx(2e6)
    assert bench.spice_number("3.4p") == pytest.approx(3.4e-12)
    with pytest.raises(bench.BenchError):
        bench.spice_number("w")


def test_split_sweep_rows_in_order():
    bench = load_bench()
    outer = [0.5, 0.5, 0.5, 0.6, 0.6, 0.6]
    inner = [1, 2, 3, 1, 2, 3]
    rows = bench.split_sweep([inner], outer)
    assert [level for level, _ in rows] == [0.5, 0.6]
    assert rows[1][1][0] == [1, 2, 3]


def test_drawn_areas_from_an_extracted_core():
    bench = load_bench()
    areas = bench.drawn_areas(os.path.join(CASES, "cells.spice"))
    assert areas["unit_area_um2"] == pytest.approx(40.0)
    assert areas["reference_area_um2"] == pytest.approx(4 * 4.955 * 8)
    assert areas["m20_area_um2"] == pytest.approx(2 * 10 * 4)
    assert areas["m21_area_um2"] == pytest.approx(3 * 10 * 4)
    assert areas["ota_pair_area_um2"] == pytest.approx(10 * 6)
    assert areas["ota_load_area_um2"] == pytest.approx(4 * 8)


def test_singular_matrix_warnings():
    bench = load_bench()
    recovered = "Warning: singular matrix:  check node vp\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert bench.singular_failures(recovered) == []
    assert bench.singular_failures("Warning: singular matrix:  check node vp\nNo. of Data Rows : 3\n")
    floating = "Warning: singular matrix:  check node xdut.xcore.a\nNote: Dynamic gmin stepping completed\n"
    assert bench.singular_failures(floating)


def test_gate_share_of_a_cascode_with_body_effect(tmp_path):
    # I = beta (VCN - DIN - V_T(DIN))^2 / 2 in saturation, V_T rising 0.2 V per V of DIN,
    # so raising VCN moves the current by 1 / 1.2 of moving A and DIN down together
    beta, vcn = 1e-3, 1.4

    def current(gate, din):
        return beta * max(gate - din - (0.5 + 0.2 * din), 0.0) ** 2 / 2
    din = [round(0.3 + 0.01 * n, 2) for n in range(61)]
    a = [round(0.3 + 0.01 * n, 2) for n in range(171)]
    # in saturation the current does not depend on A, and A - DIN moves the gate's reference only
    cascode = {"din_v": din, "a_v": a, "current_a": [[current(vcn, y) for _ in a] for y in din]}
    with open(tmp_path / "cascode_vcn.txt", "w") as handle:
        handle.write("v-sweep din_v gate_v current\n")
        for y in din:
            for dv in (-0.01, 0.0, 0.01):
                handle.write(f"{dv} {y} {vcn + dv} {current(vcn + dv, y)}\n")
    bench = load_bench()
    assert bench.fit_gate_share(str(tmp_path), cascode) == pytest.approx(1 / 1.2, rel=0.01)


def test_conveyor_ac_deck_writes_every_column_on_every_line():
    with open(os.path.join(ROOT, "benches", "model", "conveyor_ac.sp")) as handle:
        lines = [line.strip() for line in handle if line.strip().startswith("echo ")]
    rows = [line.split('"')[1].split() for line in lines]
    header = rows[0]
    assert {"up_c", "dn_c", "up_g", "dn_g"} <= set(header)
    assert len(rows) == 3
    assert all(len(row) == len(header) for row in rows[1:])
