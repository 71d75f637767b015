#!/usr/bin/env python3
"""Model bench: fits the Python model of Tausink from block simulations at one corner, then holds its
full-range step against the transistors' and prints its static figures."""

import argparse
import concurrent.futures
import json
import math
import os
import random
import re
import subprocess
import sys
import time
import tomllib

# This file shares its name with the model package, so the package's folder goes first
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path[:] = [ROOT] + [entry for entry in sys.path if os.path.abspath(entry or ".") != BENCHES] + [BENCHES]

import measure  # noqa: E402
from model import dynamic, fit, parameters, settling, static  # noqa: E402
from model.tables import interpolate, interpolate_rows  # noqa: E402

RISE_AT, FALL_AT, STOP = 0.5e-6, 2.0e-6, 3.5e-6
LOOP_CODES = (2, 8, 31)
LOOP_FIT_HZ = 40e6
DIN_FIT_HZ = 40e6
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

DECKS = os.path.join(BENCHES, "model")
CONVEYOR_GATE_V, CONVEYOR_UP, CONVEYOR_DOWN = 1.0, 0.45, 0.35
CONVEYOR_EDGES = (100e-9, 400e-9, 700e-9, 1000e-9)
CONVEYOR_EDGE = 2e-9
CONVEYOR_AC_HZ = 20e6
UNSEEN_STEPS = ((2, 16), (8, 31))


