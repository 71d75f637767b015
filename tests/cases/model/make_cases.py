#!/usr/bin/env python3
"""Writes synthetic.json, a parameter set with known answers for tests/test_model.py.

The mirror is linear above 0.5 V (M20 carries 200 uS x (V_G - 0.5 V)), the ratio is 20.5, the
conveyor is off and the cascode conducts 1 mS x (V_A - V_DIN), so the gate loop is
first order with tau = C_G / g_m20 = 10 pF / 200 uS = 50 ns."""

import json
import math
import os

GM20, V0, RATIO, C_G = 200e-6, 0.5, 20.5, 10e-12


def m20(gate):
    """Linear above V0, and falling off exponentially below it, so that code 0 has a place."""
    if gate >= V0:
        return GM20 * (gate - V0) + 1e-9
    return 1e-9 * math.exp((gate - V0) / 0.05)


def synthetic():
    gate = [round(0.3 + 0.01 * k, 4) for k in range(121)]
    return {
        "generated_by": "tests/cases/model/make_cases.py",
        "format": "tausink-model-4", "corner": "synthetic", "vdd_v": 3.3, "reference_a": 3.2e-6,
        "dac": {"a_v": [0.2, 3.1], "bit_a": [[3.2e-6 * (1 << k)] * 2 for k in range(5)], "leak_a": [0.0, 0.0],
                "unit_area_um2": 40.0, "unit_gm_over_id": 10.0,
                "reference_area_um2": 160.0, "reference_gm_over_id": 10.0},
        "mirror": {"gate_v": gate, "m20_a": [m20(g) for g in gate], "ratio": [RATIO] * len(gate),
                   "gds21_s": [10e-6] * len(gate), "out_s": [2e-6] * len(gate), "rest_din_v": [0.6] * len(gate),
                   "offset_1v0_v": [1e-3] * len(gate), "offset_3v0_v": [0.5e-3] * len(gate),
                   "m20_area_um2": 160.0, "m21_area_um2": 3200.0,
                   "ota_pair_area_um2": 480.0, "ota_load_area_um2": 32.0,
                   "ota_pair_gm_over_id": 10.0, "ota_load_gm_over_id": 15.0},
        "cascode": {"din_v": [0.0, 2.0], "a_v": [0.0, 2.0],
                    "current_a": [[1e-3 * (a - din) for a in (0.0, 2.0)] for din in (0.0, 2.0)],
                    "gate_share": 1.0},
        "m20": {"gate_v": [0.5, 1.5], "din_v": [0.0, 2.0], "current_a": [[1.0, 1.0], [1.0, 1.0]]},
        "loop": {"gate_v": [0.5, 1.5], "c_a_f": [0.2e-12] * 2, "c_g_f": [C_G] * 2, "c_f_f": [0.0] * 2,
                 "c_din_f": [1e-12] * 2, "r_ohm": [5e3] * 2, "tau_out_s": [0.1e-9] * 2,
                 "a_minus_din_v": [0.0, 0.5], "couple_a": [0.0] * 2, "couple_din": [0.0] * 2, "recover_s": [1e-8] * 2},
        "conveyor": {"rest_gate_v": [0.0, 2.0], "rest_a": [0.0, 0.0], "gate_v": [0.5, 1.5], "a_minus_g_v": [-1.0, 1.0], "current_a": [[0.0, 0.0]] * 2,
                     "sense_a": [[0.0, 0.0]] * 2, "share_beyond_v": [-0.5, 0.5], "share_a_up": [0.0] * 2,
                     "share_g_up": [1.0] * 2, "share_a_down": [0.0] * 2, "share_g_down": [1.0] * 2,
                     "capacitance_up_f": [1e-12] * 2, "capacitance_down_f": [1e-12] * 2,
                     "reference_slope_up": 1.0, "reference_slope_down": 1.0,
                     "recover_up_s": 1e-6, "recover_down_s": 1e-6,
                     "lag_current_up_a": [1e-6, 1e-3], "lag_up_s": [1e-9] * 2,
                     "lag_current_down_a": [1e-6, 1e-3], "lag_down_s": [1e-9] * 2},
        "mismatch": {"source": "synthetic", "nmos_avt_v_um": 0.007, "nmos_abeta_um": 0.005,
                     "pmos_avt_v_um": 0.0045, "pmos_abeta_um": 0.004},
    }


if __name__ == "__main__":
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "synthetic.json")
    with open(path, "w") as handle:
        json.dump(synthetic(), handle, indent=1)
        handle.write("\n")
