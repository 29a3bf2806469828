"""Small ngspice runs on the IHP SG13G2 models, one run folder and one thread each."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

from .layout.tech import KIT

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(Error\b|.*\bfailed!)")
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")
SECTION = re.compile(r"^\.LIB\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# run folders that we make ourselves are removed after the run unless this is set
KEEP_RUNS = "POWER_KEEL_KEEP_RUNS"


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise SpiceError(f"PDK_ROOT is not set or empty; set it to the folder that holds {KIT}")
    path = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise SpiceError(f"no ngspice set-up of {KIT} under {path}; set PDK_ROOT to the folder that holds {KIT}")
    return path


def sections(library):
    """Section names of one of the kit's corner libraries, such as cornerHBT.lib."""
    path = kit_root() / "models" / library
    try:
        return SECTION.findall(path.read_text())
    except FileNotFoundError:
        raise SpiceError(f"the kit has no {path}; set PDK_ROOT to the folder that holds {KIT}") from None


def check_section(library, section, option=None):
    """section, or a SpiceError that names the option and the sections there are."""
    found = sections(library)
    if section not in found:
        plain = sorted(name for name in found if not name.endswith(("_mismatch", "_stat")))
        where = f"{option} {section}" if option else section
        raise SpiceError(f"{where}: {library} of {KIT} has no section {section}; choose one of {', '.join(plain)}")
    return section


def keep_runs():
    return os.environ.get(KEEP_RUNS, "").strip() not in ("", "0")


@contextmanager
def run_folder(prefix, folder=None):
    """The given folder, or a new one of our own in the system's temporary folder.

    Our own folder is removed afterwards unless POWER_KEEL_KEEP_RUNS is set. An
    error raised inside then says whether its folder was kept.
    """
    if folder is not None:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        yield folder
        return
    folder = Path(tempfile.mkdtemp(prefix=prefix))
    keep = keep_runs()
    try:
        yield folder
    except Exception as error:
        note = (f"run folder {folder} kept" if keep
                else f"run folder removed; set {KEEP_RUNS}=1 to keep it")
        error.args = (f"{error} ({note})", *error.args[1:])
        raise
    finally:
        if not keep:
            shutil.rmtree(folder, ignore_errors=True)


def run(deck, names, folder=None, seed=None):
    """Run a deck in batch mode and return the printed values of names.

    The deck's control block prints each figure as 'name = value'. A missing
    figure, a figure printed twice or a failed run raises SpiceError.
    """
    setup = kit_root()
    with run_folder("keel_spice_", folder) as place:
        return _run(setup, deck, names, place, seed)


def _run(setup, deck, names, folder, seed):
    shutil.copy(setup / ".spiceinit", folder / ".spiceinit")
    if seed is not None:
        # agauss draws while the deck is read; a 'set rndseed' in .spiceinit did not
        # repeat its draws in ngspice 45, the option line does
        title, _, body = deck.partition("\n")
        deck = f"{title}\n.option seed={int(seed)}\n{body}"
    (folder / "deck.sp").write_text(deck)

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed with status {result.returncode} in {folder}")

    # a failed measure leaves the figures that use it at stale values, and
    # ngspice still exits 0, so its error lines void the run
    for line in (result.stdout + result.stderr).splitlines():
        if ERROR.match(line):
            raise SpiceError(f"ngspice reported '{line.strip()}' in {folder}")

    found = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SpiceError(f"{match.group(1)} is printed twice in {folder}")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)} in {folder}")
    return found


def unit_vbe_deck(current, temp, hbt="hbt_typ"):
    """One npn13G2 unit, diode-connected, fed with current at temp (C)."""
    return f"""npn13G2 unit Vbe at {current} A and {temp} C, {hbt}
.lib cornerHBT.lib {hbt}
.temp {temp}
.option numdgt=8
Xq c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ic 0 c {current}
.control
set num_threads=1
op
let vbe = v(c)
print vbe
.endc
.end
"""


# 1e12 ohm from every node to ground, a few pA at most: without it the operating
# point of keel_iref at 125 C failed to converge in some designs, with gmin and
# source stepping failing on the npn13G2 units
OPTIONS = ".option rshunt=1e12"

INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PROJECT_ROOT = re.compile(r"\$ROOT\b|\$\{ROOT\}")


def bench_deck(bench, includes, libs=(("cornerRES.lib", "res_typ"), ("cornerHBT.lib", "hbt_typ")), root=None):
    """A bench deck with the kit's corner libraries and our netlists put in after its title line.

    A relative .include of the bench (such as the control lines beside it) is made
    absolute, because the deck runs in a folder of its own, as signoff reads it in.
    $ROOT is the project's root, by default the folder above the bench's own.
    """
    folder = Path(bench).resolve().parent
    root = folder.parent if root is None else Path(root).resolve()

    # a missing include named before the run
    def absolute(match):
        path = folder / match.group(2)
        if not path.is_file():
            raise SpiceError(f"{bench}: the included file {path} does not exist")
        return match.group(1) + str(path)

    text = INCLUDE.sub(absolute, PROJECT_ROOT.sub(str(root), Path(bench).read_text()))
    title, _, body = text.partition("\n")
    head = [f".lib {name} {section}" for name, section in libs]
    head += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join([title, OPTIONS, *head, body])


def signoff_inputs():
    """Netlist, model header, run folder, supply and temperature that signoff gives a command bench."""
    try:
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
        folder = os.environ["SIGNOFF_DIR"]
        return netlist, header, folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SpiceError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise SpiceError(str(error)) from None


def command_bench(name, measure, figures, errors=(), corner=True):
    """One run of a command bench at what signoff sets, as an exit status.

    measure takes the netlist, the model headers, the run folder, the corner (None without corner),
    the supply and the temperature, and returns the figures, which are printed only when all of them
    are there.
    """
    try:
        netlist, header, folder, vdd, temp = signoff_inputs()
        where = os.environ["SIGNOFF_CORNER"] if corner else None
    except KeyError as missing:
        print(f"{name}: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    except SpiceError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2

    try:
        found = measure(netlist, [header], folder, where, vdd, temp)
    except (SpiceError, OSError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for figure in figures:
        print(f"{figure} = {found[figure]:.7g}")
    return 0