def plain_deck(path, env, extra=()):
    """A deck as written, with the corner's header and netlists after its title line and its
    relative includes made absolute, so that it runs from the run folder."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{path}: no title line")
    folder = os.path.dirname(path)
    text = [lines[0], f'.include "{env["header"]}"', f'.include "{env["netlist"]}"', *extra]
    for line in lines[1:]:
        match = re.fullmatch(r'\.include\s+"?([^"\s]+)"?\s*', line.strip(), re.I)
        if match and not os.path.isabs(match.group(1)) and os.path.isfile(os.path.join(folder, match.group(1))):
            line = f'.include "{os.path.normpath(os.path.join(folder, match.group(1)))}"'
        text.append(line)
    return "\n".join(text) + "\n"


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


def deck_step(env):
    return (f"* Tausink model bench: the transistors' step, the step bench's own circuit\n"
            f'.include "{env["header"]}"\n.include "{env["netlist"]}"\n'
            f'.param layout_load=0\n.include "{BENCHES}/step.spice"\n.end\n')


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


def workers():
    """Parallel ngspice runs inside the bench: TAUSINK_MODEL_JOBS, 2 unless set."""
    text = os.environ.get("TAUSINK_MODEL_JOBS", "2")
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"TAUSINK_MODEL_JOBS={text!r} is not a count of one or more")
    return int(text)


def jobs(env):
    """Name, folder, deck text and the files that it must write, for every deck of the bench."""
    folder = env["dir"]
    transistors = os.path.join(folder, "transistors")

    def deck(name, extra=()):
        return plain_deck(os.path.join(DECKS, f"{name}.sp"), env, extra)

    return [
        ("step", transistors, deck_step(env), ["step11.txt", "step00.txt"]),
        ("cascode", folder, deck("cascode"), ["mirror_cascode.txt", "mirror_m20.txt"]),
        ("cascode_gate", folder, deck("cascode_gate"), ["cascode_vcn.txt"]),
        ("mirror", folder, deck("mirror"), ["mirror_plus.txt", "mirror_minus.txt", "mirror_op.txt"]),
        ("loop", folder, deck("loop"), [f"loop_{c}_{n}.txt" for c in LOOP_CODES for n in "agd"]),
        ("conveyor_tran", folder, deck("conveyor_tran"), ["conveyor_a_steps.txt"]),
        ("conveyor_ac", folder, deck("conveyor_ac"), ["conveyor_refs.txt"]),
        ("codes", folder, plain_deck(os.path.join(BENCHES, "codes.sp"), env), ["codes.txt"]),
        ("conveyor_dc", folder, deck("conveyor_dc"), ["conveyor_dc.txt", "conveyor_rest.txt"]),
        ("dac", folder, deck("dac"), ["dac_leak.txt", "dac_op.txt"] + [f"dac_bit{k}.txt" for k in range(5)]),
        ("static", folder, deck("static"), ["static.txt"]),
    ]


def run_jobs(env, selected):
    for _, folder, _, _ in selected:
        if not os.path.isfile(os.path.join(folder, ".spiceinit")):
            os.makedirs(folder, exist_ok=True)
            spiceinit(folder, env["models"])
    times, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {pool.submit(run_deck, f, name, text, outputs): name for name, f, text, outputs in selected}
        for future in concurrent.futures.as_completed(futures):
            try:
                times[futures[future]] = future.result()
            except BenchError as error:
                failures.append(str(error))
    if failures:
        raise BenchError(" | ".join(failures))
    return times


def run_all(env, only=None):
    selected = [job for job in jobs(env) if not only or job[0] in only]
    unknown = set(only or ()) - {job[0] for job in jobs(env)}
    if unknown:
        raise BenchError(f"no deck {', '.join(sorted(unknown))}")
    times = run_jobs(env, selected)
    if "step" in times:
        with open(os.path.join(env["dir"], "transistors", "elapsed_s.txt"), "w") as handle:
            handle.write(f"{times['step']:.6g}\n")
    with open(os.path.join(env["dir"], "deck_times.txt"), "a") as handle:
        for name, elapsed in sorted(times.items()):
            handle.write(f"{name} {elapsed:.1f}\n")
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

    # keep the part of the sweep from below code 0's current to twice code 31's
    keep = [k for k in range(len(gate)) if 1e-10 < m20[k] < 200e-6 and m20_open[k] > 0]
    if len(keep) < 20:
        raise BenchError("the mirror sweep holds too few points between 0.1 nA and 200 uA")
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


def cascode_gm(cascode, a, din, step=0.01):
    """g_m + g_mb of the input cascode from its own table: raising VCN by v is A and DIN both lowered by v."""
    rows = [(cascode["a_v"], row) for row in cascode["current_a"]]

    def current(x, y):
        return interpolate_rows(cascode["din_v"], rows, y, x)
    return -(current(a + step, din + step) - current(a - step, din - step)) / (2 * step)


def fit_gate_share(folder, cascode, a_v=1.5):
    """g_m over g_m + g_mb of the input cascode: its current against VCN, over the same against A and
    DIN moved together, which the table gives and which holds the body effect as well."""
    rows = table(folder, "cascode_vcn.txt")
    sweeps = {}
    for din, gate, current in zip(rows["din_v"], rows["gate_v"], rows["current"]):
        sweeps.setdefault(round(din, 4), []).append((gate, current))
    shares = []
    for din, points in sweeps.items():
        points.sort()
        if len(points) < 2 or points[-1][0] - points[0][0] < 1e-3:
            raise BenchError(f"cascode_vcn.txt: no VCN sweep at DIN = {din:g} V")
        gm = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])
        both = cascode_gm(cascode, a_v, din)
        if both > 10e-6:
            shares.append(gm / both)
    if len(shares) < 5:
        raise BenchError("cascode_vcn.txt: too few points where the cascode conducts")
    return sorted(shares)[len(shares) // 2]


def fit_loop(folder, cascode):
    op = table(folder, "loop_op.txt")
    names = ("c_a_f", "c_g_f", "c_f_f", "c_din_f", "r_ohm", "tau_out_s", "couple_a", "couple_din", "recover_s")
    loop = {"gate_v": [], "a_minus_din_v": [], **{name: [] for name in names}}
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
        gain, admittances, gate_a, gate_din = [], [], [], []
        for n in range(len(frequency)):
            # column j of Z holds the node voltages under 1 A into port j
            z = [[runs[port][node][n] for port in "agd"] for node in ("va", "vg", "vd")]
            y = fit.invert(z)
            admittances.append(y)
            # output current against V_G with A and DIN held: the G entry of (i_out row) Z^-1
            gain.append(sum(runs[port]["io"][n] * y[j][1] for j, port in enumerate("agd")))
            # VCN against V_A and against V_DIN with the other two ports held
            gate_a.append(sum(runs[port]["vn"][n] * y[j][0] for j, port in enumerate("agd")))
            gate_din.append(sum(runs[port]["vn"][n] * y[j][2] for j, port in enumerate("agd")))
        couple_a, tau_a = fit.high_pass(frequency, gate_a)
        couple_din, tau_din = fit.high_pass(frequency, gate_din)
        gate = {"couple_a": couple_a, "couple_din": couple_din, "recover_s": 0.5 * (tau_a + tau_din),
                "gm_s": cascode["gate_share"] * cascode_gm(cascode, op["a"][k], op["din"][k])}
        elements = fit.loop_elements(frequency[0], admittances[0], frequency[index], admittances[index],
                                     frequency[din_index], admittances[din_index], gate)
        tau = fit.output_lag(frequency, gain)
        loop["gate_v"].append(op["g"][k])
        loop["a_minus_din_v"].append(op["a"][k] - op["din"][k])
        for name in ("c_a_f", "c_g_f", "c_f_f", "c_din_f", "r_ohm"):
            loop[name].append(elements[name])
        loop["tau_out_s"].append(tau)
        for name in ("couple_a", "couple_din", "recover_s"):
            loop[name].append(gate[name])
        report[code] = dict(elements, tau_out_s=tau, gate_v=op["g"][k], a_v=op["a"][k],
                            output_gm_s=abs(gain[0]), cascode_gm_s=gate["gm_s"], **gate)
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
    rest = table(folder, "conveyor_rest.txt")
    conveyor = {"rest_gate_v": measure.column(rest, "gate_v"), "rest_a": measure.column(rest, "current"),
                "gate_v": levels, "a_minus_g_v": grid, "current_a": drive_rows, "sense_a": sense_rows}
    dc_row = [interpolate_rows(levels, [(grid, row) for row in drive_rows], CONVEYOR_GATE_V, d) for d in grid]

    edges = [edge + CONVEYOR_EDGE / 2 for edge in CONVEYOR_EDGES]
    report = {}
    rows = table(folder, "conveyor_a_steps.txt")
    t, drive = measure.column(rows, "time"), measure.column(rows, "drive")
    for side, difference, on, off in (("up", CONVEYOR_UP, edges[0], edges[1]),
                                      ("down", -CONVEYOR_DOWN, edges[2], edges[3])):
        _, tau, plateau = fit.reference_shift(t, drive, grid, dc_row, difference, on, off)
        conveyor[f"recover_{side}_s"] = tau
        report[f"a_step_{side}_ua"] = plateau * 1e6

    # the references' DC slope from the first two rows, their shares and the drive's lag from the rest
    refs = table(folder, "conveyor_refs.txt")
    gates, beyond = measure.column(refs, "gate_v"), measure.column(refs, "beyond_v")
    for side, prefix in (("up", "up"), ("down", "dn")):
        conveyor[f"reference_slope_{side}"] = fit.reference_slope(gates[:2], measure.column(refs, f"{prefix}_ref_v")[:2])
    points = range(2, len(gates))
    if any(gates[k] != CONVEYOR_GATE_V for k in points):
        raise BenchError(f"conveyor_refs.txt: the shares are not all at G = {CONVEYOR_GATE_V} V")
    conveyor["share_beyond_v"] = [beyond[k] for k in points]
    for name in ("up_a", "up_g", "dn_a", "dn_g"):
        values = measure.column(refs, name)
        side = "up" if name.startswith("up") else "down"
        conveyor[f"share_{name[-1]}_{side}"] = [values[k] for k in points]
    for side, prefix in (("up", "up"), ("down", "dn")):
        conveyor[f"capacitance_{side}_f"] = fit.reference_capacitance(
            [measure.column(refs, f"{prefix}_c")[k] for k in points], side)
    response = [complex(re, im) for re, im in zip(measure.column(refs, "drive_re"), measure.column(refs, "drive_im"))]
    dc_drive = [interpolate(grid, dc_row, beyond[k]) for k in points]
    for side in ("up", "down"):
        currents, lags = fit.drive_lags(conveyor["share_beyond_v"], response[2:], dc_drive, CONVEYOR_AC_HZ, side == "up")
        conveyor[f"lag_current_{side}_a"] = currents
        conveyor[f"lag_{side}_s"] = lags
    return conveyor, report


def fit_all(env):
    folder = env["dir"]
    dac, reference_a = fit_dac(folder)
    mirror, closed, cascode, m20_rows = fit_mirror(folder)
    cascode["gate_share"] = fit_gate_share(folder, cascode)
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
    """Codes 4 and 31 with OUT at 1.0 V and code 31 at 3.0 V, from the static deck."""
    rows = table(folder, "static.txt")
    points = {(int(c), v): i for c, v, i in zip(rows["code"], rows["vout"], rows["iout"])}
    if sorted(points) != [(4, 1.0), (31, 1.0), (31, 3.0)]:
        raise BenchError(f"static.txt holds {sorted(points)}, not codes 4 and 31 at 1.0 V and 31 at 3.0 V")
    return points


def transistor_codes(folder):
    """The codes bench's 32 codes through the bench LED: output current and voltage."""
    rows = table(folder, "codes.txt")
    codes = [int(c) for c in rows["code"]]
    if codes != list(range(32)):
        raise BenchError(f"codes.txt holds codes {codes}, not 0 to 31 in order")
    return rows["iout"], rows["vout"]


