"""Output files of the commands: checked before the first is written, each written whole."""

import os
import tempfile
from pathlib import Path


class OutputError(ValueError):
    pass


def _nearest_existing(path):
    for place in (path, *path.parents):
        if place.exists():
            return place
    return Path(".")


def check_file(option, path):
    """path as a file that can be written, or an OutputError that names the option."""
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"{option} {path} is a folder; give the name of a file")
    existing = _nearest_existing(path.parent)
    if not existing.is_dir():
        raise OutputError(f"{option} {path}: {existing} is a file, not a folder; give a path in a folder")
    return path


def check_folder(option, path):
    """path as a folder that exists or can be made, or an OutputError that names the option."""
    path = Path(path)
    existing = _nearest_existing(path)
    if not existing.is_dir():
        raise OutputError(f"{option} {path}: {existing} is a file, not a folder; give a folder")
    return path


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def write_whole(path, content):
    """Write text, or call content(name) to write a file, under a temporary name and rename it.

    The temporary file sits in the same folder, so the rename replaces the old
    file at once and a failure leaves it as it was. Its suffix is the output's,
    because klayout picks the format of a layout from it.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=path.suffix)
    os.close(handle)
    try:
        if isinstance(content, str):
            Path(name).write_text(content)
        else:
            content(name)
        os.chmod(name, 0o666 & ~_umask())
        os.replace(name, path)
    except BaseException:
        Path(name).unlink(missing_ok=True)
        raise
    return path
