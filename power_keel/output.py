"""Input and output files of the commands: every output checked before the first is written, each written whole."""

import os
import re
import tempfile
from pathlib import Path


class OutputError(ValueError):
    pass


# a cell name that SPICE reads as one token and that GDSII allows (at most 32 characters)
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]{0,31}")


def _nearest_existing(path):
    for place in (path, *path.parents):
        if place.exists():
            return place
    return Path(".")


def _writable(option, path, folder):
    existing = _nearest_existing(folder)
    if not existing.is_dir():
        raise OutputError(f"{option} {path}: {existing} is a file, not a folder; give a path in a folder")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise OutputError(f"{option} {path}: the folder {existing} is not writable")


def check_file(option, path):
    """path as a file that can be written, or an OutputError that names the option."""
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"{option} {path} is a folder; give the name of a file")
    _writable(option, path, path.parent)
    return path


def check_folder(option, path):
    """path as a folder that exists or can be made, or an OutputError that names the option."""
    path = Path(path)
    _writable(option, path, path)
    return path


def check_distinct(named):
    """Refuse the same file given for two outputs; named holds (option, path) pairs."""
    seen = {}
    for option, path in named:
        key = Path(os.path.abspath(path))
        if key in seen:
            first, first_path = seen[key]
            raise OutputError(f"{first} {first_path} and {option} {path} are the same file; "
                              f"give each output a path of its own")
        seen[key] = (option, path)


def check_cell(option, name):
    if not CELL_NAME.fullmatch(name):
        raise OutputError(f"{option} {name!r} is not a cell name; use a letter followed by up to 31 letters, "
                          f"digits or underscores")
    return name


def check_source(option, path):
    """path as a file that exists and is not a folder."""
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"{option} {path} is a folder, not a file")
    if not path.is_file():
        raise OutputError(f"{option} {path} does not exist")
    return path


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def _stage(path, content):
    """Temporary file beside path holding content (text, or content(name) writes it)."""
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=path.suffix)
    except OSError as error:
        raise OutputError(f"cannot write {path}: {error.strerror}") from None
    os.close(handle)
    try:
        if isinstance(content, str):
            Path(name).write_text(content)
        else:
            content(name)
        os.chmod(name, 0o666 & ~_umask())
    except BaseException:
        Path(name).unlink(missing_ok=True)
        raise
    return name


def write_all(outputs):
    """Write every (path, content) whole, the old files replaced only once every new one is made.

    Each temporary file sits in the folder of its output, so the renames
    replace the old files at once and a failure before them leaves all of
    them as they were. The suffix is the output's, because klayout picks the
    format of a layout from it.
    """
    staged = []
    try:
        for path, content in outputs:
            path = Path(path)
            staged.append((_stage(path, content), path))
        for name, path in staged:
            os.replace(name, path)
    except BaseException:
        for name, _ in staged:
            Path(name).unlink(missing_ok=True)
        raise
    return [path for _, path in staged]


def write_whole(path, content):
    """Write text, or call content(name) to write a file, under a temporary name and rename it."""
    return write_all([(path, content)])[0]
