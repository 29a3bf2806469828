"""The kit's antenna rules (its KLayout deck with --antenna_only) on each laid-out cell, one run of the deck a GDS."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .layout.tech import KIT

CONFIG = Path("signoff/keel_iref.toml")
RUNS = Path("build/antenna")
WORKERS = 2

# keel_core takes about 2 s; a deck that hangs must fail, not hold make for ever
TIMEOUT_S = 300

# every rule of the deck, which a whole report names even where nothing is flagged
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = ("Ant.a", "Ant.c",
         *(f"Ant.{kind}_{metal}" for metal in METALS for kind in "be"),
         *(f"Ant.{kind}_{via}" for via in VIAS for kind in "df"),
         "Ant.g", "Ant.h", "Ant.i")

NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


class AntennaError(RuntimeError):
    """A report that is missing or can't be read, a deck that can't be found, or cells that can't be listed."""


@dataclass(frozen=True)
class Marker:
    rule: str
    cell: str
    box_um: tuple
    ratio: float | None

    def __str__(self):
        x0, y0, x1, y1 = self.box_um
        ratio = "" if self.ratio is None else f", cumulative ratio {self.ratio:.1f}"
        return f"{self.rule} in {self.cell} at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um{ratio}"


@dataclass
class Result:
    cell: str
    gds: Path
    markers: list = field(default_factory=list)
    error: str | None = None
    wall_s: float = 0.0
    cpu_s: float = 0.0

    @property
    def passed(self):
        return self.error is None and not self.markers


def deck_script():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set, so the kit's DRC deck cannot be found")
    script = Path(root) / KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not script.is_file():
        raise AntennaError(f"no {script}")
    return script


def cells_of(config):
    """(name, GDS) of every [[cell]] of a signoff configuration with a layout, in its order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except OSError as error:
        raise AntennaError(f"{config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise AntennaError(f"{config}: {error}") from None
    cells = []
    for entry in data.get("cell", []):
        name, layout = entry.get("name"), entry.get("layout", "")
        if not isinstance(name, str) or not isinstance(layout, str):
            raise AntennaError(f"{config}: a [[cell]] with no name or with a layout that is not a path")
        if layout:
            cells.append((name, Path(layout)))
    if not cells:
        raise AntennaError(f"{config}: no [[cell]] has a layout")
    return cells


def _box(text):
    """Bounding box in um of a marker's shape, as the report writes it (polygon: (x,y;x,y;...))."""
    numbers = [float(value) for value in NUMBER.findall(text.split(":", 1)[1])]
    if len(numbers) < 4 or len(numbers) % 2:
        raise ValueError(text)
    xs, ys = numbers[0::2], numbers[1::2]
    return min(xs), min(ys), max(xs), max(ys)


def _marker(item):
    rule = (item.findtext("category") or "").strip("'")
    cell = (item.findtext("cell") or "").strip("'")
    values = [value.text or "" for value in item.iter("value")]
    shapes = [value for value in values if not value.startswith("[")]
    if not rule or not cell or not shapes:
        raise AntennaError("a marker without its rule, cell or shape")
    try:
        box = _box(shapes[0])
    except (ValueError, IndexError):
        raise AntennaError(f"a marker of {rule} with an unreadable shape '{shapes[0][:80]}'") from None

    # the deck writes every ratio it summed up to the rule's layer, so the largest is the one judged
    sums = [float(NUMBER.search(value.split(":", 1)[1]).group()) for value in values
            if value.startswith("[#sum_") and NUMBER.search(value.split(":", 1)[1])]
    return Marker(rule, cell, box, max(sums) if sums else None)


