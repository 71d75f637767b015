#!/usr/bin/env python3
"""Runs benches at extra corners with signoff sim, and types doc/crossings.rst from what they printed."""

import argparse
import concurrent.futures
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CROSSINGS = "build/crossings"
LOADED = "build/step_loaded"
DOC = "doc/crossings.rst"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
LOADED_FIGURES = ["settle_ns", "settle_rise_ns", "settle_fall_ns", "settle_final_ns", "overshoot_rise_pct",
                  "undershoot_fall_pct", "a_minus_g_release_rise_mv", "a_minus_g_release_fall_mv",
                  "release_rise_ns", "release_fall_ns", "iccii_up_peak_ua", "iccii_down_peak_ua", "ccii_boost"]


class RecordError(Exception):
    pass


# Configuration

def read_config(path):
    """The documents of a configuration, its includes first."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        document = tomllib.load(handle)
    included = document.get("include", [])
    if isinstance(included, str):
        included = [included]
    documents = []
    for name in included:
        documents += read_config(name)
    return documents + [document]


def own_corners(path):
    return read_config(path)[-1].get("corner", [])


def rows_of(path):
    return [row for document in read_config(path) for row in document.get("spec", [])]


# Simulation

def printed_figures(folder, bench, corner):
    """Every 'name = number' that the deck and its post script printed, in order."""
    pairs = []
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, "spec", bench, corner, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = PRINTED.match(line)
                if match:
                    try:
                        pairs.append((match.group(1), float(match.group(2))))
                    except ValueError:
                        pass
    return pairs


def parse_run(bench, corner, returncode, stdout, stderr, folder):
    """Figures and problems of one signoff sim.

    signoff prints the first figures on its summary line and counts the rest as
    'and N more', so the figures are read from the run's logs and the count checked.
    """
    result = {"bench": bench, "corner": corner, "figures": {}, "problems": []}
    head = f"{bench} {corner}: "
    summary = [line for line in stdout.splitlines() if line.startswith(head)]
    shown, rest, more = 0, [], 0
    if len(summary) != 1:
        result["problems"].append(f"{len(summary)} summary lines from signoff sim")
    else:
        text = summary[0][len(head):]
        tail = re.search(r" and (\d+) more$", text)
        if tail:
            more, text = int(tail.group(1)), text[:tail.start()]
        for item in text.split(", "):
            if FIGURE.match(item.strip()):
                shown += 1
            else:
                rest.append(item.strip())
        if rest:
            result["problems"].append(", ".join(rest))
    pairs = printed_figures(folder, bench, corner)
    # signoff counts names, and a name printed twice is judged twice
    names = {name for name, _ in pairs}
    if not result["problems"] and len(names) != shown + more:
        result["problems"].append(f"signoff counted {shown + more} figures, the logs hold {len(names)}")
    for name, value in pairs:
        if not math.isfinite(value):
            result["problems"].append(f"{name} = {value}")
        result["figures"].setdefault(name, []).append(value)
    # signoff sim also exits 1 for a missed row, which is judged in the record, not here
    missed_rows = re.findall(r"^row (\S+), missed", stdout, re.MULTILINE)
    if returncode != 0 and not (returncode == 1 and missed_rows and result["figures"]):
        last = stderr.strip().splitlines()
        result["problems"].insert(0, f"signoff sim exited with {returncode}" + (f": {last[-1]}" if last else ""))
    if not result["figures"] and not result["problems"]:
        result["problems"].append("no figures")
    result["failed"] = bool(result["problems"])
    return result


def simulate(config, bench, corner, out, schematic):
    folder = os.path.join(out, bench, corner)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", folder]
    if schematic:
        command.append("--schematic")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
        returncode, stdout, stderr = run.returncode, run.stdout, run.stderr
    except OSError as error:
        returncode, stdout, stderr = 127, "", str(error)
    with open(folder + ".log", "w") as handle:
        handle.write(" ".join(command) + f"\nexit {returncode}\n{stdout}{stderr}")
    return read_result(bench, corner, returncode, stdout, stderr, folder)


def read_result(bench, corner, returncode, stdout, stderr, folder):
    result = parse_run(bench, corner, returncode, stdout, stderr, folder)
    result["log"] = os.path.relpath(folder + ".log", ROOT)
    # signoff copies each cell's netlist there, a schematic as CELL.schematic.spice
    netlists = os.path.join(folder, "netlists")
    names = sorted(os.listdir(netlists)) if os.path.isdir(netlists) else []
    result["schematic"] = [name[:-len(".schematic.spice")] for name in names if name.endswith(".schematic.spice")]
    result["extracted"] = [name[:-len(".spice")] for name in names
                           if name.endswith(".spice") and not name.endswith(".schematic.spice")]
    result["netlist_hashes"] = {}
    for name in names:
        with open(os.path.join(netlists, name), "rb") as handle:
            result["netlist_hashes"][name] = hashlib.sha1(handle.read()).hexdigest()
    return result


def reread(out, bench, corner):
    """One simulation again from its log and folder, so that the record follows the parser of today."""
    folder = os.path.join(out, bench, corner)
    try:
        with open(folder + ".log") as handle:
            _, status, text = handle.read().split("\n", 2)
        returncode = int(status.split()[1])
    except (OSError, ValueError, IndexError):
        raise RecordError(f"{folder}.log is missing or garbled")
    return read_result(bench, corner, returncode, text, "", folder)


def git_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with local changes" if dirty else "")


def run(args):
    corners = args.corners.split(",") if args.corners else [corner["name"] for corner in own_corners(args.config)]
    if not corners or not args.benches:
        raise RecordError("nothing to run")
    out = os.path.join(ROOT, args.out)
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    started = datetime.datetime.now(datetime.timezone.utc)
    source = git_state()
    jobs = [(bench, corner) for bench in args.benches for corner in corners]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, args.config, bench, corner, out, args.schematic) for bench, corner in jobs]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results.append(result)
            state = "FAILED " + "; ".join(result["problems"]) if result["failed"] else "ok"
            print(f"{result['bench']} {result['corner']}: {state}", flush=True)
    order = {job: index for index, job in enumerate(jobs)}
    results.sort(key=lambda result: order[(result["bench"], result["corner"])])
    manifest = {"name": args.name, "jobs": args.jobs, "config": args.config, "schematic": args.schematic,
                "benches": args.benches,
                "corners": corners, "started": started.strftime("%Y-%m-%d %H:%M UTC"), "source": source,
                "results": results}
    with open(os.path.join(out, "run.json"), "w") as handle:
        json.dump(manifest, handle, indent=1)
    failed = [result for result in results if result["failed"]]
    print(f"{len(results)} simulations, {len(failed)} failed; outputs in {args.out}")
    return 1 if failed else 0


# Record

def load_run(folder):
    path = os.path.join(ROOT, folder, "run.json")
    if not os.path.isfile(path):
        raise RecordError(f"{folder}/run.json is missing")
    with open(path) as handle:
        manifest = json.load(handle)
    out = os.path.join(ROOT, folder)
    manifest["results"] = [reread(out, bench, corner)
                           for bench in manifest["benches"] for corner in manifest["corners"]]
    return manifest


def number(value):
    return f"{value:.4g}"


def flags(manifest):
    return " --schematic" if manifest.get("schematic") else ""


def words(items):
    return " and ".join([", ".join(items[:-1]), items[-1]]) if len(items) > 1 else "".join(items)


def shown(values):
    return " / ".join(number(value) for value in values)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    if "max" in row:
        return f"at most {number(row['max'])}"
    if "min" in row:
        return f"at least {number(row['min'])}"
    return "no limit"


def misses(row, value):
    return "max" in row and value > row["max"] or "min" in row and value < row["min"]


def table(lines, header, body, widths=None):
    lines += [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    lines.append("")


def netlists(manifest):
    """What the runs simulated, from the netlists that signoff copied into each run."""
    schematic = sorted({cell for result in manifest["results"] for cell in result.get("schematic", [])})
    extracted = sorted({cell for result in manifest["results"] for cell in result.get("extracted", [])})
    if not schematic and not extracted:
        raise RecordError(f"the runs of {manifest['name']} name no netlists")
    parts = []
    if schematic:
        parts.append(f"{words(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    if extracted:
        parts.append(f"{words(extracted)} extracted from {'its layout' if len(extracted) == 1 else 'their layouts'} "
                     "(capacitance only, signoff's default)")
    text = " and ".join(parts)
    mixed = sorted(set(schematic) & set(extracted))
    if mixed:
        text += f", which differ between runs for {words(mixed)}"
    versions = {}
    for result in manifest["results"]:
        for name, digest in result.get("netlist_hashes", {}).items():
            versions.setdefault(name.split(".")[0], set()).add(digest)
    changed = sorted(cell for cell, digests in versions.items() if len(digests) > 1)
    kind = "schematic figures" if not extracted else "figures of the extracted " + words(extracted) + \
        " with the other cells on their schematics"
    sentence = f"The runs simulated {text}, so these are {kind}."
    if changed:
        sentence += (f" The netlist of {words(changed)} changed while the run went on "
                     f"({' and '.join(str(len(versions[cell])) for cell in changed)} versions), so the "
                     "simulations do not all show the same circuit.")
    return sentence


def describe_corner(corner):
    passives = corner.get("res", "typical")
    if len({corner.get(key, "typical") for key in ("res", "cap", "hbt")}) > 1:
        passives = ", ".join(f"{key} {corner.get(key, 'typical')}" for key in ("res", "cap", "hbt"))
    return [corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives]


def record_crossings(lines, manifest):
    corners = manifest["corners"]
    declared = {corner["name"]: corner for document in read_config(manifest["config"])
                for corner in document.get("corner", [])}
    results = {(result["bench"], result["corner"]): result for result in manifest["results"]}
    rows = rows_of(manifest["config"])

    lines += ["The run", "-------", ""]
    lines += [f"The figures below come from one ``{manifest['name']}``, started {manifest['started']} on the "
              f"circuits of {manifest['source']}. Each simulation is one ``signoff sim "
              f"{manifest['config']} BENCH --corner CROSSING{flags(manifest)}``, single-threaded, "
              f"{manifest['jobs']} at a time, with its own folder and log under ``{CROSSINGS}/``. "
              f"{netlists(manifest)}", ""]
    table(lines, ["Crossing", "Process", "VDD", "Temperature", "Resistors, capacitors, HBT"],
          [describe_corner(declared[name]) for name in corners])

    failed = [result for result in manifest["results"] if result["failed"]]
    lines += ["Failed simulations", "------------------", ""]
    if failed:
        lines += [f"{len(failed)} of {len(manifest['results'])} simulations gave no figures or an error. "
                  "Their figures are missing from the tables below.", ""]
        table(lines, ["Bench", "Crossing", "What signoff printed", "Log"],
              [[result["bench"], result["corner"], "; ".join(result["problems"])[:300].replace("*", "\\*"),
                f"``{result['log']}``"] for result in failed], widths=[12, 12, 56, 20])
    else:
        lines += [f"None. All {len(manifest['results'])} simulations printed their figures.", ""]

    lines += ["Rows", "----", "",
              "Each figure that a row of the sign-off configuration holds is set against that row's limit "
              "at every crossing, also where the row names fewer corners. A value outside the limit is "
              "marked MISS, and a stretch row's miss is marked stretch.", ""]
    body, missed = [], []
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        if bench not in manifest["benches"]:
            continue
        limit = limit_text(row) + (f" {row['unit']}" if row.get("unit") and limit_text(row) != "no limit" else "")
        notes = []
        if row.get("corners"):
            notes.append("row holds at " + ", ".join(row["corners"]))
        if row.get("samples"):
            notes.append(f"row holds {row.get('statistic', 'every sample')} of {row['samples']} seeds, "
                         "one nominal run here")
        if row.get("stretch"):
            notes.append("stretch")
        cells = [row["name"], limit + (f" ({'; '.join(notes)})" if notes else "")]
        for corner in corners:
            result = results[(bench, corner)]
            if name not in result["figures"]:
                cells.append("failed" if result["failed"] else "not printed")
                if not result["failed"]:
                    missed.append((row, corner, None))
                continue
            values = result["figures"][name]
            mark = ""
            worst = [value for value in values if misses(row, value)]
            if worst:
                mark = " stretch" if row.get("stretch") else " MISS"
                if not row.get("stretch"):
                    missed.append((row, corner, worst))
            cells.append(shown(values) + mark)
        body.append(cells)
    table(lines, ["Row", "Limit"] + corners, body)
    if missed:
        lines += ["Misses of gating rows:", ""]
        for row, corner, value in missed:
            text = "the figure was not printed" if value is None else f"{shown(value)} {row.get('unit', '')}".strip()
            lines.append(f"- {row['name']} at {corner}: {text}, limit {limit_text(row)}")
        lines.append("")
    else:
        lines += ["No gating row is missed at a crossing where its bench ran.", ""]

    lines += ["Figures by bench", "----------------", ""]
    for bench in manifest["benches"]:
        lines += [bench, "~" * len(bench), ""]
        names = []
        for corner in corners:
            for name in results[(bench, corner)]["figures"]:
                if name not in names:
                    names.append(name)
        if not names:
            lines += ["No figures: the bench failed at every crossing.", ""]
            continue
        body = []
        for name in names:
            cells = [name]
            for corner in corners:
                result = results[(bench, corner)]
                cells.append(shown(result["figures"][name]) if name in result["figures"]
                             else "failed" if result["failed"] else "")
            body.append(cells)
        table(lines, ["Figure"] + corners, body)


def record_loaded(lines, manifest):
    results = {(result["bench"], result["corner"]): result for result in manifest["results"]}
    lines += ["Step with layout loads", "----------------------", "",
              "The step_loaded bench is the step bench with the layout loads of the first-circuit review: "
              "0.3 pF on A, G (the conveyor side, which the assembly joins to the mirror gates), CG and DOUT, "
              "and 0.1 pF on DIN, as the kit's cparasitic at the top-level nets of the assembly. These are "
              "estimates, not an extraction. The plain step runs beside it at the same corners, so each pair "
              "of columns shows what the loads cost.", "",
              f"The figures come from one ``{manifest['name']}``, started {manifest['started']} on the circuits "
              f"of {manifest['source']}: ``signoff sim {manifest['config']} BENCH --corner "
              f"CORNER{flags(manifest)}`` for the "
              f"benches {words(manifest['benches'])} at {words(manifest['corners'])}. "
              f"{netlists(manifest)}", ""]
    columns = [(bench, corner) for corner in manifest["corners"] for bench in manifest["benches"]]
    body = []
    for name in LOADED_FIGURES:
        cells = [name]
        for key in columns:
            result = results[key]
            cells.append(shown(result["figures"][name]) if name in result["figures"]
                         else "failed" if result["failed"] else "not printed")
        body.append(cells)
    table(lines, ["Figure"] + [f"{bench} at {corner}" for bench, corner in columns], body)
    failed = [result for result in manifest["results"] if result["failed"]]
    for result in failed:
        lines += [f"- {result['bench']} at {result['corner']} failed: {'; '.join(result['problems'])[:300]}", ""]


def record(args):
    crossings, loaded = load_run(args.crossings), load_run(args.loaded)
    lines = ["Crossings", "=========", "",
             "The sign-off run holds every row at tt, ss_cold, ss_hot and ff_hot. The crossings take each "
             "block's shortest bench and the short row benches once more at nine corners beyond those four: "
             "the skewed processes at both temperature ends, fast devices at 2.7 V, the slow and fast "
             "processes with the opposite passive corners, and the high supply when cold. They run outside "
             "CI, from ``benches/crossings.toml``, which adds these corners to the project's configuration.", "",
             f"This page is generated by ``benches/crossings.py`` from the outputs of ``make crossings`` and "
             f"``make step-loaded``, and was last typed out on {datetime.date.today().isoformat()}. Edit the "
             "script, not the page.", ""]
    record_crossings(lines, crossings)
    record_loaded(lines, loaded)
    with open(os.path.join(ROOT, args.doc), "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    print(f"wrote {args.doc}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="simulate every bench at every corner")
    runner.add_argument("--config", required=True)
    runner.add_argument("--out", required=True)
    runner.add_argument("--name", required=True, help="the make target, for the record")
    runner.add_argument("--corners", help="comma-separated; default: the corners the configuration adds")
    runner.add_argument("--jobs", type=int, default=4)
    runner.add_argument("--schematic", action="store_true", help="schematics even where a cell has a layout")
    runner.add_argument("benches", nargs="+")
    recorder = commands.add_parser("record", help="type the record from the last runs")
    recorder.add_argument("--crossings", default=CROSSINGS)
    recorder.add_argument("--loaded", default=LOADED)
    recorder.add_argument("--doc", default=DOC)
    args = parser.parse_args(argv)
    try:
        return run(args) if args.command == "run" else record(args)
    except (RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
