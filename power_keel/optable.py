"""The table of keel_iref's operating point that the cell benches read, and the plumbing those benches share."""

import argparse
import json
import math
from pathlib import Path

from . import spice

TABLE = Path("benches/mirror_bias.csv")
GENERATOR = "power-keel mirror-bias"

# OUT of keel_iref, and every copy or trim unit that stands in for it, at 1.0 V
OUTPUT_V = 1.0

# the schematic's operating point at each corner, and the figures of the amp and startupcell
# benches on the schematic's cells that the own rows of the extracted cells are held to
COLUMNS = ("corner", "vdd_v", "temp_c", "g_v", "vcp_v", "a_v", "b_v", "vbn_v", "vcn_v", "offset_mv", "cg_pf",
           "gain_db", "finger_ua", "trim_vsat_v", "release_ua")
FORMATS = {"g_v": ".6f", "vcp_v": ".6f", "a_v": ".6f", "b_v": ".6f", "vbn_v": ".6f", "vcn_v": ".6f",
           "offset_mv": ".5f", "cg_pf": ".5f", "gain_db": ".3f", "finger_ua": ".7f", "trim_vsat_v": ".6f",
           "release_ua": ".5f"}

# a row is for the run's supply and temperature only when both agree to this much
SAME = 1e-6


class TableError(ValueError):
    pass


def extremes(values):
    """(name, value) of the least and of the greatest value, the first by name on a tie."""
    if not values:
        raise TableError("no value was given to take the least and greatest of")
    names = sorted(values)
    least = min(names, key=values.get)
    greatest = max(names, key=values.get)
    return (least, values[least]), (greatest, values[greatest])


# the table

def table_text(rows, netlist, limits, code):
    lines = [f"# written by {GENERATOR} from {netlist} at code {code} and the corners of {limits}; do not edit",
             ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join([row["corner"], f"{row['vdd_v']:g}", f"{row['temp_c']:g}",
                               *(format(row[name], FORMATS[name]) for name in COLUMNS[3:])]))
    return "\n".join(lines) + "\n"


def read_table(path):
    """Rows of a bias table by corner, or a TableError that names the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path} does not exist; write it with {GENERATOR}") from None
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or tuple(field.strip() for field in lines[0][1].split(",")) != COLUMNS:
        raise TableError(f"{path} does not begin with the columns {','.join(COLUMNS)}")

    rows = {}
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        name = fields[0]
        if name in rows:
            raise TableError(f"{path} line {number} repeats the corner {name}")
        row = {"corner": name}
        for column, field in zip(COLUMNS[1:], fields[1:]):
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise TableError(f"{path} line {number}: {column} is not a number: {field!r}")
            row[column] = value
        rows[name] = row
    if not rows:
        raise TableError(f"{path} holds no corner")
    return rows


def bias_for(rows, corner, vdd, temp):
    """The row of corner, checked against the run's supply and temperature."""
    if corner not in rows:
        raise TableError(f"the bias table has no row for the corner {corner}; write it with {GENERATOR}")
    row = rows[corner]
    if abs(row["vdd_v"] - vdd) > SAME or abs(row["temp_c"] - temp) > SAME:
        raise TableError(f"the bias table's row {corner} is for {row['vdd_v']:.10g} V and {row['temp_c']:.10g} C, "
                         f"the run is at {vdd:.10g} V and {temp:.10g} C")
    # a cascode's gate lies further from its rail than the gate of the device below it,
    # so these also catch swapped columns
    if not 0 < row["vcp_v"] < row["g_v"] < vdd:
        raise TableError(f"the bias table's row {corner} does not have 0 < VCP ({row['vcp_v']:g} V) "
                         f"< G ({row['g_v']:g} V) < VDD ({vdd:g} V)")
    if not 0 < row["vbn_v"] < row["vcn_v"] < vdd:
        raise TableError(f"the bias table's row {corner} does not have 0 < VBN ({row['vbn_v']:g} V) "
                         f"< VCN ({row['vcn_v']:g} V) < VDD ({vdd:g} V)")
    if not 0 < row["a_v"] < vdd or row["cg_pf"] <= 0:
        raise TableError(f"the bias table's row {corner} does not have 0 < A ({row['a_v']:g} V) < VDD "
                         f"and a positive cg_pf ({row['cg_pf']:g})")
    if min(row["finger_ua"], row["trim_vsat_v"], row["release_ua"]) <= 0:
        raise TableError(f"the bias table's row {corner} does not have a positive finger_ua "
                         f"({row['finger_ua']:g}), trim_vsat_v ({row['trim_vsat_v']:g}) and release_ua "
                         f"({row['release_ua']:g})")
    return row


# the cell benches

def load_sizing(path):
    """The contents of a sizing file."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not valid JSON ({error.msg}, line {error.lineno})") from None


def cell_ports(text, cell):
    """Ports of cell as its .subckt line lists them, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            return [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
    raise TableError(f"the netlist holds no subcircuit {cell}")


def wired(netlist, cell, ports):
    """The text of netlist, once its cell lists exactly ports in this order."""
    text = Path(netlist).read_text()
    found = cell_ports(text, cell)
    if [port.upper() for port in found] != list(ports):
        raise TableError(f"{cell} has the ports {' '.join(found)}, the bench wires {' '.join(ports)}")
    return text


def deck_head(title, netlist, includes, temp):
    """Title, options, model header, temperature and netlist of a bench deck."""
    lines = [title, spice.OPTIONS, *(f".include {Path(path).resolve()}" for path in includes)]
    return lines + [f".temp {temp:g}", f".include {Path(netlist).resolve()}"]


def table_command(name, bench, figures, errors=(), argv=None, sizing=None):
    """spice.command_bench for a bench whose option is --table, a bias table to read in place of the committed one.

    With sizing, a reader of sizing files, the bench also takes --sizing, and what sizing
    reads from it as its last argument.
    """
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(prog=name)
    parser.add_argument("--table", default=str(root / TABLE))
    if sizing:
        parser.add_argument("--sizing", default=str(root / "design" / "sizing.json"))
    args = parser.parse_args(argv)

    def measure(netlist, includes, folder, corner, vdd, temp):
        extra = (sizing(args.sizing),) if sizing else ()
        return bench(netlist, includes, folder, corner, vdd, temp, args.table, *extra)

    return spice.command_bench(name, measure, figures, (TableError, *errors))
