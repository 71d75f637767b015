#!/usr/bin/env python3
"""Model bench: fits the Python model of Tausink from block simulations at one corner, then holds its
full-range step against the transistors' and prints its static figures."""

import argparse
import concurrent.futures
import math
import os
import random
import re
import subprocess
import sys
import time

# This file shares its name with the model package, so the package's folder goes first
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path[:] = [ROOT] + [entry for entry in sys.path if os.path.abspath(entry or ".") != BENCHES] + [BENCHES]

import measure  # noqa: E402
from model import dynamic, fit, parameters, static  # noqa: E402
from model.tables import interpolate, interpolate_rows  # noqa: E402

RISE_AT, FALL_AT, STOP = 0.5e-6, 2.0e-6, 3.5e-6
LOOP_CODES = (2, 8, 31)
LOOP_FIT_HZ = 40e6
DIN_FIT_HZ = 1e6
CONVEYOR_GATE_V = 1.0
SAMPLES, SEED = 1000, 1
KIT_MISMATCH = "sg13g2_moshv_mismatch.lib"


class BenchError(Exception):
    pass


# Netlist reading

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_subcircuits(path):
    """MOS devices of each subcircuit: name, drain, gate, source, model, W and L in um."""
    cells, current = {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = cells.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX" and len(words) > 5 and "mos" in words[5]:
                values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                current.append({"name": words[0].lower(), "d": words[1], "g": words[2], "s": words[3],
                                "model": words[5], "w": spice_number(values["w"]) * 1e6,
                                "l": spice_number(values["l"]) * 1e6})
    return cells


def area(devices):
    if not devices:
        raise BenchError("no device matched for an area")
    return sum(device["w"] * device["l"] for device in devices)


def drawn_areas(netlist):
    """Gate areas of the matched devices, read from the netlist the bench simulates."""
    cells = read_subcircuits(netlist)
    for name in ("sink_bias", "sink_dac", "sink_core"):
        if name not in cells:
            raise BenchError(f"{netlist}: no subcircuit {name}")
    dac = cells["sink_dac"]
    units = [d for d in dac if re.fullmatch(r"xmu\d+", d["name"])]
    # the bit currents are fitted from simulation, so only the unit's size is read here
    if not units or len({(d["w"], d["l"]) for d in units}) != 1:
        raise BenchError(f"sink_dac: {len(units)} units MU of one size expected")
    reference = [d for d in cells["sink_bias"] if re.fullmatch(r"xmr[1-4]", d["name"])]
    if len(reference) != 4:
        raise BenchError("sink_bias: the reference cell's MR1 to MR4 are not all there")

    # the extracted core is one device a finger, so devices are found by their nets
    core = cells["sink_core"]

    def between(drain, gate, model):
        return [d for d in core if d["g"] == gate and model in d["model"] and drain in (d["d"], d["s"])]

    m20 = [d for d in between("DIN", "G", "nmos") if "VSS" in (d["d"], d["s"])]
    m21 = [d for d in between("DOUT", "G", "nmos") if "VSS" in (d["d"], d["s"])]
    pair = [d for d in core if d["g"] == "DIN" and "pmos" in d["model"]]
    load = [d for d in core if d["g"].lower() == "mirror" and "nmos" in d["model"]
            and "mirror" in (d["d"].lower(), d["s"].lower())]
    return {"unit_area_um2": area(units[:1]), "reference_area_um2": area(reference),
            "m20_area_um2": area(m20), "m21_area_um2": area(m21),
            "ota_pair_area_um2": area(pair), "ota_load_area_um2": area(load)}


def kit_mismatch(header):
    """A_VT and A_beta of the hv devices from the kit's mismatch library beside its corner files."""
    models = None
    with open(header) as handle:
        for line in handle:
            match = re.match(r"\.lib\s+(\S+)/cornerMOShv\.lib", line.strip())
            if match:
                models = match.group(1)
    if models is None:
        raise BenchError(f"{header}: no cornerMOShv.lib, so the kit's models folder is unknown")
    path = os.path.join(models, KIT_MISMATCH)
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.param\s+(sg13g2_hv_[np]mos_(?:delvto|factuo)_mm)\s*=\s*(\S+)", line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    names = {"nmos_avt_v_um": "sg13g2_hv_nmos_delvto_mm", "nmos_abeta_um": "sg13g2_hv_nmos_factuo_mm",
             "pmos_avt_v_um": "sg13g2_hv_pmos_delvto_mm", "pmos_abeta_um": "sg13g2_hv_pmos_factuo_mm"}
    missing = [kit for kit in names.values() if kit not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    result = {ours: values[kit] for ours, kit in names.items()}
    result["source"] = f"the kit's hv MOS mismatch parameters ({KIT_MISMATCH}, delvto and factuo over sqrt(W L))"
    return result, models


# Decks

def prelude(title, env, top=True):
    lines = [f"* {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    if top:
        lines.append(f'.include "{ROOT}/top/tausink.spice"')
    return "\n".join(lines) + "\n"


BIAS = """
vdd VDD 0 {{vdd}}
.include "{root}/benches/reference.spice"
ren VDD EN 1k
xbias VDD 0 IREF EN ENB VP VP VPC VCN VBO sink_bias
"""

CONTROL_START = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def deck_dac(env):
    vdd = env["vdd"]
    code_sources = "".join(f"vc{k} c{k}s 0 0\nrc{k} c{k}s c{k} 1k\n" for k in range(5))
    all_bits = "".join(f"alter vc{k} dc = {vdd}\n" for k in range(5))
    bits = "".join(f"""alter vc{k} dc = {vdd}
dc va 0.2 {vdd - 0.2:.3f} 0.01
let current = i(va)
let va_v = v(a)
wrdata dac_bit{k}.txt va_v current
alter vc{k} dc = 0
""" for k in range(5))
    return (prelude("Tausink model: DAC bit currents into A held at a voltage", env)
            + BIAS.format(root=ROOT) + code_sources
            + "xdac VDD 0 VP VPC ENB c0 c1 c2 c3 c4 A sink_dac\nva A 0 1.0\n"
            + CONTROL_START + f"""save i(va) v(a)
dc va 0.2 {vdd - 0.2:.3f} 0.01
let current = i(va)
let va_v = v(a)
wrdata dac_leak.txt va_v current
{bits}
save all @n.xdac.xmu0.nsg13_hv_pmos[gm] @n.xdac.xmu0.nsg13_hv_pmos[ids] @n.xbias.xmr1.nsg13_hv_pmos[gm] @n.xbias.xmr1.nsg13_hv_pmos[ids]
{all_bits}alter va dc = 1.1
op
let unit_gm = @n.xdac.xmu0.nsg13_hv_pmos[gm]
let unit_id = @n.xdac.xmu0.nsg13_hv_pmos[ids]
let ref_gm = @n.xbias.xmr1.nsg13_hv_pmos[gm]
let ref_id = @n.xbias.xmr1.nsg13_hv_pmos[ids]
let iref = i(vref)
echo "unit_gm unit_id ref_gm ref_id iref" > dac_op.txt
echo "$&unit_gm $&unit_id $&ref_gm $&ref_id $&iref" >> dac_op.txt
echo "$&unit_gm $&unit_id $&ref_gm $&ref_id $&iref" >> dac_op.txt
.endc
.end
""")


def schematic_core(env):
    """The core's schematic under its own name, for the OTA devices' gm/I, which the extraction renumbers."""
    source = os.path.join(ROOT, "build", "cells", "sink_core.spice")
    if not os.path.isfile(source):
        raise BenchError(f"{source}: missing (make netlists)")
    with open(source) as handle:
        text = handle.read()
    if not re.search(r"^\.subckt sink_core ", text, re.M):
        raise BenchError(f"{source}: no .subckt sink_core")
    target = os.path.join(env["dir"], "sink_core_schematic.spice")
    with open(target, "w") as handle:
        handle.write(re.sub(r"^\.subckt sink_core ", ".subckt sink_core_schematic ", text, flags=re.M))
    return target


DIN_LOW, DIN_HIGH = 0.3, 0.9


def deck_mirror(env):
    sweep = f"""dc vg 0.5 1.8 0.005
let gate_v = v(g)
let m20 = i(vda)
let iout = -i(vout1)
let din = v(din1)
let offset = v(din1) - v(dout1)
let m21 = i(vmd)
let m20_open = i(vam2)
"""
    return (prelude("Tausink model: mirror, cascode input and drain-regulation OTA of the core", env)
            + f'.include "{env["schematic_core"]}"\n' + BIAS.format(root=ROOT) + f"""
vg G 0 1.0

* closed drain loop, A at G plus vda
ea1 as1 0 G 0 1
vda as1 A1 0
xc VDD 0 VBO ENB A1 VCN G DIN1 DOUT1 CG1 CG1 OUT1 sink_core
vout1 OUT1 0 1.0

* open drain loop: M23 off and DOUT held at DIN plus voff
vam2 G A2 0
xo VDD 0 VBO ENB A2 VCN G DIN2 DOUT2 CGO2 0 OUT2 sink_core
edout ds x DIN2 0 1
voff x 0 0
vmd ds DOUT2 0
vout2 OUT2 0 1.0

* schematic core at one current, for the OTA devices
vam3 G A3 0
xs VDD 0 VBO ENB A3 VCN G DIN3 DOUT3 CG3 CG3 OUT3 sink_core_schematic
vout3 OUT3 0 1.0
""" + CONTROL_START + f"""save v(g) v(a1) i(vda) i(vout1) v(din1) v(dout1) i(vmd) i(vam2)
alter voff dc = 0.02
alter vout1 dc = 3.0
{sweep}wrdata mirror_plus.txt gate_v m20 iout din offset m21 m20_open
alter voff dc = -0.02
alter vout1 dc = 1.0
{sweep}wrdata mirror_minus.txt gate_v m20 iout din offset m21 m20_open

save all @n.xs.xm1.nsg13_hv_pmos[gm] @n.xs.xm1.nsg13_hv_pmos[ids] @n.xs.xm3.nsg13_hv_nmos[gm] @n.xs.xm3.nsg13_hv_nmos[ids]
alter vg dc = 1.1
op
let pair_gm = @n.xs.xm1.nsg13_hv_pmos[gm]
let pair_id = @n.xs.xm1.nsg13_hv_pmos[ids]
let load_gm = @n.xs.xm3.nsg13_hv_nmos[gm]
let load_id = @n.xs.xm3.nsg13_hv_nmos[ids]
echo "pair_gm pair_id load_gm load_id" > mirror_op.txt
echo "$&pair_gm $&pair_id $&load_gm $&load_id" >> mirror_op.txt
echo "$&pair_gm $&pair_id $&load_gm $&load_id" >> mirror_op.txt
.endc
.end
""")


CASCODE_EDGES = (100e-9, 400e-9, 700e-9, 1000e-9)
CASCODE_STOP = 1300e-9
CASCODE_A, CASCODE_STEP_A, CASCODE_DIN, CASCODE_STEP_DIN = 1.05, -0.45, 0.59, -0.05


def deck_cascode_gate(env):
    """The input cascode's gate VCN after steps of A and of DIN, with the bias cell's own drive and wire load."""
    def pwl(rest, levels):
        points = [(0, rest)]
        for start, level in zip(CASCODE_EDGES, levels):
            points.append((start, points[-1][1]))
            points.append((start + 2e-9, level))
        points.append((CASCODE_STOP, rest))
        return " ".join(f"{t:.4g} {v:.4f}" for t, v in points)

    # A steps at the first two edges, DIN at the last two
    a_points = pwl(CASCODE_A, (CASCODE_A + CASCODE_STEP_A, CASCODE_A))
    din_pwl = pwl(CASCODE_DIN, (CASCODE_DIN, CASCODE_DIN, CASCODE_DIN + CASCODE_STEP_DIN, CASCODE_DIN))
    return (prelude("Tausink model: the input cascode's gate after steps of A and DIN", env) + BIAS.format(root=ROOT)
            + f"""xwire_vcn VCN 0 cparasitic C=15f
vgate G 0 1.05
va A 0 pwl({a_points})
vdin DIN 0 pwl({din_pwl})
xd VDD 0 VBO ENB A VCN G DIN DOUT CG CG OUT sink_core
vout OUT 0 1.0
""" + CONTROL_START + f"""save v(vcn) v(a) v(din) i(va)
tran 0.1n {CASCODE_STOP:.4g}
linearize v(vcn) v(a) v(din) i(va)
let vcn_v = v(vcn)
let a_v = v(a)
let din_v = v(din)
let current = -i(va)
wrdata cascode_gate.txt vcn_v a_v din_v current
.endc
.end
""")


def deck_cascode(env):
    """A, DIN and G all held: the input cascode's current against A and DIN, and M20's against G and DIN."""
    return (prelude("Tausink model: input cascode and M20 with A, DIN and G held", env) + BIAS.format(root=ROOT)
            + """xwire_vcn VCN 0 cparasitic C=15f
vg G 0 1.0
vad AD 0 1.5
vdinf DIND 0 0.6
xd VDD 0 VBO ENB AD VCN G DIND DOUTD CGD CGD OUTD sink_core
voutd OUTD 0 1.0
""" + CONTROL_START + f"""save v(g) v(ad) v(dind) i(vad) i(vdinf)
dc vad {DIN_LOW} 2.0 0.02 vdinf {DIN_LOW} {DIN_HIGH} 0.01
let din_v = v(dind)
let a_v = v(ad)
let current = -i(vad)
wrdata mirror_cascode.txt din_v a_v current
alter vad dc = 1.5
dc vdinf {DIN_LOW} {DIN_HIGH} 0.01 vg 0.5 1.8 0.05
let gate_v = v(g)
let din_v = v(dind)
let current = -i(vad) - i(vdinf)
wrdata mirror_m20.txt gate_v din_v current
.endc
.end
""")


def deck_loop(env):
    runs = ""
    for code in LOOP_CODES:
        runs += f"""
alterparam code = {code}
reset
op
let a_v = v(xdut.a)
let g_v = v(xdut.g)
let din_v = v(xdut.xcore.din)
echo "{code} $&a_v $&g_v $&din_v" >> loop_op.txt
""" + "".join(f"""alter iinj{node} acmag = 1
ac dec 10 10k 100meg
let va = v(xdut.a)
let vg = v(xdut.g)
let vd = v(xdut.xcore.din)
let io = i(vout)
wrdata loop_{code}_{node}.txt va vg vd io
alter iinj{node} acmag = 0
""" for node in "agd")
    return (prelude("Tausink model: two-port of A and G in the whole sink at rest", env) + f"""
.include "{ROOT}/benches/led.spice"
.include "{ROOT}/benches/drive.spice"
ren VDD EN 1k
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vanode anode 0 3.3
xled anode pad bench_led
cpad pad 0 20p
vout pad OUT 0

* unit currents into A, G and DIN, one at a time
iinja 0 xdut.a dc 0 ac 0
iinjg 0 xdut.g dc 0 ac 0
iinjd 0 xdut.xcore.din dc 0 ac 0
""" + CONTROL_START + 'echo "code a g din" > loop_op.txt\n' + runs + ".endc\n.end\n")


CONVEYOR_CELLS = """
* x1 at speed 11 and x2 at speed 00 on the same A and G: the difference of their
* G currents is the conveyor's own drive, with R and C_F taken out
vs11 s11 0 {vdd}
rs0 s11 s0 1k
rs1 s11 s1 1k
rz0 z0 0 1k
rz1 z1 0 1k
x1 VDD 0 VBO ENB a1 g1 s0 s1 sink_ccii
x2 VDD 0 VBO ENB a2 g2 z0 z1 sink_ccii
va1 a a1 0
va2 a a2 0
vg1 g1 g 0
vg2 g2 g 0
vg g 0 1.0
"""


def deck_conveyor_dc(env):
    vdd = env["vdd"]
    return (prelude("Tausink model: conveyor DC drive against A - G", env) + BIAS.format(root=ROOT)
            + CONVEYOR_CELLS.format(vdd=vdd) + "va a 0 1.0\n" + CONTROL_START + f"""save v(a) v(g) i(vg1) i(vg2) i(va1) i(va2)
dc va 0.05 {vdd - 0.2:.3f} 0.01 vg 0.5 1.7 0.1
let a_v = v(a)
let g_v = v(g)
let drive = i(vg1) - i(vg2)
let sense = i(va1) - i(va2)
wrdata conveyor_dc.txt g_v a_v drive sense
.endc
.end
""")


CONVEYOR_UP, CONVEYOR_DOWN = 0.45, 0.35
CONVEYOR_EDGES = (100e-9, 400e-9, 700e-9, 1000e-9)
CONVEYOR_STOP = 1300e-9
CONVEYOR_EDGE = 2e-9


def step_pwl(rest, levels):
    points = [(0, rest)]
    for start, level in zip(CONVEYOR_EDGES, levels):
        points.append((start, points[-1][1]))
        points.append((start + CONVEYOR_EDGE, level))
    points.append((CONVEYOR_STOP, rest))
    return " ".join(f"{t:.4g} {v:.4f}" for t, v in points)


def deck_conveyor_tran(env):
    """A stepped out of the window and back on either side with G held, then G stepped with A held."""
    g = CONVEYOR_GATE_V
    a_steps = step_pwl(g, (g + CONVEYOR_UP, g, g - CONVEYOR_DOWN, g))
    g_steps = step_pwl(g, (g - CONVEYOR_UP, g, g + CONVEYOR_DOWN, g))
    cells = CONVEYOR_CELLS.format(vdd=env["vdd"]).replace("vg g 0 1.0", f"vg g 0 pwl({g_steps})")
    held = f"[ 0 {g} {CONVEYOR_STOP:.4g} {g} ]"

    def run(name):
        return f"""tran 0.1n {CONVEYOR_STOP:.4g}
linearize v(a) v(g) i(vg1) i(vg2) i(va1) i(va2)
let a_v = v(a)
let g_v = v(g)
let drive = i(vg1) - i(vg2)
let sense = i(va1) - i(va2)
wrdata conveyor_{name}_steps.txt a_v g_v drive sense
"""

    return (prelude("Tausink model: conveyor drive after steps of A and of G", env) + BIAS.format(root=ROOT)
            + cells + f"va a 0 pwl({a_steps})\nvhold hold 0 {g}\n" + CONTROL_START + f"""save v(a) v(g) i(vg1) i(vg2) i(va1) i(va2)
* A steps, G held
alter @vg[pwl] = {held}
{run("a")}destroy all

* G steps, A held
alter @vg[pwl] = [ {g_steps} ]
alter @va[pwl] = {held}
{run("g")}.endc
.end
""")


def deck_static(env):
    points = "".join(f"""alterparam code = {code}
reset
op
let iout = -i(vout)
echo "{code} 1.0 $&iout" >> static.txt
""" for code in range(32))
    return (prelude("Tausink model: the transistors' output at every code, OUT at 1.0 V", env) + f"""
.include "{ROOT}/benches/drive.spice"
ren VDD EN 1k
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vout OUT 0 1.0
""" + CONTROL_START + 'echo "code vout iout" > static.txt\n' + points + """alter vout dc = 3.0
op
let iout = -i(vout)
echo "31 3.0 $&iout" >> static.txt
.endc
.end
""")


def deck_step(env):
    return (f"* Tausink model bench: the transistors' step, the step bench's own circuit\n"
            f'.include "{env["header"]}"\n.include "{env["netlist"]}"\n'
            f'.param layout_load=0\n.include "{ROOT}/benches/step.spice"\n.end\n')


# Runs

def spiceinit(folder, models):
    osdi = os.path.normpath(os.path.join(models, "..", "osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


ERROR_LINE = re.compile(r"^\s*(error|.*\berror\b:|.*timestep too small|.*no such vector)", re.I)
SINGULAR = re.compile(r"singular matrix:\s*check node (\S+)", re.I)
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)


def singular_failures(log):
    """Singular-matrix warnings that matter: on a node that the deck reaches by its hierarchical
    name (a misspelt one floats), or with no stepping after it that recovered the operating point."""
    lines = log.splitlines()
    failures = []
    for number, line in enumerate(lines):
        match = SINGULAR.search(line)
        if not match:
            continue
        node = match.group(1)
        if "." in node or not any(RECOVERED.search(later) for later in lines[number + 1:]):
            failures.append(line.strip())
    return failures


def run_deck(folder, name, text, outputs):
    """ngspice in batch on one deck; any error line or a missing output fails the bench."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if ERROR_LINE.match(line)] + singular_failures(log)
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {result.returncode}: {'; '.join(errors[:5]) or log[-500:]}")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise BenchError(f"{name}: ngspice wrote no {output}")
    return elapsed


def run_all(env, only=None):
    folder = env["dir"]
    transistors = os.path.join(folder, "transistors")
    jobs = [
        ("step", transistors, deck_step(env), ["step11.txt", "step00.txt"]),
        ("mirror", folder, deck_mirror(env), ["mirror_plus.txt", "mirror_minus.txt", "mirror_op.txt"]),
        ("cascode", folder, deck_cascode(env), ["mirror_cascode.txt", "mirror_m20.txt"]),
        ("loop", folder, deck_loop(env), [f"loop_{c}_{n}.txt" for c in LOOP_CODES for n in "agd"]),
        ("conveyor_dc", folder, deck_conveyor_dc(env), ["conveyor_dc.txt"]),
        ("dac", folder, deck_dac(env), ["dac_leak.txt", "dac_op.txt"] + [f"dac_bit{k}.txt" for k in range(5)]),
        ("conveyor_tran", folder, deck_conveyor_tran(env), ["conveyor_a_steps.txt", "conveyor_g_steps.txt"]),
        ("static", folder, deck_static(env), ["static.txt"]),
        ("cascode_gate", folder, deck_cascode_gate(env), ["cascode_gate.txt"]),
    ]
    if only:
        jobs = [job for job in jobs if job[0] in only]
    os.makedirs(transistors, exist_ok=True)
    spiceinit(folder, env["models"])
    spiceinit(transistors, env["models"])
    times = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {pool.submit(run_deck, f, name, text, outputs): name for name, f, text, outputs in jobs}
        failures = []
        for future in concurrent.futures.as_completed(futures):
            try:
                times[futures[future]] = future.result()
            except BenchError as error:
                failures.append(str(error))
    if failures:
        raise BenchError(" | ".join(failures))
    if "step" in times:
        with open(os.path.join(transistors, "elapsed_s.txt"), "w") as handle:
            handle.write(f"{times['step']:.6g}\n")
    return times


def read_step_time(folder):
    path = os.path.join(folder, "transistors", "elapsed_s.txt")
    try:
        with open(path) as handle:
            return float(handle.read())
    except (OSError, ValueError):
        raise BenchError(f"{path}: no time of the transistors' step")


# Fit

def table(folder, name):
    return measure.read_table(os.path.join(folder, name))


def split_sweep(values, outer):
    """Rows of a two-way DC sweep, one per value of the outer source."""
    rows, start = [], 0
    for k in range(1, len(outer) + 1):
        if k == len(outer) or abs(outer[k] - outer[start]) > 1e-6:
            rows.append((outer[start], [v[start:k] for v in values]))
            start = k
    return rows


def fit_dac(folder):
    leak = table(folder, "dac_leak.txt")
    a_v = measure.column(leak, "va_v")
    bits = []
    for k in range(5):
        bit = table(folder, f"dac_bit{k}.txt")
        if measure.column(bit, "va_v") != a_v:
            raise BenchError(f"dac_bit{k}.txt: another sweep than dac_leak.txt")
        bits.append([i - i0 for i, i0 in zip(measure.column(bit, "current"), measure.column(leak, "current"))])
    op = table(folder, "dac_op.txt")
    unit = fit.gm_over_id(measure.column(op, "unit_gm")[0], measure.column(op, "unit_id")[0])
    reference_gm = fit.gm_over_id(measure.column(op, "ref_gm")[0], measure.column(op, "ref_id")[0])
    reference_a = abs(measure.column(op, "iref")[0])
    return {"a_v": a_v, "bit_a": bits, "leak_a": measure.column(leak, "current"),
            "unit_gm_over_id": unit, "reference_gm_over_id": reference_gm}, reference_a


def fit_mirror(folder):
    plus, minus = table(folder, "mirror_plus.txt"), table(folder, "mirror_minus.txt")
    gate = measure.column(minus, "gate_v")
    if measure.column(plus, "gate_v") != gate:
        raise BenchError("mirror_plus.txt and mirror_minus.txt hold other sweeps")
    m21_plus, m21_minus = measure.column(plus, "m21"), measure.column(minus, "m21")
    m20_open = [(a + b) / 2 for a, b in zip(measure.column(plus, "m20_open"), measure.column(minus, "m20_open"))]
    m20 = measure.column(minus, "m20")

    # keep the part of the sweep where M20 carries from a tenth of code 1 to twice code 31
    keep = [k for k in range(len(gate)) if 0.32e-6 < m20[k] < 200e-6 and m20_open[k] > 0]
    if len(keep) < 20:
        raise BenchError("the mirror sweep holds too few points between 0.32 uA and 200 uA")
    pick = lambda values: [values[k] for k in keep]  # noqa: E731
    ratio = [(p + m) / 2 / i for p, m, i in zip(m21_plus, m21_minus, m20_open)]
    gds = [(p - m) / 0.04 for p, m in zip(m21_plus, m21_minus)]
    # what the closed loop loses from 1.0 V to 3.0 V beside the route through the OTA offset and g_ds21
    iout_1v0, iout_3v0 = measure.column(minus, "iout"), measure.column(plus, "iout")
    offset_1v0, offset_3v0 = measure.column(minus, "offset"), measure.column(plus, "offset")
    direct = [(i3 - i1) / 2.0 - g * (o1 - o3) / 2.0
              for i1, i3, g, o1, o3 in zip(iout_1v0, iout_3v0, gds, offset_1v0, offset_3v0)]
    mirror = {"gate_v": pick(gate), "m20_a": pick(m20), "ratio": pick(ratio), "gds21_s": pick(gds),
              "out_s": pick(direct),
              "rest_din_v": pick(measure.column(minus, "din")),
              "offset_1v0_v": pick(measure.column(minus, "offset")),
              "offset_3v0_v": pick(measure.column(plus, "offset"))}
    closed = {"gate_v": mirror["gate_v"], "iout_1v0_a": pick(measure.column(minus, "iout")),
              "iout_3v0_a": pick(measure.column(plus, "iout"))}
    op = table(folder, "mirror_op.txt")
    mirror["ota_pair_gm_over_id"] = fit.gm_over_id(measure.column(op, "pair_gm")[0], measure.column(op, "pair_id")[0])
    mirror["ota_load_gm_over_id"] = fit.gm_over_id(measure.column(op, "load_gm")[0], measure.column(op, "load_id")[0])

    # input cascode against A at each DIN, and M20 against DIN at each G
    sweep = table(folder, "mirror_cascode.txt")
    rows = split_sweep([measure.column(sweep, "a_v"), measure.column(sweep, "current")], measure.column(sweep, "din_v"))
    cascode = {"din_v": [level for level, _ in rows], "a_v": rows[0][1][0],
               "current_a": [values for _, (_, values) in rows]}
    sweep = table(folder, "mirror_m20.txt")
    rows = split_sweep([measure.column(sweep, "din_v"), measure.column(sweep, "current")], measure.column(sweep, "gate_v"))
    m20_rows = {"gate_v": [level for level, _ in rows], "din_v": rows[0][1][0],
                "current_a": [values for _, (_, values) in rows]}
    return mirror, closed, cascode, m20_rows


def fit_loop(folder, cascode):
    op = table(folder, "loop_op.txt")
    loop = {"gate_v": [], "c_a_f": [], "c_g_f": [], "c_f_f": [], "c_din_f": [], "r_ohm": [], "tau_out_s": []}
    report = {}
    order = sorted(range(len(op["code"])), key=lambda k: op["g"][k])
    for k in order:
        code = int(op["code"][k])
        runs = {}
        for port in "agd":
            frequency, runs[port] = measure.read_complex_table(os.path.join(folder, f"loop_{code}_{port}.txt"))
        frequency = [f.real for f in frequency]
        index = min(range(len(frequency)), key=lambda n: abs(math.log(frequency[n] / LOOP_FIT_HZ)))
        din_index = min(range(len(frequency)), key=lambda n: abs(math.log(frequency[n] / DIN_FIT_HZ)))
        gain, admittances = [], []
        for n in range(len(frequency)):
            # column j of Z holds the node voltages under 1 A into port j
            z = [[runs[port][node][n] for port in "agd"] for node in ("va", "vg", "vd")]
            y = fit.invert(z)
            admittances.append(y)
            # output current against V_G with A and DIN held: the G entry of (i_out row) Z^-1
            gain.append(sum(runs[port]["io"][n] * y[j][1] for j, port in enumerate("agd")))
        elements = fit.loop_elements(frequency[0], admittances[0], frequency[index], admittances[index],
                                     frequency[din_index], admittances[din_index],
                                     cascode["couple_din"], cascode["recover_s"])
        tau = fit.output_lag(frequency, gain)
        loop["gate_v"].append(op["g"][k])
        for name in ("c_a_f", "c_g_f", "c_f_f", "c_din_f", "r_ohm"):
            loop[name].append(elements[name])
        loop["tau_out_s"].append(tau)
        report[code] = dict(elements, tau_out_s=tau, gate_v=op["g"][k], a_v=op["a"][k],
                            output_gm_s=abs(gain[0]))
    return loop, report


def fit_conveyor(folder):
    """The conveyor's DC drive and sense current against A - G, a row per G, and the coupling of its
    window references to A and G with their recovery, from the step transients."""
    sweep = table(folder, "conveyor_dc.txt")
    columns = [measure.column(sweep, name) for name in ("a_v", "drive", "sense")]
    rows = split_sweep(columns, measure.column(sweep, "g_v"))
    grid = [round(-1.0 + 0.01 * k, 4) for k in range(221)]
    levels, drive_rows, sense_rows = [], [], []
    for level, (a_values, drive, sense) in rows:
        differences = [a - level for a in a_values]
        drive_rows.append(fit.regrid(differences, drive, 0.0, grid))
        sense_rows.append(fit.regrid(differences, sense, 0.0, grid))
        levels.append(level)
    conveyor = {"gate_v": levels, "a_minus_g_v": grid, "current_a": drive_rows, "sense_a": sense_rows}
    dc_row = [interpolate_rows(levels, [(grid, row) for row in drive_rows], CONVEYOR_GATE_V, d) for d in grid]

    edges = [edge + CONVEYOR_EDGE / 2 for edge in CONVEYOR_EDGES]
    report = {}
    for kind, steps in (("a", (CONVEYOR_UP, -CONVEYOR_DOWN)), ("g", (-CONVEYOR_UP, CONVEYOR_DOWN))):
        rows = table(folder, f"conveyor_{kind}_steps.txt")
        t, drive = measure.column(rows, "time"), measure.column(rows, "drive")
        for side, step, on, off in (("up", steps[0], edges[0], edges[1]), ("down", steps[1], edges[2], edges[3])):
            beyond = abs(step)
            difference = beyond if side == "up" else -beyond
            jump, tau, plateau = fit.reference_shift(t, drive, grid, dc_row, difference, on, off)
            if kind == "a":
                conveyor[f"couple_a_{side}"] = jump / step
                conveyor[f"recover_{side}_s"] = tau
            else:
                # G moving by step moves the reference by c_G step, so A - reference shifts by (c_G - 1) step
                conveyor[f"couple_g_{side}"] = 1 + jump / step
            report[f"{kind}_step_{side}_ua"] = plateau * 1e6
        if kind == "a":
            for side, on, off in (("up", CONVEYOR_EDGES[0], CONVEYOR_EDGES[1]),
                                  ("down", CONVEYOR_EDGES[2], CONVEYOR_EDGES[3])):
                _, fire, release = fit.conveyor_delays(t, drive, on, off, 50e-9, CONVEYOR_EDGE)
                conveyor[f"fire_{side}_s"] = fire
                conveyor[f"release_{side}_s"] = release
    return conveyor, report


def fit_cascode_gate(folder):
    rows = table(folder, "cascode_gate.txt")
    t, vcn = measure.column(rows, "time"), measure.column(rows, "vcn_v")
    couple_a, tau_a = fit.kick(t, vcn, CASCODE_EDGES[0], CASCODE_STEP_A, 2e-9)
    couple_din, tau_din = fit.kick(t, vcn, CASCODE_EDGES[2], CASCODE_STEP_DIN, 2e-9)
    return {"couple_a": couple_a, "couple_din": couple_din, "recover_s": 0.5 * (tau_a + tau_din)}


def fit_all(env):
    folder = env["dir"]
    dac, reference_a = fit_dac(folder)
    mirror, closed, cascode, m20_rows = fit_mirror(folder)
    cascode.update(fit_cascode_gate(folder))
    loop, loop_report = fit_loop(folder, cascode)
    conveyor, conveyor_report = fit_conveyor(folder)
    mismatch, _ = kit_mismatch(env["header"])
    areas = drawn_areas(env["netlist"])
    dac["unit_area_um2"] = areas["unit_area_um2"]
    dac["reference_area_um2"] = areas["reference_area_um2"]
    for name in ("m20_area_um2", "m21_area_um2", "ota_pair_area_um2", "ota_load_area_um2"):
        mirror[name] = areas[name]
    p = {"format": parameters.FORMAT, "corner": env["corner"], "vdd_v": env["vdd"], "reference_a": reference_a,
         "dac": dac, "mirror": mirror, "cascode": cascode, "m20": m20_rows,
         "loop": loop, "conveyor": conveyor,
         "mismatch": mismatch}
    return parameters.validate(p), closed, dict(loop_report, conveyor=conveyor_report)


# Figures

def transistor_static(folder):
    rows = table(folder, "static.txt")
    at_1v0 = {int(c): i for c, v, i in zip(rows["code"], rows["vout"], rows["iout"]) if v == 1.0}
    at_3v0 = [i for c, v, i in zip(rows["code"], rows["vout"], rows["iout"]) if v == 3.0 and c == 31]
    if sorted(at_1v0) != list(range(32)) or len(at_3v0) != 1:
        raise BenchError("static.txt does not hold codes 0 to 31 at 1.0 V and code 31 at 3.0 V")
    return [at_1v0[c] for c in range(32)], at_3v0[0]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--refit", action="store_true",
                        help="fit and run the model on the outputs already in $SIGNOFF_DIR, simulating nothing")
    parser.add_argument("--only", nargs="+", metavar="DECK",
                        help="simulate these decks again, then fit on everything in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    env = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist", "corner", "vdd")}
    missing = [f"SIGNOFF_{name.upper()}" for name, value in env.items() if not value]
    if missing:
        print(f"model bench: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    env["vdd"] = float(env["vdd"])
    try:
        _, env["models"] = kit_mismatch(env["header"])
        env["schematic_core"] = schematic_core(env)
        times = {} if args.refit else run_all(env, args.only)
        if "step" not in times:
            times["step"] = read_step_time(env["dir"])
        p, closed, loop_report = fit_all(env)
        path = os.path.join(env["dir"], "model_parameters.json")
        parameters.save(p, path)
        p = parameters.load(path)
        figures = evaluate(p, env, closed, loop_report, times)
    except (BenchError, fit.FitError, parameters.ParameterError, measure.MeasureError,
            ArithmeticError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def evaluate(p, env, closed, loop_report, times):
    figures = {}
    folder = env["dir"]

    # model step, measured by the step bench's own definition
    model_folder = os.path.join(folder, "model_step")
    os.makedirs(model_folder, exist_ok=True)
    start = time.perf_counter()
    fast = dynamic.simulate_step(p, rise_at=RISE_AT, fall_at=FALL_AT, stop=STOP)
    currents = static.transfer(p)
    model_time = time.perf_counter() - start
    slow = dynamic.simulate_step(p, rise_at=RISE_AT, fall_at=FALL_AT, stop=FALL_AT, speed_on=False)
    dynamic.write_table(fast, os.path.join(model_folder, "step11.txt"))
    dynamic.write_table({k: slow[k] for k in ("time", "iout", "code4", "vdd", "din", "g", "a")},
                        os.path.join(model_folder, "step00.txt"))
    model_step = measure.bench_step(model_folder, rise_at=RISE_AT, fall_at=FALL_AT, stop=STOP)
    transistor_step = measure.bench_step(os.path.join(folder, "transistors"), rise_at=RISE_AT,
                                         fall_at=FALL_AT, stop=STOP)
    figures["settle_error_pct"] = (abs(model_step["settle_ns"] - transistor_step["settle_ns"])
                                   / transistor_step["settle_ns"] * 100)
    for name in ("settle_ns", "settle_rise_ns", "settle_fall_ns", "settle_final_ns", "overshoot_pct",
                 "half_rise_speed11_ns", "ccii_boost"):
        figures[f"model_{name}"] = model_step[name]
        figures[f"transistor_{name}"] = transistor_step[name]

    # static record
    inl = static.inl_endpoint(currents)
    figures["inl_lsb"] = max(abs(value) for value in inl)
    transistor_currents, transistor_31_3v0 = transistor_static(folder)
    figures["transistor_inl_lsb"] = max(abs(value) for value in static.inl_endpoint(transistor_currents))
    lsb = static.lsb_out(p)
    for code in (4, 31):
        figures[f"error{code}_pct"] = static.copy_error(p, code) * 100
        figures[f"sigma{code}_pct"] = static.copy_sigma(p, code) * 100
        figures[f"transistor_error{code}_pct"] = (transistor_currents[code] / (code * lsb) - 1) * 100
    figures["change_pct"] = static.output_change(p) * 100
    _, gate31 = static.operating_point(p, 31)
    current31 = static.output_current(p, 31)
    figures["change_offset_route_pct"] = (interpolate(p["mirror"]["gate_v"], p["mirror"]["gds21_s"], gate31)
                                          * abs(static.offset_at(p, gate31, 3.0) - static.offset_at(p, gate31, 1.0))
                                          / current31 * 100)
    figures["transistor_change_pct"] = abs(transistor_31_3v0 / transistor_currents[31] - 1) * 100

    # the closed drain loop of the mirror bench against the model built from its open-loop parts
    worst = 0.0
    for gate, measured in zip(closed["gate_v"], closed["iout_1v0_a"]):
        if measured > 50e-6:
            predicted = static.output_from_gate(p, gate, interpolate(p["mirror"]["gate_v"], p["mirror"]["m20_a"], gate), 1.0)
            worst = max(worst, abs(predicted / measured - 1))
    figures["mirror_closed_loop_residual_pct"] = worst * 100

    # mismatch: the worst INL of each drawn die
    rng = random.Random(SEED)
    worst_inl = []
    for _ in range(SAMPLES):
        sample = static.draw(p, rng)
        worst_inl.append(max(abs(v) for v in static.inl_endpoint(static.transfer(p, sample=sample))))
    mean = sum(worst_inl) / SAMPLES
    deviation = math.sqrt(sum((v - mean) ** 2 for v in worst_inl) / (SAMPLES - 1))
    figures["inl_mismatch_mean_lsb"] = mean
    figures["inl_mismatch_3sigma_lsb"] = mean + 3 * deviation

    # fitted parameters worth a look
    for name, value in loop_report.pop("conveyor").items():
        figures[f"conveyor_{name}"] = value
    for code, report in loop_report.items():
        figures[f"c_a_code{code}_pf"] = report["c_a_f"] * 1e12
        figures[f"c_g_code{code}_pf"] = report["c_g_f"] * 1e12
        figures[f"c_f_code{code}_pf"] = report["c_f_f"] * 1e12
        figures[f"c_din_code{code}_pf"] = report["c_din_f"] * 1e12
        figures[f"r_code{code}_kohm"] = report["r_ohm"] * 1e-3
        figures[f"gm20_code{code}_us"] = report["gm20_s"] * 1e6
        figures[f"tau_out_code{code}_ns"] = report["tau_out_s"] * 1e9
    for name in ("couple_a_up", "couple_a_down", "couple_g_up", "couple_g_down"):
        figures[f"conveyor_{name}"] = p["conveyor"][name]
    for name in ("recover_up_s", "recover_down_s"):
        figures[f"conveyor_{name[:-2]}_ns"] = p["conveyor"][name] * 1e9
    for name in ("couple_a", "couple_din"):
        figures[f"vcn_{name}"] = p["cascode"][name]
    figures["vcn_recover_ns"] = p["cascode"]["recover_s"] * 1e9
    for name in ("fire_up_s", "release_up_s", "fire_down_s", "release_down_s"):
        figures[f"conveyor_{name[:-2]}_ns"] = p["conveyor"][name] * 1e9

    figures["model_time_s"] = model_time
    figures["transistor_step_time_s"] = times["step"]
    figures["time_ratio"] = model_time / times["step"]
    return figures


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
