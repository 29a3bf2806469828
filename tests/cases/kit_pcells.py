"""Kit SG13_dev PCells placed from a JSON spec and flattened into one GDS cell."""

import importlib
import json
import math
import os
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DEVICES = ("npn13G2", "ptap1", "ntap1", "pmosHV", "nmosHV", "rppd", "rsil", "rhigh", "cmim")
RESISTORS = ("rppd", "rsil", "rhigh")
TERMINALS = ("C", "B")
PLACEMENT_KEYS = {"device", "params", "x", "y", "labels"}
SPEC_KEYS = {"top", "placements"}

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
EMWIND = (33, 0)


class SpecError(Exception):
    pass


def fail(message):
    sys.stderr.write(f"kit_pcells: {message}\n")
    sys.stderr.flush()
    sys.exit(1)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# spec reading

def read_placement(index, item):
    where = f"placement {index}"
    if not isinstance(item, dict):
        raise SpecError(f"{where} is not an object")
    unknown = set(item) - PLACEMENT_KEYS
    if unknown:
        raise SpecError(f"{where} has unknown keys {sorted(unknown)}")

    device = item.get("device")
    if device not in DEVICES:
        raise SpecError(f"{where}: device {device!r} is not one of {list(DEVICES)}")

    params = item.get("params", {})
    if not isinstance(params, dict):
        raise SpecError(f"{where}: params is not an object")
    for name, value in params.items():
        if not (isinstance(value, str) or is_number(value)):
            raise SpecError(f"{where}: parameter {name} = {value!r} is neither a string nor a number")

    # straight resistors only
    if device in RESISTORS and str(params.get("b", "0")).strip() != "0":
        raise SpecError(f"{where}: {device} is placed straight, b must be 0, not {params['b']!r}")

    for axis in ("x", "y"):
        if not is_number(item.get(axis)):
            raise SpecError(f"{where}: {axis} is missing or not a number (um)")

    labels = item.get("labels", {})
    if not isinstance(labels, dict):
        raise SpecError(f"{where}: labels is not an object")
    if labels and device != "npn13G2":
        raise SpecError(f"{where}: labels are only written for npn13G2, not {device}")
    for terminal, text in labels.items():
        if terminal not in TERMINALS:
            raise SpecError(f"{where}: label terminal {terminal!r} is not one of {list(TERMINALS)}")
        if not isinstance(text, str) or not text.strip():
            raise SpecError(f"{where}: label of {terminal} is not a non-empty string")

    # every parameter goes to the PCell as a string ('0.9u', '1')
    return {
        "device": device,
        "params": {name: str(value) for name, value in params.items()},
        "x": item["x"],
        "y": item["y"],
        "labels": dict(labels),
    }


def read_spec(path):
    if not path:
        raise SpecError("no spec given, run with -rd spec=SPEC.json")
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise SpecError(f"cannot read spec {path}: {error.strerror or error}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"spec {path} is not valid JSON: {error}") from None

    if isinstance(data, list):
        data = {"placements": data}
    if not isinstance(data, dict):
        raise SpecError(f"spec {path} must be a list of placements or an object with 'placements'")
    unknown = set(data) - SPEC_KEYS
    if unknown:
        raise SpecError(f"spec {path} has unknown keys {sorted(unknown)}")

    top = data.get("top", "kit_cells")
    if not isinstance(top, str) or not top.strip():
        raise SpecError(f"spec {path}: top must be a non-empty cell name")
    placements = data.get("placements")
    if not isinstance(placements, list) or not placements:
        raise SpecError(f"spec {path} holds no placements")
    return top, [read_placement(index, item) for index, item in enumerate(placements)]


# kit library

def load_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpecError("PDK_ROOT is not set")
    python_dir = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(os.path.join(python_dir, "sg13g2_pycell_lib")):
        raise SpecError(f"no sg13g2_pycell_lib under {python_dir}")
    if not pya.Technology.has_technology(TECHNOLOGY):
        raise SpecError(f"KLayout has no technology {TECHNOLOGY}, "
                        f"set KLAYOUT_PATH={os.path.join(root, 'ihp-sg13g2', 'libs.tech', 'klayout')}")
    if python_dir not in sys.path:
        sys.path.insert(0, python_dir)
    # the import registers SG13_dev
    importlib.import_module("sg13g2_pycell_lib")

    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise SpecError(f"sg13g2_pycell_lib loaded but registered no library {LIBRARY}")
    return library


def parameter_names(library, device):
    declaration = library.layout().pcell_declaration(device)
    if declaration is None:
        raise SpecError(f"library {LIBRARY} has no PCell {device}")
    return {parameter.name for parameter in declaration.get_parameters()}


# terminal shapes

def terminal_boxes(layout, cell, where):
    """Metal1 of the collector (above EmWind) and the base (below it), as the PCell draws them."""
    metal1 = pya.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).merged()
    window = pya.Region(cell.begin_shapes_rec(layout.layer(*EMWIND))).bbox()
    if window.empty():
        raise SpecError(f"{where}: the PCell draws no EmWind, so C and B cannot be told apart")

    found = {
        "C": [polygon.bbox() for polygon in metal1.each() if polygon.bbox().bottom >= window.top],
        "B": [polygon.bbox() for polygon in metal1.each() if polygon.bbox().top <= window.bottom],
    }
    for terminal, boxes in found.items():
        if len(boxes) != 1:
            raise SpecError(f"{where}: expected one Metal1 shape for {terminal}, the PCell has {len(boxes)}")
    return {terminal: boxes[0] for terminal, boxes in found.items()}


def to_dbu(layout, value, where):
    steps = value / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise SpecError(f"{where}: {value} um is off the {layout.dbu} um grid")
    return int(round(steps))


# layout

def build(top_name, placements):
    library = load_library()
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(top_name)
    label_layer = layout.layer(*METAL1_TEXT)

    for index, placement in enumerate(placements):
        where = f"placement {index} ({placement['device']})"
        device = placement["device"]
        unknown = set(placement["params"]) - parameter_names(library, device)
        if unknown:
            raise SpecError(f"{where}: {device} has no parameters {sorted(unknown)}")

        cell = layout.create_cell(device, LIBRARY, placement["params"])
        if cell is None:
            raise SpecError(f"{where}: {LIBRARY} did not create {device}")
        shift = pya.Vector(to_dbu(layout, placement["x"], where), to_dbu(layout, placement["y"], where))
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(shift)))

        if placement["labels"]:
            boxes = terminal_boxes(layout, cell, where)
            for terminal, text in placement["labels"].items():
                centre = boxes[terminal].center() + shift
                top.shapes(label_layer).insert(pya.Text(text, pya.Trans(centre.x, centre.y)))

    top.flatten(-1, True)
    left = [cell.name for cell in layout.each_cell()]
    if left != [top.name]:
        raise SpecError(f"flattening left cells {left} instead of {top.name} alone")
    return layout


def main():
    spec_path = globals().get("spec")
    out_path = globals().get("out")
    try:
        if not out_path:
            raise SpecError("no output given, run with -rd out=OUT.gds")
        top_name, placements = read_spec(spec_path)
        layout = build(top_name, placements)
    except SpecError as error:
        fail(str(error))

    try:
        layout.write(out_path)
    except Exception as error:
        fail(f"cannot write {out_path}: {error}")


if __name__ == "__main__":
    main()
