"""The parameter file that the fit writes and the model reads."""

import json
import math

FORMAT = "tausink-model-4"


class ParameterError(Exception):
    pass


# Every key the model reads, with the shape of its value: a number, a list of
# numbers, a list of lists of numbers, a string, or a nested section.
SCHEMA = {
    "format": str,
    "corner": str,
    "vdd_v": float,
    "reference_a": float,
    "dac": {
        "a_v": [float],
        "bit_a": [[float]],
        "leak_a": [float],
        "unit_area_um2": float,
        "unit_gm_over_id": float,
        "reference_area_um2": float,
        "reference_gm_over_id": float,
    },
    "mirror": {
        "gate_v": [float],
        "m20_a": [float],
        "ratio": [float],
        "gds21_s": [float],
        "out_s": [float],
        "rest_din_v": [float],
        "offset_1v0_v": [float],
        "offset_3v0_v": [float],
        "m20_area_um2": float,
        "m21_area_um2": float,
        "ota_pair_area_um2": float,
        "ota_load_area_um2": float,
        "ota_pair_gm_over_id": float,
        "ota_load_gm_over_id": float,
    },
    "cascode": {
        "din_v": [float],
        "a_v": [float],
        "current_a": [[float]],
        "gate_share": float,
    },
    "m20": {
        "gate_v": [float],
        "din_v": [float],
        "current_a": [[float]],
    },
    "loop": {
        "gate_v": [float],
        "c_a_f": [float],
        "c_din_f": [float],
        "c_g_f": [float],
        "c_f_f": [float],
        "r_ohm": [float],
        "tau_out_s": [float],
        "a_minus_din_v": [float],
        "couple_a": [float],
        "couple_din": [float],
        "recover_s": [float],
    },
    "conveyor": {
        "rest_gate_v": [float],
        "rest_a": [float],
        "gate_v": [float],
        "a_minus_g_v": [float],
        "current_a": [[float]],
        "sense_a": [[float]],
        "share_beyond_v": [float],
        "share_a_up": [float],
        "share_g_up": [float],
        "share_a_down": [float],
        "share_g_down": [float],
        "capacitance_up_f": [float],
        "capacitance_down_f": [float],
        "reference_slope_up": float,
        "reference_slope_down": float,
        "recover_up_s": float,
        "recover_down_s": float,
        "lag_current_up_a": [float],
        "lag_up_s": [float],
        "lag_current_down_a": [float],
        "lag_down_s": [float],
    },
    "mismatch": {
        "source": str,
        "nmos_avt_v_um": float,
        "nmos_abeta_um": float,
        "pmos_avt_v_um": float,
        "pmos_abeta_um": float,
    },
}

POSITIVE = {
    "vdd_v", "reference_a", "gate_share", "c_din_f", "unit_area_um2", "reference_area_um2", "m20_area_um2", "m21_area_um2",
    "ota_pair_area_um2", "ota_load_area_um2", "c_a_f", "c_g_f", "r_ohm", "tau_out_s",
    "recover_up_s", "recover_down_s", "recover_s", "reference_slope_up", "reference_slope_down",
    "lag_current_up_a", "lag_up_s", "lag_current_down_a", "lag_down_s",
    "nmos_avt_v_um", "nmos_abeta_um", "pmos_avt_v_um", "pmos_abeta_um",
}
RISING = {"a_v", "gate_v", "a_minus_g_v", "din_v", "rest_gate_v", "share_beyond_v", "lag_current_up_a",
          "lag_current_down_a"}


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not finite")
    return float(value)


def _check(schema, data, where):
    if not isinstance(data, dict):
        raise ParameterError(f"{where or 'parameters'}: not a section")
    for key, shape in schema.items():
        place = f"{where}.{key}" if where else key
        if key not in data:
            raise ParameterError(f"{place}: missing")
        value = data[key]
        if isinstance(shape, dict):
            _check(shape, value, place)
        elif shape is str:
            if not isinstance(value, str) or not value:
                raise ParameterError(f"{place}: {value!r} is not a name")
        elif shape is float:
            number = _number(value, place)
            if key in POSITIVE and number <= 0:
                raise ParameterError(f"{place}: {number:g} must be positive")
        else:
            if not isinstance(value, list) or not value:
                raise ParameterError(f"{place}: not a list")
            if shape == [float]:
                numbers = [_number(item, f"{place}[{k}]") for k, item in enumerate(value)]
                if key in POSITIVE and min(numbers) <= 0:
                    raise ParameterError(f"{place}: every value must be positive")
                if key in RISING and not all(b > a for a, b in zip(numbers, numbers[1:])):
                    raise ParameterError(f"{place}: does not rise")
            else:
                for k, row in enumerate(value):
                    if not isinstance(row, list) or not row:
                        raise ParameterError(f"{place}[{k}]: not a list")
                    for j, item in enumerate(row):
                        _number(item, f"{place}[{k}][{j}]")


