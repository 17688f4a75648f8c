import functools
import os
import re
import tomllib
from dataclasses import dataclass
from itertools import takewhile
from pathlib import Path
from types import MappingProxyType

LIMITS = Path("signoff/atlimitarcs.limits.toml")

# anchor on a newline, not on ^ with MULTILINE, which is several times slower on the 2 MB
# models_fet.spice; _subckts puts a newline before each file's first line
INCLUDE = re.compile(r"\n[ \t]*\.inc(?:lude)?[ \t]+[\"']?([^\"'\s]+)", re.IGNORECASE)
BLOCK = re.compile(r"\n[ \t]*\.(subckt|ends)\b[ \t]*([^\n]*(?:\n[ \t]*[+*][^\n]*)*)", re.IGNORECASE)
MOS_MODEL = re.compile(r"\n[ \t]*\.model[ \t]+\S+[ \t]+([np])mos\b", re.IGNORECASE)
INSTANCE = re.compile(r"\n[ \t]*x[^\n]*", re.IGNORECASE)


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


def model_section(process):
    """The .param and .include lines of the kit's combined library section for a process."""
    return _model_section(combined_dir(), process)


@functools.cache
def _model_section(combined, process):
    library = combined / "sky130.lib.spice"
    try:
        text = library.read_text()
    except FileNotFoundError:
        raise CornerError(f"{library}: no such file")
    except OSError as error:
        raise CornerError(f"{library}: {error.strerror}")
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


def mosfet_models(process):
    """Lower-case names of the 4-terminal MOSFET subcircuits of a section, each mapped to "n" or "p"."""
    return _mosfet_models(combined_dir(), process)


@functools.cache
def _mosfet_models(combined, process):
    found, seen = {}, set()
    for path in _model_section(combined, process)[1]:
        _subckts(path, found, seen)

    kinds = {name: kind for name, (_, kind, _) in found.items() if kind}

    # wrappers such as nfet_g5v0d16v0 hold no .model and take the kind of the subcircuit they place
    changed = True
    while changed:
        changed = False
        for name, (_, _, placed) in found.items():
            inherited = {kinds[other] for other in placed if other in kinds}
            if name not in kinds and len(inherited) == 1:
                kinds[name] = inherited.pop()
                changed = True

    # the kit builds some capacitors on a MOSFET model, so keep only subcircuits named as fets of their kind
    mosfets = {name: kind for name, kind in kinds.items() if found[name][0] == 4 and f"{kind}fet" in name}
    if not mosfets:
        raise CornerError(f"{combined / 'sky130.lib.spice'}: section {process} defines no 4-terminal MOSFET")
    return MappingProxyType(mosfets)


def _words(text):
    return re.sub(r"\s*=\s*", "=", text).split()


def _positional(words):
    return list(takewhile(lambda word: "=" not in word and word.lower() != "params:", words))


def _subckts(path, found, seen):
    if path in seen:
        return
    seen.add(path)
    try:
        text = "\n" + path.read_text()
    except OSError as error:
        raise CornerError(f"{path}: {error.strerror}")
    except UnicodeDecodeError:
        raise CornerError(f"{path}: not a text file")

    for match in INCLUDE.finditer(text):
        _subckts((path.parent / match.group(1)).resolve(), found, seen)

    header = start = None
    for match in BLOCK.finditer(text):
        if match.group(1).lower() == "subckt":
            header, start = match.group(2), match.end()
        elif header is not None:
            _add_subckt(found, header, text[start:match.start()])
            header = None


def _add_subckt(found, header, body):
    first, *rest = header.split("\n")
    words = _words(" ".join([first] + [line.strip()[1:] for line in rest if line.strip().startswith("+")]))
    if not words:
        return
    pins = _positional(words[1:])
    model = MOS_MODEL.search(body)
    placed = []
    if model is None:
        instances = map(_positional, map(_words, INSTANCE.findall(body)))
        placed = [instance[-1].lower() for instance in instances if instance]
    found.setdefault(words[0].lower(), (len(pins), model.group(1).lower() if model else None, placed))
