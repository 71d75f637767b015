"""The gate loop in time: nodes A, G and DIN, with A and G joined by R and C_F.

    (C_A + C_F) dV_A/dt - C_F dV_G/dt = I_DAC(t, V_A) - I_MC(V_A, V_DIN) - (V_A - V_G) / R - I_SA - I_RA
    (C_G + C_F) dV_G/dt - C_F dV_A/dt = (V_A - V_G) / R + I_CC - I_RG
    C_DIN dV_DIN/dt                   = I_MC(V_A, V_DIN) - I_20(V_G, V_DIN)

I_MC is the input cascode's current from A into DIN, and I_20 M20's from DIN, both
tabled from the core. DIN is a node of its own because on the falling edge A
collapses onto it and then rises only as fast as DIN recovers. The cascode's gate
VCN is a weak bias line that A and DIN drag through the cascode's capacitances,
so I_MC is read with A and DIN shifted by that deviation v_n,

    dv_n/dt = k_A dV_A/dt + k_DIN dV_DIN/dt - v_n / tau_n

I_CC is the conveyor's drive into G and I_SA the current its sense devices take
from A, both from the DC sweep against V_G and V_A - V_G, read on each side at
V_A - V_G - u. u is how far that side's window reference has left its DC place.
The reference is a capacitive divider between A (the sense device's gate
capacitance) and G (the coupling capacitor), and its shares c_A and c_G follow
the sense device's state, which is read at the same V_A - V_G - u. The reference's
DC place moves with G by its slope s_ref, and it recovers with its own time constant,

    du/dt = c_A(x) dV_A/dt - (s_ref - c_G(x)) dV_G/dt - u / tau_ref,   x = V_A - V_G - u

C_A and C_G hold each reference on its divider, so the charge that the recovery moves
through the reference's capacitances to A and G is added apart, with C_ref the
reference's own capacitance,

    I_RA = c_A(x) C_ref(x) u / tau_ref,   I_RG = c_G(x) C_ref(x) u / tau_ref

The sense device has its source on A, so I_SA is the table value at once. The
drive follows its table value through the mirrors between the sense device and
the output segments, a first-order lag whose time constant is read at the drive's
present current, since the mirrors slow down as their current falls. The output
follows K I_20 through one more first-order lag, the drain loop's.
"""

import math

from model.static import BITS, bits_of, conveyor_rest, operating_point, output_from_gate
from model.tables import interpolate, interpolate_rows

