"""design/sizing.json: reading and checking its form."""

import json
from pathlib import Path

from .devices import SEGMENT_OHM
from .layout.tech import KitError, check_kit

RESISTOR_KINDS = tuple(SEGMENT_OHM)


class SizingError(ValueError):
    pass


def _require(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise SizingError(f"sizing: '{where}{key}' is missing")
    return table[key]


def _resistor(data, name):
    entry = _require(data["resistors"], name, "resistors.")
    ohm = _require(entry, "ohm", f"resistors.{name}.")
    if not isinstance(ohm, (int, float)) or isinstance(ohm, bool) or ohm <= 0:
        raise SizingError(f"sizing: resistors.{name}.ohm must be a positive number, not {ohm!r}")
    mix = _require(entry, "mix", f"resistors.{name}.")
    if not isinstance(mix, list) or not mix:
        raise SizingError(f"sizing: resistors.{name}.mix must list at least one kind")
    total = 0.0
    for part in mix:
        kind = _require(part, "kind", f"resistors.{name}.mix[].")
        if kind not in RESISTOR_KINDS:
            raise SizingError(f"sizing: resistors.{name}: kind '{kind}' is not one of {', '.join(RESISTOR_KINDS)}")
        part_ohm = _require(part, "ohm", f"resistors.{name}.mix[].")
        if not isinstance(part_ohm, (int, float)) or isinstance(part_ohm, bool) or part_ohm <= 0:
            raise SizingError(f"sizing: resistors.{name}: part ohm must be positive, not {part_ohm!r}")
        count = _require(part, "segments", f"resistors.{name}.mix[].")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SizingError(f"sizing: resistors.{name}: {kind} needs a whole count of segments, 1 or more, "
                              f"not {count!r}")
        unit = SEGMENT_OHM[kind]
        if abs(count * unit - part_ohm) > unit / 2:
            raise SizingError(f"sizing: resistors.{name}: {count} {kind} segments of {unit:g} ohm give "
                              f"{count * unit:.0f} ohm, more than half a segment from {part_ohm:g} ohm")
        total += part_ohm
    if abs(total - ohm) > 0.5:
        raise SizingError(f"sizing: resistors.{name}: the parts add up to {total:g} ohm, not {ohm:g} ohm")


def _core_problems(data):
    if not isinstance(data, dict):
        raise SizingError("sizing: the file must hold one JSON object")
    found = []

    def checked(step):
        try:
            step()
        except SizingError as error:
            found.append(str(error))

    def kit():
        try:
            check_kit(_require(data, "kit", ""))
        except KitError as error:
            raise SizingError(f"sizing: {error}") from None

    def ratio():
        value = _require(_require(data, "core", ""), "N", "core.")
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise SizingError(f"sizing: core.N must be a whole number of units, 1 or more, not {value!r}")

    checked(kit)
    checked(ratio)
    if "resistors" not in data:
        found.append("sizing: 'resistors' is missing")
    else:
        for name in ("R0", "R1"):
            checked(lambda: _resistor(data, name))
    return found


def validate(data):
    for problem in _core_problems(data):
        raise SizingError(problem)
    return data


# what the keel_iref netlist reads: "um" a positive length, "count" a whole number of 1 or more
MACRO = {
    "mirror": {"finger_w_um": "um", "l_um": "um", "cascode_l_um": "um", "a_fingers": "count", "b_fingers": "count"},
    "output": {"fixed_fingers": "count", "mid_code": "count",
               "cascode": {"finger_w_um": "um", "fingers": "count", "l_um": "um"}},
    "amplifier": {"tail_fingers": "count", "load_fingers": "count",
                  "pair": {"w_um": "um", "l_um": "um", "ng": "count"},
                  "sink": {"finger_w_um": "um", "l_um": "um", "stack": "count", "fingers": "count"},
                  "load": {"w_um": "um", "l_um": "um", "stack": "count"},
                  "ncascode": {"w_um": "um", "l_um": "um"}},
    "bias": {"fingers": "count", "vcn_diode": {"w_um": "um", "l_um": "um", "stack": "count"},
             "vcp_diode": {"w_um": "um", "l_um": "um", "stack": "count"}},
    "switch": {"w_um": "um", "l_um": "um"},
    "inverter": {"p_w_um": "um", "p_l_um": "um", "n_w_um": "um", "n_l_um": "um"},
    "startup": {"sense_fingers": "count", "diode": {"w_um": "um", "l_um": "um"}, "sink": {"w_um": "um", "l_um": "um"},
                "resistor": {"kind": "rppd", "segments": "count"},
                "leak": {"w_um": "um", "l_um": "um", "stack": "count"},
                "pull": {"w_um": "um", "l_um": "um", "stack": "count"}},
}


def _macro_problems(table, form, where):
    for key, kind in form.items():
        name = f"{where}{key}"
        if not isinstance(table, dict) or key not in table:
            yield f"sizing: '{name}' is missing"
            continue
        value = table[key]
        if isinstance(kind, dict):
            yield from _macro_problems(value, kind, f"{name}.")
        elif kind == "um":
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                yield f"sizing: {name} must be a positive length in um, not {value!r}"
        elif kind == "count":
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                yield f"sizing: {name} must be a whole number, 1 or more, not {value!r}"
        elif value != kind:
            yield f"sizing: {name} must be {kind}, not {value!r}"


def _trim_problems(data):
    output = data.get("output")
    if not isinstance(output, dict) or "trim_fingers" not in output:
        return ["sizing: 'output.trim_fingers' is missing"] if isinstance(output, dict) else []
    trims = output["trim_fingers"]
    if not isinstance(trims, list) or not all(isinstance(value, int) and not isinstance(value, bool) and value >= 1
                                              for value in trims):
        return [f"sizing: output.trim_fingers must list whole numbers of fingers, not {trims!r}"]
    return []


# the gate-line capacitor, or none
DECOUPLING = {"cap_cmim": {"kind": "cap_cmim", "w_um": "um", "l_um": "um"}, "none": {"kind": "none"}}


def validate_macro(data):
    """The tables of the whole macro, beyond the core's."""
    for problem in problems_of_macro(data):
        raise SizingError(problem)
    return data


def _decoupling_problems(data):
    table = data.get("decoupling")
    if not isinstance(table, dict) or "kind" not in table:
        return ["sizing: 'decoupling.kind' is missing"]
    kind = table["kind"]
    if kind not in DECOUPLING:
        return [f"sizing: decoupling.kind must be one of {', '.join(DECOUPLING)}, not {kind!r}"]
    return list(_macro_problems(table, DECOUPLING[kind], "decoupling."))


def problems_of_macro(data):
    """One line for each field of the macro, beyond the core's, that a generator would refuse."""
    return [*_macro_problems(data, MACRO, ""), *_decoupling_problems(data), *_trim_problems(data)]


def problems(data):
    """One line for each field of the core and the macro that a generator would refuse."""
    return [*_core_problems(data), *problems_of_macro(data)]


def read(path="design/sizing.json"):
    """The JSON object of a sizing file, not yet checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"sizing: {path} does not exist") from None
    except IsADirectoryError:
        raise SizingError(f"sizing: {path} is a folder, not a file") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"sizing: {path} is not valid JSON ({error.msg}, line {error.lineno})") from None


def load(path="design/sizing.json", macro=False):
    data = validate(read(path))
    return validate_macro(data) if macro else data
