"""Static transfer of the sink: DAC into A, the 1:20 mirror, the OTA offset and the output conductance.

    I_A   = sum of b_k I_k(V_A) + I_leak(V_A) + I_CC,rest(V_A)    DAC bits into A held at V_A
    V_G   = the gate voltage at which M20 carries I_A (V_A = V_G at rest)
    I_OUT = K(V_G) I_A - g_ds21(V_G) (V_DIN - V_DOUT)(V_G, V_OUT) + g_out(V_G) (V_OUT - 1.0 V)

I_CC,rest is the conveyor's own current into A and G at rest, which sets code 0.
K is the ratio of M21 to M20 with DOUT at DIN, g_ds21 the output conductance of
the M21 array, and V_DIN - V_DOUT the drain-regulation OTA's offset, which moves
with V_OUT through the OTA's finite gain. g_out is the rest of the output
conductance, current from OUT that passes the mirror by (into the output
cascode's body), which the offset route does not carry.
"""

import math
from dataclasses import dataclass, field

from model.tables import interpolate, slope

BITS = 5
CODES = range(32)
MIRROR_UNITS = 20


@dataclass
class Sample:
    """Mismatch of one die, as relative errors and one offset voltage."""
    units: list = field(default_factory=lambda: [[0.0] * (1 << k) for k in range(BITS)])
    reference: float = 0.0
    mirror_vt_v: float = 0.0
    mirror_beta: float = 0.0
    offset_v: float = 0.0


NOMINAL = Sample()


def bits_of(code):
    if not 0 <= code < 1 << BITS or int(code) != code:
        raise ValueError(f"code {code} is outside 0 to 31")
    return [(int(code) >> k) & 1 for k in range(BITS)]


def lsb_out(p):
    return MIRROR_UNITS * p["reference_a"]


def bit_current(p, bit, va, sample=NOMINAL):
    dac = p["dac"]
    nominal = interpolate(dac["a_v"], dac["bit_a"][bit], va)
    units = sample.units[bit]
    return nominal * (1 + sum(units) / len(units)) * (1 + sample.reference)


def dac_current(p, code, va, sample=NOMINAL):
    dac = p["dac"]
    total = interpolate(dac["a_v"], dac["leak_a"], va)
    for bit, on in enumerate(bits_of(code)):
        if on:
            total += bit_current(p, bit, va, sample)
    return total


def offset_at(p, gate, vout, sample=NOMINAL):
    """V_DIN - V_DOUT, linear in V_OUT between the 1.0 V and 3.0 V points."""
    mirror = p["mirror"]
    low = interpolate(mirror["gate_v"], mirror["offset_1v0_v"], gate)
    high = interpolate(mirror["gate_v"], mirror["offset_3v0_v"], gate)
    return low + (high - low) * (vout - 1.0) / 2.0 + sample.offset_v


def m20_gm_over_id(p, gate):
    mirror = p["mirror"]
    return slope(mirror["gate_v"], [math.log(i) for i in mirror["m20_a"]], gate)


def ratio_error(p, gate, sample):
    """Relative error of K: the V_T difference of M21 against M20 weighs with gm/I at the code."""
    if not sample.mirror_vt_v:
        return sample.mirror_beta
    return sample.mirror_beta - m20_gm_over_id(p, gate) * sample.mirror_vt_v


def output_from_gate(p, gate, current, vout, sample=NOMINAL):
    mirror = p["mirror"]
    ratio = interpolate(mirror["gate_v"], mirror["ratio"], gate) * (1 + ratio_error(p, gate, sample))
    gds = interpolate(mirror["gate_v"], mirror["gds21_s"], gate)
    direct = interpolate(mirror["gate_v"], mirror["out_s"], gate)
    return ratio * current - gds * offset_at(p, gate, vout, sample) + direct * (vout - 1.0)


def conveyor_rest(p, gate):
    """The conveyor's own current into A and G at rest (A = G), which M20 carries too."""
    conveyor = p["conveyor"]
    return interpolate(conveyor["rest_gate_v"], conveyor["rest_a"], gate)


def node_current(p, code, gate, sample=NOMINAL):
    return dac_current(p, code, gate, sample) + conveyor_rest(p, gate)


def operating_point(p, code, sample=NOMINAL):
    """M20's current and the gate voltage at rest, where A sits at G and M20 carries what the DAC
    and the conveyor put into A and G. Bisection, because at code 0 the conveyor's share sets G."""
    mirror = p["mirror"]
    gates = mirror["gate_v"]

    def excess(gate):
        return interpolate(gates, mirror["m20_a"], gate) - node_current(p, code, gate, sample)

    low, high = gates[0], gates[-1]
    if excess(low) > 0 or excess(high) < 0:
        raise ArithmeticError(f"code {code}: M20's table from {gates[0]:g} to {gates[-1]:g} V does not hold "
                              "the operating point")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    gate = 0.5 * (low + high)
    return node_current(p, code, gate, sample), gate


