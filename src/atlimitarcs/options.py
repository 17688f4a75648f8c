import math
import tempfile
from pathlib import Path

from . import limits


class UsageError(Exception):
    pass


# names

def names(text):
    """A comma-separated list, as --cells and --corners take it."""
    return [name.strip() for name in text.split(",") if name.strip()]


def chosen(values, option, what):
    """A list of cells or corners that names at least one, each once."""
    if not values:
        raise UsageError(f"no {what} was named ({option} is empty)")
    twice = sorted({value for value in values if values.count(value) > 1})
    if twice:
        raise UsageError(f"{option} names {', '.join(twice)} twice")
    return values


# numbers

def jobs(value):
    if value is not None and value < 1:
        raise UsageError(f"--jobs must be at least 1, not {value}")
    return value


def scheduler_option(parser):
    parser.add_argument("--scheduler", default=None, metavar="ADDRESS",
                        help="run the decks on the workers of the Dask scheduler at ADDRESS (tcp://HOST:8786)")


def scheduler(args):
    """--scheduler, which leaves the count of runs at once to the cluster's workers."""
    if args.scheduler is not None and args.jobs is not None:
        raise UsageError("--jobs and --scheduler exclude each other: the scheduler's workers set the runs at once")
    return args.scheduler


def positive(value, option):
    if value is not None and not (value > 0 and math.isfinite(value)):
        raise UsageError(f"{option} must be a positive number, not {value:g}")
    return value


def budget_options(parser):
    parser.add_argument("--period", type=float, default=limits.DEFAULT_PERIOD * 1e9,
                        help="clock period T in ns, whose 0.9 sets the time limit (default %(default)g)")
    parser.add_argument("--current-density", type=float, default=limits.DEFAULT_CURRENT_DENSITY * 1e3 / 1e6,
                        help="RMS current density J per unit wire width in mA/um (default %(default)g)")
    parser.add_argument("--wire-width", type=float, default=limits.DEFAULT_WIRE_WIDTH * 1e6,
                        help="wire width w in um, so the current limit is J w (default %(default)g)")


def budget(args):
    for name in ("period", "current_density", "wire_width"):
        value = getattr(args, name)
        if not value > 0 or value == float("inf"):
            raise UsageError(f"--{name.replace('_', '-')} must be a positive number, not {value}")
    return limits.Budget(args.period * 1e-9, args.current_density * 1e-3 / 1e-6, args.wire_width * 1e-6)


# folders and files

def _blocking(path):
    """The first part of a path that exists and is not a folder."""
    for part in [*reversed(path.parents), path]:
        if part.exists() and not part.is_dir():
            return part
    return None


def _reason(error, path):
    if isinstance(error, (FileExistsError, NotADirectoryError)) and _blocking(path) is not None:
        return f"{_blocking(path)} is a file, not a folder"
    return error.strerror or str(error)


def _unwritable(folder):
    """Why a folder cannot be made or written, or None. A file is written there, so a folder that cannot be
    written stops a command before its first simulation."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        return _reason(error, folder)
    return None


def writable(folder, what):
    folder = Path(folder)
    reason = _unwritable(folder)
    if reason:
        raise UsageError(f"{what} {folder} cannot be written: {reason}")
    return folder


def writable_file(path, what):
    path = Path(path)
    reason = "it is a folder" if path.is_dir() else _unwritable(path.parent)
    if reason:
        raise UsageError(f"{what} {path} cannot be written: {reason}")
    return path


def pool_folders(pool):
    writable(pool.cache, "the cache folder")
    writable(pool.run_root, "the run folder")


def file_error(error):
    """One line for an OSError that a command did not foresee."""
    where = error.filename if error.filename is not None else "a file"
    return f"{where}: {error.strerror or error}"