def _lengths(data):
    """Tables that share an axis must have its length."""
    def same(section, axis, names):
        size = len(data[section][axis])
        for name in names:
            if len(data[section][name]) != size:
                raise ParameterError(f"{section}.{name}: {len(data[section][name])} values, {axis} has {size}")

    same("dac", "a_v", ["leak_a"])
    if len(data["dac"]["bit_a"]) != 5:
        raise ParameterError(f"dac.bit_a: {len(data['dac']['bit_a'])} bits, not 5")
    for k, row in enumerate(data["dac"]["bit_a"]):
        if len(row) != len(data["dac"]["a_v"]):
            raise ParameterError(f"dac.bit_a[{k}]: {len(row)} values, a_v has {len(data['dac']['a_v'])}")
    same("mirror", "gate_v", ["m20_a", "ratio", "gds21_s", "out_s", "rest_din_v", "offset_1v0_v", "offset_3v0_v"])
    if not all(b > a for a, b in zip(data["mirror"]["m20_a"], data["mirror"]["m20_a"][1:])):
        raise ParameterError("mirror.m20_a: does not rise with the gate voltage")
    same("loop", "gate_v", ["c_a_f", "c_g_f", "c_f_f", "c_din_f", "r_ohm", "tau_out_s", "a_minus_din_v", "couple_a",
                            "couple_din", "recover_s"])
    same("conveyor", "rest_gate_v", ["rest_a"])
    same("conveyor", "share_beyond_v", ["share_a_up", "share_g_up", "share_a_down", "share_g_down",
                                        "capacitance_up_f", "capacitance_down_f"])
    same("conveyor", "lag_current_up_a", ["lag_up_s"])
    same("conveyor", "lag_current_down_a", ["lag_down_s"])
    for section, name, rows_axis, axis in (("conveyor", "current_a", "gate_v", "a_minus_g_v"),
                                           ("conveyor", "sense_a", "gate_v", "a_minus_g_v"),
                                           ("cascode", "current_a", "din_v", "a_v"),
                                           ("m20", "current_a", "gate_v", "din_v")):
        rows = data[section][name]
        if len(rows) != len(data[section][rows_axis]):
            raise ParameterError(f"{section}.{name}: {len(rows)} rows, {rows_axis} has {len(data[section][rows_axis])}")
        for k, row in enumerate(rows):
            if len(row) != len(data[section][axis]):
                raise ParameterError(f"{section}.{name}[{k}]: {len(row)} values, {axis} has {len(data[section][axis])}")


def validate(data):
    _check(SCHEMA, data, "")
    if data["format"] != FORMAT:
        raise ParameterError(f"format {data['format']!r}, not {FORMAT!r}")
    _lengths(data)
    return data


def load(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})")
    try:
        return validate(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}")


def rounded(value):
    """Seven significant digits, far below what the fit resolves, which halves the file."""
    if isinstance(value, float):
        return float(f"{value:.7g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


def save(data, path):
    """One line a section, numbers to seven digits."""
    validate(data)
    data = rounded(data)
    lines = []
    for key, value in data.items():
        if isinstance(value, dict):
            inner = [f"  {json.dumps(name)}: {json.dumps(item, separators=(',', ':'))}" for name, item in value.items()]
            lines.append(f"{json.dumps(key)}: {{\n" + ",\n".join(inner) + "\n }")
        else:
            lines.append(f"{json.dumps(key)}: {json.dumps(value)}")
    with open(path, "w") as handle:
        handle.write("{\n " + ",\n ".join(lines) + "\n}\n")
