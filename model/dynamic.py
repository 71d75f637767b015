"""The gate loop in time: two nodes, A and G, joined by R and C_F.

    (C_A + C_F) dV_A/dt - C_F dV_G/dt = I_DAC(t, V_A) - I_MC(V_G, V_A - V_G) - (V_A - V_G) / R - I_SA
    (C_G + C_F) dV_G/dt - C_F dV_A/dt = (V_A - V_G) / R + I_CC

I_MC is the current that the input cascode takes from A, tabled against V_G and
V_A - V_G, so A collapsing onto DIN on the falling edge is in. C_A is looked up
at V_A on the rest points' axis (A = G at rest), because DIN's capacitance joins
A when the input cascode drops into triode at low A. I_CC is the
conveyor's drive into G and I_SA the current its sense devices take from A, both
from the DC sweep against V_G and V_A - V_G, read on each side at V_A - V_G - u.
u is how far that side's window reference has left its DC place: the sense
device's gate capacitance drags it with A and the coupling capacitor with G, and
it recovers with its own time constant,

    du/dt = c_A dV_A/dt - (1 - c_G) dV_G/dt - u / tau_ref

The drive reaches its table value through a first-order lag whose time constant
is the fire delay while it grows and the release delay while it falls. The output
follows K I_20(V_G) through one more first-order lag, the drain loop's.
"""

import math

from model.static import BITS, bits_of, gate_for, output_from_gate
from model.tables import interpolate, interpolate_rows

LN2 = math.log(2)


def _rows(section):
    return [(section["a_minus_g_v"], row) for row in section["current_a"]]


class GateLoop:
    def __init__(self, p, speed_on=True, vout=1.5):
        self.p = p
        self.speed_on = speed_on
        self.vout = vout
        self.input_rows = _rows(p["input"])
        self.conveyor_rows = _rows(p["conveyor"])
        self.sense_rows = [(p["conveyor"]["a_minus_g_v"], row) for row in p["conveyor"]["sense_a"]]
        conveyor = p["conveyor"]
        # a first-order lag reaches half its step after tau ln 2
        self.tau = {("up", True): conveyor["fire_up_s"] / LN2, ("up", False): conveyor["release_up_s"] / LN2,
                    ("down", True): conveyor["fire_down_s"] / LN2, ("down", False): conveyor["release_down_s"] / LN2}

    def loop_value(self, name, gate):
        loop = self.p["loop"]
        return interpolate(loop["gate_v"], loop[name], gate)

    def m20(self, gate):
        mirror = self.p["mirror"]
        return interpolate(mirror["gate_v"], mirror["m20_a"], gate)

    def input_current(self, a, g):
        """M20's current scaled by the input table's share at A - G, so the coarse rows in V_G
        only carry the shape against A - G."""
        levels = self.p["input"]["gate_v"]
        rest = interpolate_rows(levels, self.input_rows, g, 0.0)
        if rest <= 0:
            return interpolate_rows(levels, self.input_rows, g, a - g)
        return self.m20(g) * interpolate_rows(levels, self.input_rows, g, a - g) / rest

    def conveyor_target(self, a, g, shift_up, shift_down):
        if not self.speed_on:
            return 0.0, 0.0
        levels = self.p["conveyor"]["gate_v"]
        up = max(a - g - shift_up, 0.0)
        down = min(a - g - shift_down, 0.0)
        drive = (max(interpolate_rows(levels, self.conveyor_rows, g, up), 0.0)
                 + min(interpolate_rows(levels, self.conveyor_rows, g, down), 0.0))
        sense = (interpolate_rows(levels, self.sense_rows, g, up) if up > 0 else 0.0) + \
                (interpolate_rows(levels, self.sense_rows, g, down) if down < 0 else 0.0)
        return drive, sense

    def conveyor_tau(self, target, present):
        side = "up" if (target if target != 0 else present) > 0 else "down"
        growing = abs(target) > abs(present) and target * present >= 0
        return self.tau[(side, growing)]

    def output_target(self, g):
        return output_from_gate(self.p, g, self.m20(g), self.vout)

    def derivatives(self, state, dac):
        a, g, conveyor, sense, shift_up, shift_down, out = state
        # C_A by V_A: at low A the input cascode is in triode and DIN's capacitance joins A
        c_a, c_g, c_f = self.loop_value("c_a_f", a), self.loop_value("c_g_f", g), self.loop_value("c_f_f", g)
        r = self.loop_value("r_ohm", g)
        node_a = dac(a) - self.input_current(a, g) - (a - g) / r - sense
        node_g = (a - g) / r + conveyor
        det = (c_a + c_f) * (c_g + c_f) - c_f * c_f
        da = ((c_g + c_f) * node_a + c_f * node_g) / det
        dg = (c_f * node_a + (c_a + c_f) * node_g) / det
        target, sense_target = self.conveyor_target(a, g, shift_up, shift_down)
        tau = self.conveyor_tau(target, conveyor)
        dconveyor = (target - conveyor) / tau
        dsense = (sense_target - sense) / tau
        c = self.p["conveyor"]
        dshift_up = c["couple_a_up"] * da - (1 - c["couple_g_up"]) * dg - shift_up / c["recover_up_s"]
        dshift_down = c["couple_a_down"] * da - (1 - c["couple_g_down"]) * dg - shift_down / c["recover_down_s"]
        dout = (self.output_target(g) - out) / self.loop_value("tau_out_s", g)
        return (da, dg, dconveyor, dsense, dshift_up, dshift_down, dout)


