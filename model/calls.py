"""The model by corner: output current at a code and output voltage, and a code step."""

import os

from model import dynamic, parameters, settling, static

FOLDER = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
VOUT_RANGE_V = (1.0, 3.0)
RISE_AT_S, FALL_AT_S, STOP_S = 0.5e-6, 2.0e-6, 3.5e-6


class CallError(ValueError):
    pass


def parameter_file(corner):
    if corner not in CORNERS:
        raise CallError(f"unknown corner {corner!r}; the model has {', '.join(CORNERS)}")
    return os.path.join(FOLDER, f"parameters_{corner}.json")


def load_corner(corner, path=None):
    """The corner's parameters, from model/parameters_CORNER.json unless a path is given."""
    default = parameter_file(corner)
    path = path or default
    p = parameters.load(path)
    made = p.get("generated_by")
    if not isinstance(made, dict) or not made.get("command") or not made.get("commit"):
        raise CallError(f"{path}: no generated_by with the command and commit that made it")
    if p["corner"] != corner:
        raise CallError(f"{path} holds corner {p['corner']}, not {corner}")
    return p


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise CallError(f"code {code!r} is outside 0 to 31")


def output_current_a(p, code, vout_v=1.0):
    check_code(code)
    low, high = VOUT_RANGE_V
    if not low <= vout_v <= high:
        raise CallError(f"V_OUT {vout_v:g} V is outside the model's {low:g} to {high:g} V")
    return static.output_current(p, code, vout_v)


def step(p, code_from, code_to, rise_at_s=RISE_AT_S, fall_at_s=FALL_AT_S, stop_s=STOP_S):
    """The waveform of code_from to code_to and back, and its settling in s on each edge."""
    check_code(code_from)
    check_code(code_to)
    if not code_from < code_to:
        raise CallError(f"a step goes up first: code {code_from} to {code_to} does not")
    columns = dynamic.simulate_step(p, code_from=code_from, code_to=code_to, rise_at=rise_at_s,
                                    fall_at=fall_at_s, stop=stop_s)
    # the drive's edges are 2 ns ramps, so their middles are 1 ns after each start
    times = settling.step_settling(columns["time"], columns["iout"], rise_at_s + 1e-9, fall_at_s + 1e-9,
                                   fall_at_s, stop_s, code_from, code_to)
    return columns, times
