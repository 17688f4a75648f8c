import functools
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/atlimitarcs.limits.toml")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load(path=LIMITS, names=None):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such limits file")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}")
    if data.get("kit") != "sky130":
        raise CornerError(f"{path}: kit {data.get('kit')!r} is not sky130")
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry!r}: {error}")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path}: no corners")
    if names:
        known = {corner.name: corner for corner in corners}
        missing = [name for name in names if name not in known]
        if missing:
            raise CornerError(f"{path}: unknown corner {', '.join(missing)}")
        corners = [known[name] for name in names]
    return corners


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    return Path(root)


def combined_dir():
    return pdk_root() / "sky130A" / "libs.tech" / "combined"


@functools.cache
def model_section(process):
    """The .param and .include lines of the kit's combined library section for a process."""
    library = combined_dir() / "sky130.lib.spice"
    try:
        text = library.read_text()
    except FileNotFoundError:
        raise CornerError(f"{library}: no such file")
    match = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CornerError(f"{library}: no section {process!r}")
    params, includes = [], []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".param":
            params.append(line.strip())
        elif words[0].lower() == ".include":
            includes.append((library.parent / words[1].strip("\"'")).resolve())
        else:
            raise CornerError(f"{library}: unexpected line in section {process}: {line.strip()}")
    return tuple(params), tuple(includes)
