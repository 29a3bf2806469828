"""Small ngspice runs on the IHP SG13G2 models, one run folder and one thread each."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .layout.tech import KIT

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(Error\b|.*\bfailed!)")
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise SpiceError(f"no ngspice set-up of {KIT} under {path}")
    return path


def run(deck, names, folder=None, seed=None):
    """Run a deck in batch mode and return the printed values of names.

    The deck's control block prints each figure as 'name = value'. A missing
    figure, a figure printed twice or a failed run raises SpiceError.
    """
    setup = kit_root()
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="keel_spice_")) if own else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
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
    if own:
        shutil.rmtree(folder)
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


def bench_deck(bench, includes, libs=(("cornerRES.lib", "res_typ"), ("cornerHBT.lib", "hbt_typ"))):
    """A bench deck with the kit's corner libraries and our netlists put in after its title line.

    A relative .include of the bench (such as the control lines beside it) is made
    absolute, because the deck runs in a folder of its own, as signoff reads it in.
    """
    folder = Path(bench).resolve().parent
    text = INCLUDE.sub(lambda match: match.group(1) + str(folder / match.group(2)), Path(bench).read_text())
    title, _, body = text.partition("\n")
    head = [f".lib {name} {section}" for name, section in libs]
    head += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join([title, OPTIONS, *head, body])