def bit_weights(code_from, code_to, time, edges, edge_time):
    """Share of each bit that is on: bits that change ramp over the code pins' edges."""
    levels = bits_of(code_from)
    code = code_from
    for at, new in edges:
        if time <= at:
            break
        share = min((time - at) / edge_time, 1.0)
        old_bits, new_bits = bits_of(code), bits_of(new)
        levels = [o + (n - o) * share for o, n in zip(old_bits, new_bits)]
        if share < 1.0:
            break
        code = new
    return levels


def simulate_step(p, code_from=2, code_to=31, rise_at=0.5e-6, fall_at=2.0e-6, stop=3.5e-6,
                  edge_time=2e-9, speed_on=True, vout=1.5, dt=5e-11, record=2.5e-10):
    """Code code_from to code_to at rise_at and back at fall_at, integrated with Heun's method.

    Returns the columns that the step measurement reads, under the step bench's names."""
    loop = GateLoop(p, speed_on, vout)
    edges = [(rise_at, code_to), (fall_at, code_from)]
    dac_bits = p["dac"]

    def dac_at(time):
        weights = bit_weights(code_from, code_to, time, edges, edge_time)

        def current(a):
            total = interpolate(dac_bits["a_v"], dac_bits["leak_a"], a)
            for bit in range(BITS):
                if weights[bit]:
                    total += weights[bit] * interpolate(dac_bits["a_v"], dac_bits["bit_a"][bit], a)
            return total
        return current

    start_current = 0.0
    gate = p["mirror"]["gate_v"][0]
    for _ in range(4):
        start_current = dac_at(0.0)(gate)
        gate = gate_for(p, max(start_current, p["mirror"]["m20_a"][0]))
    state = (gate, gate, 0.0, 0.0, 0.0, 0.0, loop.output_target(gate))

    vdd = p["vdd_v"]
    columns = {name: [] for name in ("time", "iout", "code4", "vdd", "din", "g", "a", "iccii_up", "iccii_down")}
    steps = int(round(stop / dt))
    every = max(1, int(round(record / dt)))
    mirror = p["mirror"]
    for k in range(steps + 1):
        time = k * dt
        if k % every == 0:
            a, g, conveyor, _, _, _, out = state
            columns["time"].append(time)
            columns["iout"].append(out)
            columns["code4"].append(vdd * bit_weights(code_from, code_to, time, edges, edge_time)[4])
            columns["vdd"].append(vdd)
            columns["din"].append(interpolate(mirror["gate_v"], mirror["din_v"], g))
            columns["g"].append(g)
            columns["a"].append(a)
            columns["iccii_up"].append(max(conveyor, 0.0))
            columns["iccii_down"].append(max(-conveyor, 0.0))
        if k == steps:
            break
        first = loop.derivatives(state, dac_at(time))
        guess = tuple(s + dt * d for s, d in zip(state, first))
        second = loop.derivatives(guess, dac_at(time + dt))
        state = tuple(s + 0.5 * dt * (d1 + d2) for s, d1, d2 in zip(state, first, second))
        if not all(math.isfinite(s) for s in state):
            raise ArithmeticError(f"the gate loop diverged at {time:g} s")
    return columns


def write_table(columns, path):
    """The columns as wrdata writes them with wr_singlescale and wr_vecnames."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
