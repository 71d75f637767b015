"""Per-edge settling of a code step, measured with the step bench's own functions."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if os.path.join(ROOT, "benches") not in sys.path:
    sys.path.append(os.path.join(ROOT, "benches"))

import measure  # noqa: E402

EDGES = ("rise", "fall", "final_rise", "final_fall")

# the output must reach its step within this share, or the waveform is not the step that was driven
STEP_TOLERANCE = 0.2


def edge_times(t, code_pin, vdd, rise_at, fall_at):
    """Middle of the rising and falling code edge, where bit 4 crosses half the supply."""
    rise = measure.crossing(t, code_pin, vdd / 2, after=rise_at - 10e-9, rising=True)
    fall = measure.crossing(t, code_pin, vdd / 2, after=fall_at - 10e-9, rising=False)
    return rise, fall


def step_settling(t, current, rise_edge, fall_edge, fall_at, stop, code_from, code_to):
    """Settling times in s of both edges, to 1 % of the step and to 1 % of the final value.

    The rising edge is read up to fall_at, where the falling code edge starts, as the step bench does."""
    step = (code_to - code_from) * measure.LSB_OUT
    if step <= 0:
        raise measure.MeasureError(f"code {code_from} to {code_to} is no rising step")
    start = measure.mean_over(t, current, rise_edge - 50e-9, rise_edge - 5e-9)
    high, rise, final_rise = measure.edge_figures(t, current, rise_edge, fall_at, step)
    low, fall, final_fall = measure.edge_figures(t, current, fall_edge, stop, step)

    # the output must go up by the step and come back to where it started
    if abs(high - start - step) > STEP_TOLERANCE * step:
        raise measure.MeasureError(f"the rising step is {(high - start) * 1e6:.1f} uA, not {step * 1e6:.1f} uA")
    if abs(low - start) > STEP_TOLERANCE * step:
        raise measure.MeasureError(f"the output ends at {low * 1e6:.1f} uA after the falling edge, "
                                   f"not at the {start * 1e6:.1f} uA it started from")
    return {"rise": rise, "fall": fall, "final_rise": final_rise, "final_fall": final_fall}


def table_settling(path, rise_at, fall_at, stop, code_from, code_to):
    """The same from a table in the step bench's format (time, iout, code4, vdd)."""
    table = measure.read_table(path)
    t, current = measure.column(table, "time"), measure.column(table, "iout")
    rise, fall = edge_times(t, measure.column(table, "code4"), measure.column(table, "vdd")[0], rise_at, fall_at)
    return step_settling(t, current, rise, fall, fall_at, stop, code_from, code_to)


def errors(model, transistors):
    """|model - transistors| / transistors in % for each edge, and the worst of them."""
    result = {}
    for edge in EDGES:
        if not transistors[edge] > 0:
            raise measure.MeasureError(f"the transistors settle in {transistors[edge]:g} s on {edge}")
        result[edge] = abs(model[edge] - transistors[edge]) / transistors[edge] * 100
    result["worst"] = max(result[edge] for edge in EDGES)
    return result
