"""Devices of a cell in its schematic and in its README table, and the command line, for the layout tests."""

import re

from mos_devices import schematic_devices  # noqa: F401, used by the layout tests
from power_keel import cli

TABLE_ROW = re.compile(r"^\| (X[^|]+) \| (sg13_hv_[np]mos) \| ([\d.]+) \| ([\d.]+) \| (\d+) \| (\d+) \|$", re.MULTILINE)


def stacks(devices):
    """Devices by their name up to the first '_', as (kind, w, l, ng, count in series)."""
    found = {}
    for name, kind, _, _, w, l, ng in devices:
        entry = found.setdefault(name.split("_")[0], [f"sg13_hv_{kind}mos", w, l, ng, 0])
        entry[4] += 1
    return {name: tuple(entry) for name, entry in found.items()}


def readme_devices(readme, heading):
    """The device table of a README section, each name of a row with its (kind, w, l, ng, count in series)."""
    section = readme.split(f"{heading}\n", 1)[1].split("\n## ", 1)[0]
    return {name: (kind, f"{w}u", f"{l}u", int(ng), int(count))
            for names, kind, w, l, ng, count in TABLE_ROW.findall(section) for name in names.split(", ")}


def run(capsys, *args):
    """power-keel with these arguments: its status, standard output and standard error."""
    status = cli.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return status, captured.out, captured.err