# what the fit and the model depend on: a change elsewhere (a document) does not mark the file
MODEL_SOURCES = ("model", "benches", "cells", "top", "layout", "models", "signoff", "Makefile")


def provenance(corner):
    """Which command and commit made the parameter file. TAUSINK_MODEL_COMMAND names a make target
    that runs the bench; a working tree that differs from its commit is said so."""
    command = os.environ.get("TAUSINK_MODEL_COMMAND") or f"signoff sim signoff/tausink.toml model --corner {corner}"

    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else None

    commit = git("rev-parse", "HEAD") or "unknown (no git)"
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *MODEL_SOURCES)
    if changed:
        commit += " with uncommitted changes"
    return {"command": command, "commit": commit, "corner": corner, "netlists": netlist_sources()}


def netlist_sources(config=os.path.join(ROOT, "signoff", "tausink.toml")):
    """Which cells the sink's configuration simulates as extracted from a layout, and which as schematics."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    cells = data["library"]["cells"]
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    return ", ".join(f"{cell} {'extracted from its layout' if cell in drawn else 'from its schematic'}"
                     for cell in cells)


def run_env(folder):
    """The run of a model bench, from what it left in its folder."""
    folder = os.path.abspath(folder)
    files = [name for name in os.listdir(folder) if re.fullmatch(r"parameters_\w+\.json", name)] \
        if os.path.isdir(folder) else []
    if len(files) != 1:
        raise BenchError(f"{folder}: not the run folder of a model bench (no single parameters_CORNER.json)")
    p = parameters.load(os.path.join(folder, files[0]))
    env = {"dir": folder, "header": os.path.join(folder, "header.spice"),
           "netlist": os.path.join(folder, "cells.spice"), "corner": p["corner"], "vdd": p["vdd_v"]}
    for name in ("header", "netlist"):
        if not os.path.isfile(env[name]):
            raise BenchError(f"{env[name]}: missing")
    _, env["models"] = kit_mismatch(env["header"])
    return env, p


def unseen(folder):
    """Steps that the fit never saw, on the transistors and the model, each edge against the same edge."""
    env, p = run_env(folder)
    deck = plain_deck(os.path.join(DECKS, "unseen.sp"), env)
    outputs = [f"unseen_{low}_{high}.txt" for low, high in UNSEEN_STEPS]
    run_jobs(env, [("unseen", os.path.join(env["dir"], "transistors"), deck, outputs)])
    record = {"corner": env["corner"], "generated_by": p["generated_by"], "steps": {}}
    for low, high in UNSEEN_STEPS:
        name = f"unseen_{low}_{high}.txt"
        columns = dynamic.simulate_step(p, code_from=low, code_to=high, rise_at=RISE_AT, fall_at=FALL_AT, stop=STOP)
        dynamic.write_table(columns, os.path.join(env["dir"], "model_step", name))
        model = settling.table_settling(os.path.join(env["dir"], "model_step", name), RISE_AT, FALL_AT, STOP, low, high)
        transistors = settling.table_settling(os.path.join(env["dir"], "transistors", name),
                                              RISE_AT, FALL_AT, STOP, low, high)
        record["steps"][f"{low}_{high}"] = {"model_s": model, "transistors_s": transistors,
                                            "error_pct": settling.errors(model, transistors)}
    with open(os.path.join(env["dir"], "unseen.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return record


EDGE_NAMES = {"rise": "rise, 1 % of the step", "fall": "fall, 1 % of the step",
              "final_rise": "rise, 1 % of the final value", "final_fall": "fall, 1 % of the final value"}


def record_unseen(folder, corners=("tt", "ss_cold", "ss_hot", "ff_hot")):
    """The record of make model-unseen as a reStructuredText page. A corner whose run left no
    result is listed as missing, and the record then fails after it is written."""
    rows, missing, made, netlists = [], [], set(), set()
    for corner in corners:
        run = os.path.join(folder, corner, "spec", "model", corner)
        try:
            with open(os.path.join(run, "figures.json")) as handle:
                figures = json.load(handle)
            with open(os.path.join(run, "unseen.json")) as handle:
                record = json.load(handle)
        except (OSError, ValueError) as error:
            missing.append(f"{corner} ({error.__class__.__name__}: {getattr(error, 'filename', '') or error})")
            continue
        made.add(f"{record['generated_by']['command']} at commit {record['generated_by']['commit']}")
        netlists.add(record["generated_by"].get("netlists", "netlists not named"))
        steps = {"2_31": {"model_s": {edge: figures[f"model_settle_{edge}_ns"] * 1e-9 for edge in EDGE_NAMES},
                          "transistors_s": {edge: figures[f"transistor_settle_{edge}_ns"] * 1e-9 for edge in EDGE_NAMES},
                          "error_pct": {edge: figures[f"settle_error_{edge}_pct"] for edge in EDGE_NAMES}}}
        steps.update(record["steps"])
        for step in ("2_31", "2_16", "8_31"):
            result = steps[step]
            for edge, words in EDGE_NAMES.items():
                rows.append((corner, step.replace("_", " to "), words, result["model_s"][edge] * 1e9,
                             result["transistors_s"][edge] * 1e9, result["error_pct"][edge]))
    lines = ["Model on steps the fit never saw", "================================", "",
             "The model is fitted at each corner from the block decks of the model bench, which see only the "
             "step from code 2 to 31. This record holds that step beside two that the fit never saw, code 2 to 16 "
             "and 8 to 31 and back, each simulated on the transistors and on the model, and measured edge by edge "
             "with the step bench's own functions. The error is abs(model - transistors) / transistors.", "",
             "Made by " + ("; ".join(sorted(made)) if made else "no run") + ", with "
             + ("; ".join(sorted(netlists)) if netlists else "no netlists") + ".", ""]
    if missing:
        lines += ["Corners with no result: " + ", ".join(missing) + ".", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Step", "     - Edge", "     - Model (ns)", "     - Transistors (ns)",
              "     - Error (%)"]
    for corner, step, edge, model, transistors, error in rows:
        lines += [f"   * - {corner}", f"     - {step}", f"     - {edge}", f"     - {model:.1f}",
                  f"     - {transistors:.1f}", f"     - {error:.1f}"]
    with open(os.path.join(folder, "model_unseen.rst"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if missing:
        raise BenchError(f"no result at {', '.join(missing)}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--refit", action="store_true",
                        help="fit and run the model on the outputs already in $SIGNOFF_DIR, simulating nothing")
    parser.add_argument("--only", nargs="+", metavar="DECK",
                        help="simulate these decks again, then fit on everything in $SIGNOFF_DIR")
    parser.add_argument("--unseen", metavar="RUN",
                        help="run the steps that the fit never saw in the run folder of a model bench, and compare")
    parser.add_argument("--record", metavar="FOLDER",
                        help="write FOLDER/model_unseen.rst from the runs of make model-unseen in FOLDER")
    args = parser.parse_args(argv)
    if args.unseen or args.record:
        try:
            if args.unseen:
                for step, result in unseen(args.unseen)["steps"].items():
                    print(f"{step}: " + ", ".join(f"{edge} {value:.1f} %" for edge, value in result["error_pct"].items()))
            else:
                record_unseen(args.record)
        except (BenchError, parameters.ParameterError, measure.MeasureError, ArithmeticError, OSError) as error:
            print(f"model bench: {error}", file=sys.stderr)
            return 1
        return 0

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
        p["generated_by"] = provenance(env["corner"])
        path = os.path.join(env["dir"], f"parameters_{env['corner']}.json")
        parameters.save(p, path)
        p = parameters.load(path)
        figures = evaluate(p, env, closed, loop_report, times)
    except (BenchError, fit.FitError, parameters.ParameterError, measure.MeasureError,
            ArithmeticError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(env["dir"], "figures.json"), "w") as handle:
        json.dump(figures, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def inl_with_mismatch(p, vouts, samples=SAMPLES, seed=SEED):
    """Mean + 3 sigma, and the mean, of the largest INL magnitude over drawn dies."""
    rng = random.Random(seed)
    worst = []
    for _ in range(samples):
        sample = static.draw(p, rng)
        currents = [static.output_current(p, code, vout, sample) for code, vout in zip(static.CODES, vouts)]
        worst.append(max(abs(value) for value in static.inl_endpoint(currents)))
    mean = sum(worst) / samples
    deviation = math.sqrt(sum((value - mean) ** 2 for value in worst) / (samples - 1))
    return mean + 3 * deviation, mean


def evaluate(p, env, closed, loop_report, times):
    figures = {}
    folder = env["dir"]

    # model step, measured by the step bench's own definition
    model_folder = os.path.join(folder, "model_step")
    os.makedirs(model_folder, exist_ok=True)
    start = time.perf_counter()
    fast = dynamic.simulate_step(p, rise_at=RISE_AT, fall_at=FALL_AT, stop=STOP)
    slow = dynamic.simulate_step(p, rise_at=RISE_AT, fall_at=FALL_AT, stop=FALL_AT, speed_on=False)
    dynamic.write_table(fast, os.path.join(model_folder, "step11.txt"))
    dynamic.write_table({k: slow[k] for k in ("time", "iout", "code4", "vdd", "din", "g", "a")},
                        os.path.join(model_folder, "step00.txt"))
    model_step = measure.bench_step(model_folder, rise_at=RISE_AT, fall_at=FALL_AT, stop=STOP)
    transistor_step = measure.bench_step(os.path.join(folder, "transistors"), rise_at=RISE_AT,
                                         fall_at=FALL_AT, stop=STOP)

    # row g: each edge against the same edge
    model_edges = settling.table_settling(os.path.join(model_folder, "step11.txt"), RISE_AT, FALL_AT, STOP, 2, 31)
    transistor_edges = settling.table_settling(os.path.join(folder, "transistors", "step11.txt"),
                                               RISE_AT, FALL_AT, STOP, 2, 31)
    errors = settling.errors(model_edges, transistor_edges)
    figures["settle_error_pct"] = errors["worst"]
    for edge in settling.EDGES:
        figures[f"settle_error_{edge}_pct"] = errors[edge]
        figures[f"model_settle_{edge}_ns"] = model_edges[edge] * 1e9
        figures[f"transistor_settle_{edge}_ns"] = transistor_edges[edge] * 1e9
    for name in ("settle_ns", "settle_final_ns", "overshoot_pct", "half_rise_speed11_ns", "ccii_boost"):
        figures[f"model_{name}"] = model_step[name]
        figures[f"transistor_{name}"] = transistor_step[name]

    # static record: the 32 codes at the codes bench's own output voltages
    transistor_currents, vouts = transistor_codes(folder)
    currents = [static.output_current(p, code, vout) for code, vout in zip(static.CODES, vouts)]
    model_time = time.perf_counter() - start
    inl = static.inl_endpoint(currents)
    transistor_inl = static.inl_endpoint(transistor_currents)
    figures["inl_systematic_lsb"] = max(abs(value) for value in inl)
    figures["transistor_inl_lsb"] = max(abs(value) for value in transistor_inl)
    figures["inl_difference_lsb"] = max(abs(m - t) for m, t in zip(inl, transistor_inl))
    lsb = static.lsb_out(p)
    figures["code0_ua"] = currents[0] * 1e6
    figures["transistor_code0_ua"] = transistor_currents[0] * 1e6
    figures["code_error_pct"] = max(abs(m / t - 1) for m, t in zip(currents[1:], transistor_currents[1:])) * 100
    points = transistor_static(folder)
    for code in (4, 31):
        figures[f"error{code}_pct"] = static.copy_error(p, code) * 100
        figures[f"sigma{code}_pct"] = static.copy_sigma(p, code) * 100
        figures[f"transistor_error{code}_pct"] = (points[(code, 1.0)] / (code * lsb) - 1) * 100
    figures["change_pct"] = static.output_change(p) * 100
    _, gate31 = static.operating_point(p, 31)
    current31 = static.output_current(p, 31)
    figures["change_offset_route_pct"] = (interpolate(p["mirror"]["gate_v"], p["mirror"]["gds21_s"], gate31)
                                          * abs(static.offset_at(p, gate31, 3.0) - static.offset_at(p, gate31, 1.0))
                                          / current31 * 100)
    figures["transistor_change_pct"] = abs(points[(31, 3.0)] / points[(31, 1.0)] - 1) * 100

    # INL with mismatch: the worst code of each drawn die, at the same output voltages
    figures["inl_lsb"], figures["inl_mismatch_mean_lsb"] = inl_with_mismatch(p, vouts)

    # the closed drain loop of the mirror bench against the model built from its open-loop parts
    worst = 0.0
    for gate, measured in zip(closed["gate_v"], closed["iout_1v0_a"]):
        if measured > 50e-6:
            predicted = static.output_from_gate(p, gate, interpolate(p["mirror"]["gate_v"], p["mirror"]["m20_a"], gate), 1.0)
            worst = max(worst, abs(predicted / measured - 1))
    figures["mirror_closed_loop_residual_pct"] = worst * 100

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
        figures[f"cascode_gm_code{code}_us"] = report["cascode_gm_s"] * 1e6
        figures[f"vcn_couple_a_code{code}"] = report["couple_a"]
        figures[f"vcn_couple_din_code{code}"] = report["couple_din"]
        figures[f"vcn_recover_code{code}_ns"] = report["recover_s"] * 1e9
    figures["cascode_gate_share"] = p["cascode"]["gate_share"]
    for side in ("up", "down"):
        c = p["conveyor"]
        figures[f"conveyor_recover_{side}_ns"] = c[f"recover_{side}_s"] * 1e9
        figures[f"conveyor_reference_slope_{side}"] = c[f"reference_slope_{side}"]
        figures[f"conveyor_share_a_{side}_max"] = max(c[f"share_a_{side}"])
        figures[f"conveyor_share_a_{side}_min"] = min(c[f"share_a_{side}"])
        figures[f"conveyor_lag_{side}_longest_ns"] = max(c[f"lag_{side}_s"]) * 1e9
        figures[f"conveyor_lag_{side}_shortest_ns"] = min(c[f"lag_{side}_s"]) * 1e9

    figures["model_time_s"] = model_time
    figures["transistor_step_time_s"] = times["step"]
    figures["time_ratio"] = model_time / times["step"]
    return figures


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
