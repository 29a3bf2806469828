"""Magic's flat extracted netlist with the parallel MOS fingers of each device merged into one instance."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import output


class MergeError(ValueError):
    pass


MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# kit subcircuits that pass through as they are, with their count of terminals
KEPT = {
    "npn13g2": 4, "npn13g2l": 4, "npn13g2v": 4,
    "npn13g2_5t": 5, "npn13g2l_5t": 5, "npn13g2v_5t": 5,
    "rsil": 3, "rppd": 3, "rhigh": 3,
    "cap_cmim": 2, "cap_rfcmim": 3,
    "dantenna": 2, "dpantenna": 2,
    "ntap1": 2, "ptap1": 2,
}

# instance parameters of the kit's MOS subcircuits; the summed ones add up over the
# fingers, and every other one must be the same for two fingers to merge
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
MATCHED = ("l", "m", "mm_ok", "trise", "z1", "z2", "wmin", "rfmode", "pre_layout")

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[fpnumkgt])?", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "mil": 25.4e-6,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    """A SPICE number such as 0.39u, 74.09999f or 1e15, or None."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[scale]


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict
    texts: dict


@dataclass
class Device:
    """One merged MOS device, written where its first finger stood."""
    first: Finger
    w: float = 0.0
    ng: int = 0
    areas: dict = field(default_factory=lambda: {"as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0})
    fingers: int = 0

    def add(self, finger):
        # a finger turned round has its drain on the first finger's source
        turned = finger.drain.lower() != self.first.drain.lower()
        swap = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"} if turned else {}
        for name in self.areas:
            self.areas[swap.get(name, name)] += finger.values[name]
        self.w += finger.values["w"]
        self.ng += int(round(finger.values.get("ng", 1)))
        self.fingers += 1

    def line(self):
        first = self.first
        parameters = [f"w={self.w * 1e6:.10g}u", f"l={first.texts['l']}", f"ng={self.ng}",
                      f"as={self.areas['as'] * 1e12:.10g}p", f"ad={self.areas['ad'] * 1e12:.10g}p",
                      f"ps={self.areas['ps'] * 1e6:.10g}u", f"pd={self.areas['pd'] * 1e6:.10g}u"]
        parameters += [f"{name}={first.texts[name]}" for name in MATCHED if name != "l" and name in first.texts]
        return " ".join([first.name, first.drain, first.gate, first.source, first.bulk, first.model, *parameters])


@dataclass
class Summary:
    fingers: int = 0
    devices: int = 0
    dummies: int = 0
    capacitors: int = 0
    capacitance: float = 0.0
    others: int = 0


def _logical_lines(text, source):
    """(line number, text) with continuation lines joined onto the line they continue."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined or joined[-1][1].startswith("*") or not joined[-1][1]:
                raise MergeError(f"{source}:{number_}: continuation line with no line to continue")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        else:
            joined.append((number_, line))
    return joined


def _finger(names, parameters, where):
    name, *nodes, model = names
    if len(nodes) != 4:
        raise MergeError(f"{where}: {name} has {len(nodes)} terminals, and {model} has 4")
    texts = {}
    for item in parameters:
        key, _, value = item.partition("=")
        key = key.lower()
        if key not in SUMMED and key not in MATCHED:
            raise MergeError(f"{where}: {name} has a parameter {key} that {model} does not take")
        if key in texts:
            raise MergeError(f"{where}: {name} gives {key} twice")
        texts[key] = value
    values = {}
    for key, value in texts.items():
        values[key] = number(value)
        if values[key] is None:
            raise MergeError(f"{where}: {name} has {key}={value}, which is not a number")
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"{where}: {name} has no {key}")
    return Finger(name, *nodes, model, values, texts)


def _key(finger):
    """Fingers with the same key are in parallel and merge; drain and source may be either way round."""
    ends = frozenset((finger.drain.lower(), finger.source.lower()))
    # lengths are compared in picometres, far finer than any grid
    matched = tuple((name, round(finger.values[name] * 1e12) if name == "l" else finger.values[name])
                    for name in MATCHED if name in finger.values)
    return finger.model.lower(), finger.gate.lower(), finger.bulk.lower(), ends, matched


def merge_text(text, source="netlist"):
    """Merged netlist text and its Summary, or a MergeError naming the first line that cannot be read."""
    lines = _logical_lines(text, source)
    out, summary = [], Summary()
    devices, cell = {}, None

    for number_, line in lines:
        where = f"{source}:{number_}"
        fields = line.split()
        head = fields[0].lower() if fields else ""

        if not line or line.startswith("*"):
            out.append(line)
            continue

        if head == ".subckt":
            if cell is not None:
                raise MergeError(f"{where}: .subckt inside {cell}, whose .ends is missing")
            if len(fields) < 2:
                raise MergeError(f"{where}: .subckt with no name")
            cell, devices = fields[1], {}
            out.append(line)
            continue

        if head == ".ends":
            if cell is None:
                raise MergeError(f"{where}: .ends with no .subckt before it")
            if len(fields) > 2 or (len(fields) == 2 and fields[1].lower() != cell.lower()):
                raise MergeError(f"{where}: '{line}' does not close {cell}")
            cell = None
            out.append(line)
            continue

        if head == ".end" and cell is None:
            out.append(line)
            continue

        if cell is None:
            raise MergeError(f"{where}: '{line}' stands outside a subcircuit")

        if head[0] in "cr":
            value = number(fields[3]) if len(fields) == 4 else None
            if value is None:
                raise MergeError(f"{where}: '{line}' is not NAME NODE NODE VALUE")
            if head[0] == "c":
                summary.capacitors += 1
                summary.capacitance += value
            else:
                summary.others += 1
            out.append(line)
            continue

        if head[0] != "x":
            raise MergeError(f"{where}: '{line}' is no device line that we read")

        count = next((index for index, item in enumerate(fields) if "=" in item), len(fields))
        names, parameters = fields[:count], fields[count:]
        if len(names) < 3 or any(item.count("=") != 1 or item.startswith("=") or item.endswith("=") for item in parameters):
            raise MergeError(f"{where}: '{line}' is no device line that we read")
        model = names[-1].lower()

        if model in MOS:
            finger = _finger(names, parameters, where)
            summary.fingers += 1
            if len({finger.drain.lower(), finger.gate.lower(), finger.source.lower(), finger.bulk.lower()}) == 1:
                summary.dummies += 1
                continue
            # as = 0 lets the kit compute the junctions itself, so such a finger is left as it stands
            if not finger.values.get("as"):
                summary.devices += 1
                out.append(line)
                continue
            key = _key(finger)
            if key not in devices:
                devices[key] = Device(finger)
                summary.devices += 1
                out.append(devices[key])
            devices[key].add(finger)
            continue

        if model not in KEPT:
            raise MergeError(f"{where}: {names[-1]} is no model that we read, in '{line}'")
        if len(names) - 2 != KEPT[model]:
            raise MergeError(f"{where}: {names[0]} has {len(names) - 2} terminals, and {names[-1]} has {KEPT[model]}")
        summary.others += 1
        out.append(line)

    if cell is not None:
        raise MergeError(f"{source}: {cell} has no .ends, so the netlist is cut short")
    if not any(isinstance(item, str) and item.lower().startswith(".subckt") for item in out):
        raise MergeError(f"{source}: no .subckt")

    text = "\n".join(item if isinstance(item, str) else item.line() for item in out)
    return text + "\n", summary


def merge_file(source, target):
    source = output.check_source("IN", source)
    target = output.check_file("OUT", target)
    text, summary = merge_text(source.read_text(), str(source))
    name = Path(source).stem
    header = f"* {name}, Magic's extraction with its parallel MOS fingers merged by power_keel.merge\n"
    output.write_whole(target, header + text)
    return summary


def report(summary, target):
    return (f"{summary.fingers} MOS fingers into {summary.devices} devices, {summary.dummies} dummies dropped, "
            f"{summary.capacitors} capacitors of {summary.capacitance * 1e15:.6g} fF and {summary.others} other "
            f"devices kept; wrote {target}")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) != 2:
        print("usage: python3 -m power_keel.merge IN OUT", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        summary = merge_file(source, target)
    except (ValueError, OSError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 2
    print(f"{source}: {report(summary, target)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