def read_report(path, top):
    """Markers of the deck's report for the top cell; a report that is missing, garbled or partial fails."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"no report {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise AntennaError(f"{path} cannot be read: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path} is not a KLayout report")
    if root.findtext("top-cell") != top:
        raise AntennaError(f"{path} reports on cell '{root.findtext('top-cell')}', not {top}")
    if "antenna" not in (root.findtext("generator") or ""):
        raise AntennaError(f"{path} was not written by the antenna deck")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{path} has no categories or no items")

    # a report that stops short of the last rules means that the deck did not run through
    known = {category.findtext("name") for category in categories.findall("category")}
    missing = [rule for rule in RULES if rule not in known]
    if missing:
        raise AntennaError(f"{path} lacks the rules {', '.join(missing)}")

    try:
        return [_marker(item) for item in items.findall("item")]
    except AntennaError as error:
        raise AntennaError(f"{path}: {error}") from None


def run(gds, cell, folder, timeout=TIMEOUT_S):
    """One run of the kit's deck, antenna rules only, on one cell of a GDS in folder, which is emptied first."""
    gds, folder = Path(gds), Path(folder)
    result = Result(cell, gds)
    if not gds.is_file():
        result.error = f"no GDS at {gds}"
        return result
    try:
        script = deck_script()
    except AntennaError as error:
        result.error = str(error)
        return result
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # one thread a run: the deck takes as many threads as the machine has cores unless told
    command = [sys.executable, str(script), f"--path={gds.resolve()}", f"--topcell={cell}",
               f"--run_dir={folder.resolve()}", "--antenna_only", "--mp=1", "--density_thr=1"]
    start = time.monotonic()
    with open(folder / "deck.out", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)

    # waited for with wait4, since it gives the CPU time of the deck and of the klayout it starts
    timed_out = False
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() - start > timeout:
            os.killpg(process.pid, signal.SIGKILL)
            pid, status, usage = os.wait4(process.pid, 0)
            timed_out = True
            break
        time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    result.wall_s = time.monotonic() - start
    result.cpu_s = usage.ru_utime + usage.ru_stime

    if timed_out:
        result.error = f"the deck did not finish within {timeout:g} s (log {folder / 'deck.out'})"
        return result
    try:
        result.markers = read_report(folder / f"{gds.stem}_{cell}_antenna.lyrdb", cell)
    except AntennaError as error:
        result.error = f"{error} (deck status {process.returncode}, log {folder / 'deck.out'})"
        return result
    if process.returncode != 0 and not result.markers:
        result.error = f"the deck ended with status {process.returncode} and no marker (log {folder / 'deck.out'})"
    return result


def check(cells, runs=RUNS, workers=WORKERS, timeout=TIMEOUT_S):
    """Results of every (name, GDS), in their order, each run in a folder of its own under runs."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, gds, name, Path(runs) / name, timeout) for name, gds in cells]
        return [future.result() for future in futures]


def report(results):
    lines = [f"{'cell':<16} {'verdict':<8} {'markers':>7} {'wall s':>7} {'CPU s':>7}"]
    for result in results:
        verdict = "pass" if result.passed else "FAIL"
        lines.append(f"{result.cell:<16} {verdict:<8} {len(result.markers):>7} "
                     f"{result.wall_s:>7.1f} {result.cpu_s:>7.1f}")
    for result in results:
        if result.error:
            lines.append(f"{result.cell}: {result.error}")
        for marker in result.markers:
            lines.append(f"{result.cell}: {marker}")
    failed = [result.cell for result in results if not result.passed]
    lines.append(f"antenna: {len(results) - len(failed)} of {len(results)} cells pass"
                 + (f", {', '.join(failed)} fail" if failed else ""))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m power_keel.antenna",
        description="The kit's antenna rules on each cell; exits 1 on a marker or on a run that cannot finish.")
    parser.add_argument("gds", nargs="*", type=Path,
                        help="GDS files, each checked on the top cell of its file's name; "
                             "without them every [[cell]] of --config that has a layout")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the runs, one a cell")
    parser.add_argument("-j", "--workers", type=int, default=WORKERS)
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds a run may take")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")

    try:
        cells = [(path.stem, path) for path in args.gds] or cells_of(args.config)
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    names = [name for name, _ in cells]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        print(f"antenna: cells {', '.join(doubled)} are named twice", file=sys.stderr)
        return 1
    results = check(cells, args.runs, args.workers, args.timeout)
    print(report(results))
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