class GateLoop:
    def __init__(self, p, speed_on=True, vout=1.5):
        self.p = p
        self.speed_on = speed_on
        self.vout = vout
        conveyor = p["conveyor"]
        self.conveyor_rows = [(conveyor["a_minus_g_v"], row) for row in conveyor["current_a"]]
        self.sense_rows = [(conveyor["a_minus_g_v"], row) for row in conveyor["sense_a"]]
        self.cascode_rows = [(p["cascode"]["a_v"], row) for row in p["cascode"]["current_a"]]
        self.m20_rows = [(p["m20"]["din_v"], row) for row in p["m20"]["current_a"]]
        # the cascode's drain capacitance, and so A's pull on VCN, follows its V_DS rather than the code
        pairs = sorted(zip(p["loop"]["a_minus_din_v"], p["loop"]["couple_a"]))
        self.couple_a = ([x for x, _ in pairs], [k for _, k in pairs])

    def loop_value(self, name, gate):
        loop = self.p["loop"]
        return interpolate(loop["gate_v"], loop[name], gate)

    def m20_rest(self, gate):
        mirror = self.p["mirror"]
        return interpolate(mirror["gate_v"], mirror["m20_a"], gate)

    def m20(self, gate, din):
        """M20's current at the rest table's value, scaled by the DIN table's share, so that the
        coarse rows in V_G only carry the shape against DIN."""
        levels = self.p["m20"]["gate_v"]
        rest_din = interpolate(self.p["mirror"]["gate_v"], self.p["mirror"]["rest_din_v"], gate)
        rest = interpolate_rows(levels, self.m20_rows, gate, rest_din)
        if rest <= 0:
            raise ArithmeticError(f"M20 carries no current at G = {gate:g} V in its DIN table")
        return self.m20_rest(gate) * interpolate_rows(levels, self.m20_rows, gate, din) / rest

    def cascode(self, a, din):
        return interpolate_rows(self.p["cascode"]["din_v"], self.cascode_rows, din, a)

    def rest_din(self, a, current):
        """DIN at which the input cascode carries the current, A held."""
        low, high = self.p["cascode"]["din_v"][0], self.p["cascode"]["din_v"][-1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.cascode(a, middle) > current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def conveyor_target(self, a, g, shift_up, shift_down):
        if not self.speed_on:
            return 0.0, 0.0
        levels = self.p["conveyor"]["gate_v"]
        up = max(a - g - shift_up, 0.0)
        down = min(a - g - shift_down, 0.0)
        drive = (max(interpolate_rows(levels, self.conveyor_rows, g, up), 0.0)
                 + min(interpolate_rows(levels, self.conveyor_rows, g, down), 0.0))
        sense = ((interpolate_rows(levels, self.sense_rows, g, up) if up > 0 else 0.0)
                 + (interpolate_rows(levels, self.sense_rows, g, down) if down < 0 else 0.0))
        return drive, sense

    def lag(self, drive):
        """The mirrors' time constant at the drive's present current."""
        c = self.p["conveyor"]
        side = "up" if drive > 0 else "down"
        return interpolate(c[f"lag_current_{side}_a"], c[f"lag_{side}_s"], abs(drive))

    def shift_rate(self, side, beyond, da, dg):
        """The reference's capacitive share of A and G at the sense device's present state, less
        the reference's own DC slope against G."""
        c = self.p["conveyor"]
        share_a = interpolate(c["share_beyond_v"], c[f"share_a_{side}"], beyond)
        share_g = interpolate(c["share_beyond_v"], c[f"share_g_{side}"], beyond)
        return share_a * da - (c[f"reference_slope_{side}"] - share_g) * dg

    def recovery_currents(self, side, beyond, shift):
        """Currents into A and G through the reference's capacitances to them while it recovers.
        The lumped C_A and C_G hold the reference on its capacitive divider, so only the part of
        its move that the recovery makes is added here."""
        c = self.p["conveyor"]
        axis = c["share_beyond_v"]
        rate = -shift / c[f"recover_{side}_s"]
        total = interpolate(axis, c[f"capacitance_{side}_f"], beyond)
        return (interpolate(axis, c[f"share_a_{side}"], beyond) * total * rate,
                interpolate(axis, c[f"share_g_{side}"], beyond) * total * rate)

    def output_target(self, g, din):
        return output_from_gate(self.p, g, self.m20(g, din), self.vout)

    def derivatives(self, state, dac, time):
        a, g, din, gate_shift, conveyor, shift_up, shift_down, out = state
        target, sense = self.conveyor_target(a, g, shift_up, shift_down)
        c_a, c_g, c_f = self.loop_value("c_a_f", g), self.loop_value("c_g_f", g), self.loop_value("c_f_f", g)
        c_din, r = self.loop_value("c_din_f", g), self.loop_value("r_ohm", g)
        # VCN moves the cascode's gate only, while the table moves its source and body as well
        shift = self.p["cascode"]["gate_share"] * gate_shift
        cascode = self.cascode(a - shift, din - shift)
        up_a, up_g = self.recovery_currents("up", a - g - shift_up, shift_up)
        down_a, down_g = self.recovery_currents("down", a - g - shift_down, shift_down)
        node_a = dac(a) - cascode - (a - g) / r - sense + up_a + down_a
        node_g = (a - g) / r + conveyor + conveyor_rest(self.p, g) + up_g + down_g
        det = (c_a + c_f) * (c_g + c_f) - c_f * c_f
        da = ((c_g + c_f) * node_a + c_f * node_g) / det
        dg = (c_f * node_a + (c_a + c_f) * node_g) / det
        ddin = (cascode - self.m20(g, din)) / c_din
        dgate_shift = (interpolate(*self.couple_a, a - din) * da + self.loop_value("couple_din", g) * ddin
                       - gate_shift / self.loop_value("recover_s", g))
        dconveyor = (target - conveyor) / self.lag(conveyor if conveyor else target)
        c = self.p["conveyor"]
        dshift_up = self.shift_rate("up", a - g - shift_up, da, dg) - shift_up / c["recover_up_s"]
        dshift_down = self.shift_rate("down", a - g - shift_down, da, dg) - shift_down / c["recover_down_s"]
        dout = (self.output_target(g, din) - out) / self.loop_value("tau_out_s", g)
        return (da, dg, ddin, dgate_shift, dconveyor, dshift_up, dshift_down, dout)


def bit_weights(code_from, time, edges, edge_time):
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


def dac_source(p, weights):
    dac = p["dac"]

    def current(a):
        total = interpolate(dac["a_v"], dac["leak_a"], a)
        for bit in range(BITS):
            if weights[bit]:
                total += weights[bit] * interpolate(dac["a_v"], dac["bit_a"][bit], a)
        return total
    return current


def simulate_step(p, code_from=2, code_to=31, rise_at=0.5e-6, fall_at=2.0e-6, stop=3.5e-6,
                  edge_time=2e-9, speed_on=True, vout=1.5, dt=5e-11, record=2.5e-10):
    """Code code_from to code_to at rise_at and back at fall_at, integrated with Heun's method.

    Returns the columns that the step measurement reads, under the step bench's names."""
    loop = GateLoop(p, speed_on, vout)
    edges = [(rise_at, code_to), (fall_at, code_from)]

    def dac_at(time):
        return dac_source(p, bit_weights(code_from, time, edges, edge_time))

    current, gate = operating_point(p, code_from)
    din = loop.rest_din(gate, current)
    state = (gate, gate, din, 0.0, 0.0, 0.0, 0.0, loop.output_target(gate, din))

    vdd = p["vdd_v"]
    columns = {name: [] for name in ("time", "iout", "code4", "vdd", "din", "g", "a", "iccii_up", "iccii_down")}
    steps = int(round(stop / dt))
    every = max(1, int(round(record / dt)))
    for k in range(steps + 1):
        time = k * dt
        if k % every == 0:
            a, g, din, _, conveyor, _, _, out = state
            columns["time"].append(time)
            columns["iout"].append(out)
            columns["code4"].append(vdd * bit_weights(code_from, time, edges, edge_time)[4])
            columns["vdd"].append(vdd)
            columns["din"].append(din)
            columns["g"].append(g)
            columns["a"].append(a)
            columns["iccii_up"].append(max(conveyor, 0.0))
            columns["iccii_down"].append(max(-conveyor, 0.0))
        if k == steps:
            break
        first = loop.derivatives(state, dac_at(time), time)
        guess = tuple(s + dt * d for s, d in zip(state, first))
        second = loop.derivatives(guess, dac_at(time + dt), time + dt)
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
