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
# models_fet.spice; _read_tree puts a newline before each file's first line
INCLUDE = re.compile(r"\n[ \t]*\.inc(?:lude)?[ \t]+[\"']?([^\"'\s]+)", re.IGNORECASE)
BLOCK = re.compile(r"\n[ \t]*\.(subckt|ends)\b[ \t]*([^\n]*(?:\n[ \t]*[+*][^\n]*)*)", re.IGNORECASE)
MOS_MODEL = re.compile(r"\n[ \t]*\.model[ \t]+\S+[ \t]+([np])mos\b", re.IGNORECASE)
INSTANCE = re.compile(r"\n[ \t]*x[^\n]*", re.IGNORECASE)
PLACEMENT = re.compile(r"\n[ \t]*([mx])[^\n]*(?:\n[ \t]*[+*][^\n]*)*", re.IGNORECASE)
MODEL = re.compile(r"\n[ \t]*\.model[ \t]+(\S+)[ \t]+[np]mos\b([^\n]*(?:\n[ \t]*[+*][^\n]*)*)", re.IGNORECASE)
BOUND = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", re.IGNORECASE)
SECTION = re.compile(r"^\.lib\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)

# the kit's model files set .option scale=1.0u, so a netlist's sizes are micrometres and the bins metres
BIN_SCALE = 1e6

# libs.tech folder of each model set: characterisation and the sign-off simulate the combined set, and the
# binned set of libs.tech/ngspice is read by the model comparison of atlimitarcs compare only
MODEL_SETS = {"combined": "combined", "binned": "ngspice"}


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    models: str = "combined"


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
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise CornerError(f"corner {', '.join(twice)} is named twice")
        corners = [known[name] for name in names]

    # a process that the kit lacks is the limits file's fault, so it is named here rather than in a deck
    library = combined_dir() / "sky130.lib.spice"
    for corner in corners:
        if corner.process.lower() not in _sections(library):
            raise CornerError(f"{path}: corner {corner.name}: process {corner.process!r} is not a section of "
                              f"{library}")
    return corners


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set (it must name the folder that holds sky130A)")
    if not (Path(root) / "sky130A").is_dir():
        raise CornerError(f"PDK_ROOT={root} holds no sky130A (it must name the folder that holds sky130A)")
    return Path(root)


def models_dir(models="combined"):
    if models not in MODEL_SETS:
        raise CornerError(f"unknown model set {models!r} (known: {', '.join(sorted(MODEL_SETS))})")
    return pdk_root() / "sky130A" / "libs.tech" / MODEL_SETS[models]


def combined_dir():
    return models_dir("combined")


def model_section(process, models="combined"):
    """The .param and .include lines of the kit's library section for a process, of the combined set unless
    another is named."""
    return _model_section(models_dir(models), process)


def model_files(process, models="combined"):
    """The files whose contents key a deck's results. The combined section's own files hold the models. The
    binned section's files hold little but further includes, so every file of its tree is taken."""
    if models == "combined":
        return list(model_section(process)[1])
    return [path for path, _ in _section_files(models_dir(models), process)]


@functools.cache
def _sections(library):
    try:
        text = library.read_text()
    except FileNotFoundError:
        raise CornerError(f"{library}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise CornerError(f"{library}: {getattr(error, 'strerror', None) or 'not a text file'}")
    return frozenset(name.lower() for name in SECTION.findall(text))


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
def _section_files(combined, process):
    """(path, text) of every file of a section with its includes, each include ahead of the file that names
    it, and each text with a newline in front."""
    files, seen = [], set()
    for path in _model_section(combined, process)[1]:
        _read_tree(path, files, seen)
    return tuple(files)


def _read_tree(path, files, seen):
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
        _read_tree((path.parent / match.group(1)).resolve(), files, seen)
    files.append((path, text))


def _blocks(text):
    """(header, body) of each .subckt of a file."""
    header = start = None
    for match in BLOCK.finditer(text):
        if match.group(1).lower() == "subckt":
            header, start = match.group(2), match.end()
        elif header is not None:
            yield header, text[start:match.start()]
            header = None


@functools.cache
def _mosfet_models(combined, process):
    found = {}
    for _, text in _section_files(combined, process):
        for header, body in _blocks(text):
            _add_subckt(found, header, body)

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


@dataclass(frozen=True)
class Bins:
    """The sizes that the kit's model of a device accepts, in micrometres: one (lmin, lmax, wmin, wmax) a
    bin, the width being that of one finger. An unbinned model has no bins and takes any size."""
    model: str
    path: Path
    sizes: tuple
    defaults: MappingProxyType

    def holds(self, length, width):
        return not self.sizes or any(within(length, low_l, high_l) and within(width, low_w, high_w)
                                     for low_l, high_l, low_w, high_w in self.sizes)

    def span(self):
        lengths = [value for size in self.sizes for value in size[:2]]
        widths = [value for size in self.sizes for value in size[2:]]
        return (min(lengths), max(lengths)), (min(widths), max(widths))


def within(value, low, high):
    """Whether a size lies in one bin's range of a bound."""
    # ngspice takes a bin as low <= size < high, and the slack keeps 0.15 um in the bin that starts at 1.5e-7 m
    slack = 1e-9
    return low * (1 - slack) <= value < high * (1 - slack)


def device_bins(process, name):
    """The bins of a kit MOSFET, followed from its subcircuit to the .model that it places."""
    return _device_bins(combined_dir(), process, name.lower())


@functools.cache
def _catalogue(combined, process):
    """Each subcircuit's file, header and body, and each MOSFET .model's file and bounds, in a section."""
    bodies, models = {}, {}
    for path, text in _section_files(combined, process):
        for header, body in _blocks(text):
            words = _words(_joined(header))
            if words:
                bodies.setdefault(words[0].lower(), (path, header, body))
        for match in MODEL.finditer(text):
            models.setdefault(match.group(1).lower(), (path, match.group(2)))
    return bodies, models


def _joined(text):
    """A line and its continuations as one line, comment lines left out."""
    lines = [line.strip() for line in text.strip().split("\n")]
    return " ".join([lines[0]] + [line[1:] for line in lines[1:] if line.startswith("+")])


def _places_a_transistor(line, bodies, depth=0):
    if line.lstrip()[0].lower() == "m":
        return True
    target = _positional(_words(_joined(line)))[-1].lower()
    return target in bodies and depth < 8 and any(
        _places_a_transistor(match.group(0), bodies, depth + 1) for match in PLACEMENT.finditer(bodies[target][2]))


def _defaults(header, body):
    """Numeric defaults of a subcircuit's l, w and nf, for a device line that leaves one out."""
    lines = [header] + re.findall(r"\n[ \t]*\.param\b([^\n]*(?:\n[ \t]*[+*][^\n]*)*)", body, re.IGNORECASE)
    found = {}
    for word in (word for line in lines for word in _words(_joined(line))):
        key, _, value = word.lower().partition("=")
        if key in ("l", "w", "nf") and re.fullmatch(r"[-+0-9.e]+", value):
            found.setdefault(key, float(value))
    return found


@functools.cache
def _device_bins(combined, process, name, depth=0):
    bodies, models = _catalogue(combined, process)
    if name not in bodies:
        raise CornerError(f"{combined / 'sky130.lib.spice'}: section {process} has no subcircuit {name}")
    if depth > 8:
        raise CornerError(f"{combined / 'sky130.lib.spice'}: section {process}: {name} is wrapped too deeply")
    path, header, body = bodies[name]
    defaults = _defaults(header, body)

    # the one transistor of the subcircuit must take its l, w and nf unchanged
    placements = [match.group(0) for match in PLACEMENT.finditer(body)
                  if _places_a_transistor(match.group(0), bodies)]
    if len(placements) != 1:
        raise CornerError(f"{path}: subcircuit {name} places {len(placements)} transistors, so its bins are "
                          f"not known")
    words = _words(_joined(placements[0]))
    given = dict(word.lower().partition("=")[::2] for word in words if "=" in word)
    if given.get("l") != "{l}" or given.get("w") != "{w}" or given.get("nf", "{nf}") != "{nf}":
        raise CornerError(f"{path}: subcircuit {name} does not hand its own l, w and nf to its transistor, so "
                          f"its bins are not known")
    placed = _positional(words)[-1].lower()

    # a wrapper takes the bins of the subcircuit that it places
    if placements[0].lstrip()[0].lower() == "x":
        inner = _device_bins(combined, process, placed, depth + 1)
        return Bins(inner.model, inner.path, inner.sizes, MappingProxyType({**inner.defaults, **defaults}))

    local = {match.group(1).lower(): (path, match.group(2)) for match in MODEL.finditer(body)}
    known = {**models, **local}
    if placed in known:
        return Bins(placed, known[placed][0], (), MappingProxyType(defaults))
    binned = sorted((model, entry) for model, entry in known.items()
                    if model.rpartition(".")[0] == placed and model.rpartition(".")[2].isdigit())
    if not binned:
        raise CornerError(f"{path}: subcircuit {name} places model {placed}, which its section does not define")

    # ngspice passes over a bin that lacks one of the four bounds
    sizes = []
    for model, (model_path, text) in binned:
        bounds = {key.lower(): value for key, value in BOUND.findall(_joined(text))}
        if len(bounds) == 4:
            try:
                sizes.append(tuple(float(f"{float(bounds[key]) * BIN_SCALE:.12g}")
                                   for key in ("lmin", "lmax", "wmin", "wmax")))
            except ValueError:
                raise CornerError(f"{model_path}: model {model} has a bound that is not a number")
    if not sizes:
        raise CornerError(f"{binned[0][1][0]}: no bin of model {placed} gives lmin, lmax, wmin and wmax")
    return Bins(placed, binned[0][1][0], tuple(sizes), MappingProxyType(defaults))
