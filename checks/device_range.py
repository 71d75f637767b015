#!/usr/bin/env python3
"""Every sg13_hv MOS device of the built netlists against the range of the kit's model."""

import argparse
import glob
import os
import re
import sys

# L range in um per device kind, and W per finger in um for both
LENGTH = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.4, 10.0)}
FINGER_WIDTH = (0.3, 10.0)
KEY = "device_range"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)


class RangeError(Exception):
    pass


def parse_value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise RangeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# Netlists

def logical_lines(path):
    """Lines with their continuations joined, each with its first line number."""
    joined = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1][1] += " " + line[1:]
            else:
                joined.append([number, line])
    return joined


def read_devices(folder):
    """The hv MOS devices of every netlist in folder: (cell, device, kind, L um, W per finger um, where)."""
    if not os.path.isdir(folder):
        raise RangeError(f"{folder}: no netlist folder")
    paths = sorted(glob.glob(os.path.join(folder, "*.spice")))
    if not paths:
        raise RangeError(f"{folder}: no netlists")
    devices = []
    for path in paths:
        if os.path.getsize(path) == 0:
            raise RangeError(f"{path}: empty netlist")
        cell = os.path.splitext(os.path.basename(path))[0]
        for number, line in logical_lines(path):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt" and len(fields) > 1:
                cell = fields[1]
                continue
            kinds = [field.lower() for field in fields if field.lower() in LENGTH]
            if not kinds:
                continue
            devices.append(parse_device(fields, kinds, cell, f"{path}:{number}"))
    return devices


def parse_device(fields, kinds, cell, where):
    # name, drain, gate, source, bulk, model, then parameters
    if len(kinds) != 1 or len(fields) < 6 or fields[5].lower() not in LENGTH or fields[0][0].lower() != "x":
        raise RangeError(f"{where}: cannot read the device line: {' '.join(fields)}")
    parameters = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals or not name:
            raise RangeError(f"{where}: cannot read {field} in: {' '.join(fields)}")
        parameters[name.lower()] = value
    for name in ("w", "l"):
        if name not in parameters:
            raise RangeError(f"{where}: no {name} in: {' '.join(fields)}")
    try:
        width, length = parse_value(parameters["w"]), parse_value(parameters["l"])
        fingers = parse_value(parameters.get("ng", "1"))
    except RangeError as error:
        raise RangeError(f"{where}: {error} in: {' '.join(fields)}")
    if fingers < 1 or fingers != int(fingers) or width <= 0 or length <= 0:
        raise RangeError(f"{where}: w, l or ng out of sense in: {' '.join(fields)}")
    device = fields[0][1:]
    return cell, device, fields[5].lower(), length * 1e6, width * 1e6 / fingers, where


def problems(kind, length, finger):
    found = []
    for label, value, (low, high) in (("L", length, LENGTH[kind]), ("W per finger", finger, FINGER_WIDTH)):
        # a part in 1e9 keeps 0.45u from reading as just under 0.45 um
        if value < low * (1 - 1e-9):
            found.append(f"{label} {value:g} um, below the model's {low:g} um")
        elif value > high * (1 + 1e-9):
            found.append(f"{label} {value:g} um, above the model's {high:g} um")
    return found


# Pending list

def read_pending(path):
    """Rows of the pending list under device_range.CELL.DEVICE, by key."""
    if not os.path.isfile(path):
        raise RangeError(f"{path}: no pending list")
    rows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split(None, 1)
            if not fields or fields[0].startswith("#") or not fields[0].startswith(KEY + "."):
                continue
            parts = fields[0].split(".")
            if len(parts) != 3 or not all(parts) or len(fields) < 2:
                raise RangeError(f"{path}:{number}: a row is {KEY}.CELL.DEVICE and its reason")
            rows[fields[0]] = fields[1].strip()
    return rows


def check(folder, pending_path):
    """Report lines and whether the check fails."""
    devices = read_devices(folder)
    pending = read_pending(pending_path)
    lines, failed, seen = [], False, set()
    for cell, device, kind, length, finger, where in devices:
        found = problems(kind, length, finger)
        key = f"{KEY}.{cell}.{device}"
        seen.add(key)
        if key in pending and not found:
            lines.append(f"FAIL {key}: in range now (L {length:g} um, W per finger {finger:g} um); "
                         f"remove its row from the pending list")
            failed = True
        elif found and key in pending:
            lines.append(f"listed miss {key}: {'; '.join(found)}")
        elif found:
            lines.append(f"FAIL {key}: {'; '.join(found)} ({where})")
            failed = True
    for key in sorted(set(pending) - seen):
        lines.append(f"FAIL {key}: no such device in the netlists; remove its row from the pending list")
        failed = True
    lines.append(f"device range: {len(devices)} hv MOS devices, "
                 f"{sum(line.startswith('listed') for line in lines)} listed misses, "
                 f"{sum(line.startswith('FAIL') for line in lines)} failures")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default="build/cells")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    try:
        lines, failed = check(args.netlists, args.pending)
    except (RangeError, OSError, UnicodeDecodeError) as error:
        print(f"device range: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