def output_current(p, code, vout=1.0, sample=NOMINAL):
    current, gate = operating_point(p, code, sample)
    return output_from_gate(p, gate, current, vout, sample)


def copy_error(p, code, vout=1.0, sample=NOMINAL):
    """I_OUT / (code x 64 uA) - 1."""
    if code < 1:
        raise ValueError("no copy error at code 0")
    return output_current(p, code, vout, sample) / (code * lsb_out(p)) - 1


def output_change(p, code=31):
    """|I_OUT(3.0 V) - I_OUT(1.0 V)| / I_OUT(1.0 V)."""
    low = output_current(p, code, 1.0)
    return abs(output_current(p, code, 3.0) - low) / low


def inl_endpoint(currents):
    """INL of each code in LSB against the line through the first and last code."""
    if len(currents) < 3:
        raise ValueError("INL needs three codes or more")
    last = len(currents) - 1
    step = (currents[last] - currents[0]) / last
    if step <= 0:
        raise ValueError("the transfer does not rise from the first to the last code")
    return [(current - currents[0] - code * step) / step for code, current in enumerate(currents)]


# Mismatch from the kit's Pelgrom figures

def relative_sigma(avt, abeta, area_um2, gm_over_id):
    """sigma(dI/I) of one device: (gm/I sigma_VT)^2 + sigma_beta^2, each falling with sqrt(area)."""
    return math.hypot(gm_over_id * avt, abeta) / math.sqrt(area_um2)


def sigmas(p, code=31):
    """Relative sigma of a DAC unit, of the reference against the units, of the mirror ratio at the code,
    the V_T and beta parts of the mirror's, and the OTA offset in V."""
    dac, mirror, kit = p["dac"], p["mirror"], p["mismatch"]
    unit = relative_sigma(kit["pmos_avt_v_um"], kit["pmos_abeta_um"], dac["unit_area_um2"], dac["unit_gm_over_id"])
    reference = relative_sigma(kit["pmos_avt_v_um"], kit["pmos_abeta_um"],
                               dac["reference_area_um2"], dac["reference_gm_over_id"])
    _, gate = operating_point(p, code)
    gm_over_id = m20_gm_over_id(p, gate)
    pair_area = 1 / mirror["m20_area_um2"] + 1 / mirror["m21_area_um2"]
    mirror_vt = kit["nmos_avt_v_um"] * math.sqrt(pair_area)
    mirror_beta = kit["nmos_abeta_um"] * math.sqrt(pair_area)
    pair_gm = mirror["ota_pair_gm_over_id"]
    load_gm = mirror["ota_load_gm_over_id"]
    # Input-referred offset of the five-transistor OTA: the pair's V_T, the load's
    # V_T scaled by gm_load / gm_pair, and both beta errors divided by the pair's gm/I.
    pair_vt = kit["pmos_avt_v_um"] / math.sqrt(mirror["ota_pair_area_um2"])
    load_vt = kit["nmos_avt_v_um"] / math.sqrt(mirror["ota_load_area_um2"])
    pair_beta = kit["pmos_abeta_um"] / math.sqrt(mirror["ota_pair_area_um2"])
    load_beta = kit["nmos_abeta_um"] / math.sqrt(mirror["ota_load_area_um2"])
    offset = math.sqrt(2) * math.sqrt(pair_vt ** 2 + (load_gm / pair_gm * load_vt) ** 2
                                      + (pair_beta ** 2 + load_beta ** 2) / pair_gm ** 2)
    return {"unit": unit, "reference": reference, "ratio": math.hypot(gm_over_id * mirror_vt, mirror_beta),
            "mirror_vt_v": mirror_vt, "mirror_beta": mirror_beta, "offset_v": offset,
            "m20_gm_over_id": gm_over_id}


def copy_sigma(p, code, vout=1.0):
    """Relative sigma of I_OUT at one code, from the independent contributions."""
    spread = sigmas(p, code)
    current, gate = operating_point(p, code)
    units = sum(1 << k for k, on in enumerate(bits_of(code)) if on)
    dac = spread["unit"] / math.sqrt(units)
    gds = interpolate(p["mirror"]["gate_v"], p["mirror"]["gds21_s"], gate)
    ratio = interpolate(p["mirror"]["gate_v"], p["mirror"]["ratio"], gate)
    offset = gds * spread["offset_v"] / (ratio * current)
    return math.sqrt(dac ** 2 + spread["reference"] ** 2 + spread["ratio"] ** 2 + offset ** 2)


def draw(p, rng):
    """One die: every DAC unit, the reference, the mirror ratio and the OTA offset drawn on their own."""
    spread = sigmas(p)
    units = [[rng.gauss(0, spread["unit"]) for _ in range(1 << k)] for k in range(BITS)]
    return Sample(units=units, reference=rng.gauss(0, spread["reference"]),
                  mirror_vt_v=rng.gauss(0, spread["mirror_vt_v"]), mirror_beta=rng.gauss(0, spread["mirror_beta"]),
                  offset_v=rng.gauss(0, spread["offset_v"]))
