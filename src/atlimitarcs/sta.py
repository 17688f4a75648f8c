import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty, limits, spef
from . import options as options_module

SCRIPT = Path(__file__).resolve().parents[2] / "flows" / "sta.tcl"
DONE = "sta flow done"
PROBLEM = re.compile(r"\b(error|warning)\b", re.IGNORECASE)
DRIVERS = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
ANNOTATED_ROW = re.compile(r"^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)"
                           r"\s+(\d+)\s+(\d+)\s+(\d+)$")
UNANNOTATED_ARC = re.compile(r"^delay\s+(\S+)/(\S+)\s+->\s+(\S+)/(\S+)$")
SDF_CONDITION = re.compile(r"^\s*(\w+)\s*==\s*1'b([01])\s*$")
SDF_NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
# the sdf holds four digits in ns and the probe prints four, so a kept value differs by rounding alone
PROBE_TOLERANCE = 0.0002


class StaError(Exception):
    pass


@dataclass
class Result:
    output: str
    report: str
    annotated: dict
    probe: dict = field(default_factory=dict)


def _check_inputs(paths):
    for label, path in paths.items():
        if not Path(path).is_file():
            raise StaError(f"{path}: no such {label}")


def _run(script, environment, timeout):
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise StaError("sta is not on PATH")
    except subprocess.TimeoutExpired:
        raise StaError(f"sta did not finish in {timeout:g} s")
    return done.stdout + ("\n" + done.stderr if done.stderr else ""), done.returncode


def three_state_pins(liberty_path, cells):
    """{cell: {(enable pin, output pin)}} of the tri-state outputs of the named cells."""
    library = liberty.parse(Path(liberty_path).read_text(), liberty_path)
    found = {}
    for group in library.get_groups("cell"):
        name = str(group.args[0]).strip('"')
        if name not in cells:
            continue
        for pin in group.get_groups("pin"):
            expression = pin.get("three_state")
            if expression is None:
                continue
            output = str(pin.args[0]).strip('"')
            for enable in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", str(expression).strip('"')):
                found.setdefault(name, set()).add((enable, output))
    return found


def _drivers(lines):
    found = {}
    for line in lines:
        match = DRIVERS.match(line.strip())
        if match:
            found[match.group(2)] = int(match.group(1))
    if set(found) != {"unannotated", "partially unannotated"}:
        raise StaError("the parasitic annotation report is missing")
    if any(found.values()):
        raise StaError(f"drivers without parasitics from the spef: {found}")


def _annotated(lines, tri_state):
    found = {}
    for line in lines:
        match = ANNOTATED_ROW.match(line.strip())
        if match:
            found[match.group(1)] = tuple(int(value) for value in match.group(2, 3, 4))
    if len(found) != 4:
        raise StaError("the annotated delay report is missing")
    for name, (total, done, left) in found.items():
        if done + left != total:
            raise StaError(f"the annotated delay report does not add up for {name}: {total} {done} {left}")
        if name != "cell arcs" and left:
            raise StaError(f"{left} {name} are not annotated from the sdf")
    if found["cell arcs"][1] == 0:
        raise StaError("no cell arc is annotated from the sdf")

    # the sdf that OpenSTA writes carries no tri-state disable arcs, so those keep their calculated delays:
    # two arcs, from high and from low to high impedance, for each enable pin and output
    listed = []
    stripped = [line.strip() for line in lines]
    if "Unannotated Arcs" in stripped:
        for line in lines[stripped.index("Unannotated Arcs") + 1:]:
            if line.strip() in ("", "path report"):
                break
            match = UNANNOTATED_ARC.match(line.strip())
            if match is None:
                raise StaError(f"cannot read the unannotated arc line {line.strip()!r}")
            listed.append(match.groups())
    if len(listed) != found["cell arcs"][2]:
        raise StaError(f"{found['cell arcs'][2]} cell arcs are not annotated but {len(listed)} are listed")
    for (instance, enable, other, pin), count in Counter(listed).items():
        if other != instance or (enable, pin) not in tri_state(instance) or count > 2:
            raise StaError(f"arc {instance}/{enable} -> {other}/{pin} is not annotated from the sdf")
    return found


def _path_report(lines):
    stripped = [line.strip() for line in lines]
    if "path report" not in stripped:
        raise StaError("the path report is missing")
    after = stripped.index("path report") + 1
    last = stripped.index("path report done") if "path report done" in stripped[after:] else len(lines)
    start = next((index for index in range(after, last) if stripped[index].startswith("Startpoint:")), None)
    end = next((index for index in range(after, last)
                if stripped[index].endswith(("slack (MET)", "slack (VIOLATED)"))), None)
    if start is None or end is None or end < start:
        raise StaError("the path report has no path from a startpoint to a slack")
    body = lines[start:end + 1]
    for label in ("Endpoint:", "data arrival time", "data required time"):
        if not any(label in line for line in body):
            raise StaError(f"the path report has no '{label}' line")
    return "\n".join(body) + "\n"


# sdf entries

@dataclass
class Group:
    start: int
    end: int
    words: list
    children: list


def sdf_tree(text, path="sdf"):
    """The parenthesised groups of an sdf, each with its own words and the groups inside it."""
    stack = [Group(0, len(text), [], [])]
    for match in re.finditer(r'"[^"]*"|[()]|[^\s()"]+', text):
        token = match.group()
        if token == "(":
            stack.append(Group(match.start(), None, [], []))
        elif token == ")":
            if len(stack) == 1:
                raise StaError(f"{path}: a ')' at line {text.count(chr(10), 0, match.start()) + 1} closes nothing")
            group = stack.pop()
            group.end = match.end()
            stack[-1].children.append(group)
        else:
            stack[-1].words.append(token)
    if len(stack) != 1:
        raise StaError(f"{path}: {len(stack) - 1} groups are not closed")
    return stack[0]


def _walk(group, keyword):
    for child in group.children:
        if child.words and child.words[0] == keyword:
            yield child
        yield from _walk(child, keyword)


def _iopath(entry):
    """The IOPATH group of an entry, plain or under a COND, with its key (ports and edges) and values."""
    if entry.words and entry.words[0] == "COND":
        inner = [child for child in entry.children if child.words and child.words[0] == "IOPATH"]
        if len(inner) != 1:
            return None
        entry = inner[0]
    elif not entry.words or entry.words[0] != "IOPATH":
        return None
    edges = tuple(" ".join(child.words) for child in entry.children
                  if child.words and child.words[0] in ("posedge", "negedge"))
    values = [child for child in entry.children if not (child.words and child.words[0] in ("posedge", "negedge"))]
    return (tuple(entry.words[1:]), edges), values


def _numbers(text, groups):
    return [float(number) for group in groups for number in SDF_NUMBER.findall(text[group.start:group.end])]


def _delay_blocks(tree):
    for keyword in ("ABSOLUTE", "INCREMENT"):
        yield from _walk(tree, keyword)


def unconditional_first(text, path="sdf"):
    """The sdf with every unconditional IOPATH moved ahead of the COND entries of the same ports, so that a
    reader that lets a later entry override an earlier one keeps the values of each state."""
    tree = sdf_tree(text, path)
    edits = []
    for block in _delay_blocks(tree):
        entries = block.children
        if not entries:
            continue
        first = text.rfind("\n", block.start, entries[0].start)
        if first < 0 or text[first:entries[0].start].strip():
            raise StaError(f"{path}: the delays at line {text.count(chr(10), 0, block.start) + 1} do not start "
                           f"on a line of their own")
        bounds = [first] + [entry.end for entry in entries]
        chunks = [text[bounds[k]:entries[k].end] for k in range(len(entries))]
        if any(text[bounds[k]:entries[k].start].strip() for k in range(len(entries))):
            raise StaError(f"{path}: text between the delays at line {text.count(chr(10), 0, block.start) + 1}")

        order = list(range(len(entries)))
        keys = [_iopath(entry) for entry in entries]
        for index, entry in enumerate(entries):
            if entry.words[0] != "IOPATH" or keys[index] is None:
                continue
            conditional = [position for position, other in enumerate(order)
                           if entries[other].words[0] == "COND" and keys[other] is not None
                           and keys[other][0] == keys[index][0]]
            here = order.index(index)
            if conditional and conditional[0] < here:
                order.insert(conditional[0], order.pop(here))
        if order != sorted(order):
            edits.append((first, entries[-1].end, "".join(chunks[k] for k in order)))

    for begin, finish, replacement in sorted(edits, reverse=True):
        text = text[:begin] + replacement + text[finish:]
    return text


def _condition(words):
    """{pin: level} of a COND that is a conjunction of pins at 1'b0 or 1'b1, else None."""
    sides = {}
    for part in " ".join(words[1:]).split("&&"):
        match = SDF_CONDITION.match(part)
        if match is None or match.group(1) in sides:
            return None
        sides[match.group(1)] = int(match.group(2))
    return sides


def conditional_probe(text, path="sdf"):
    """The COND entry whose values differ most from the unconditional IOPATH of the same ports: its instance,
    ports, side levels and the largest difference in ns; None if no such pair differs beyond rounding."""
    tree = sdf_tree(text, path)
    chosen = None
    for cell in _walk(tree, "CELL"):
        names = [child.words for child in cell.children if child.words and child.words[0] == "INSTANCE"]
        if len(names) != 1 or len(names[0]) != 2:
            continue
        instance = names[0][1]
        for block in _delay_blocks(cell):
            plain = {}
            for entry in block.children:
                found = _iopath(entry)
                if entry.words[0] == "IOPATH" and found is not None:
                    plain.setdefault(found[0], _numbers(text, found[1]))
            for entry in block.children:
                found = _iopath(entry)
                if entry.words[0] != "COND" or found is None or found[0] not in plain:
                    continue
                sides = _condition(entry.words)
                (ports, edges), values = found
                if sides is None or edges or len(ports) != 2 or set(sides) & set(ports):
                    continue
                values = _numbers(text, values)
                if len(values) != len(plain[found[0]]):
                    continue
                difference = max(abs(a - b) for a, b in zip(values, plain[found[0]]))
                if chosen is None or difference > chosen["difference"]:
                    chosen = {"instance": instance, "from": ports[0], "to": ports[1], "sides": sides,
                              "condition": " ".join(entry.words[1:]), "difference": difference}
    if chosen is None or chosen["difference"] <= PROBE_TOLERANCE:
        return None
    return chosen


def probe_setting(probe):
    instance = probe["instance"]
    words = [f"{instance}/{probe['from']}", f"{instance}/{probe['to']}"]
    for pin, level in probe["sides"].items():
        words += [f"{instance}/{pin}", str(level)]
    return " ".join(words)


def probe_delays(lines, when, probe):
    """The delays of the probed arc, rise and fall at its output, from the report after 'probe WHEN EDGE'."""
    pin = f"{probe['instance']}/{probe['to']}"
    row = re.compile(rf"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+{re.escape(pin)}\s+\(")
    stripped = [line.strip() for line in lines]
    found = {}
    for edge, mark in (("rise", "^"), ("fall", "v")):
        title = f"probe {when} {edge}"
        if title not in stripped:
            raise StaError(f"the output has no '{title}' report")
        after = stripped.index(title) + 1
        for line in lines[after:]:
            if line.strip().startswith("probe "):
                break
            match = row.match(line)
            if match and match.group(3) == mark:
                found[edge] = float(match.group(1))
                break
        else:
            raise StaError(f"the probe {when} the sdf found no {edge} at {pin} through {probe['instance']}/"
                           f"{probe['from']} under {probe['condition']}")
    return found


def kept(before, after):
    return all(abs(before[edge] - after[edge]) <= PROBE_TOLERANCE for edge in ("rise", "fall"))


# runs

def _checked(output, code):
    lines = output.splitlines()
    problems = [line.strip() for line in lines if PROBLEM.search(line)]
    if problems:
        raise StaError("sta printed:\n  " + "\n  ".join(problems))
    if code != 0:
        raise StaError(f"sta exited with {code}")
    if DONE not in [line.strip() for line in lines]:
        raise StaError(f"sta stopped before the end of its script (no '{DONE}' line)")
    return lines


def run_sta(liberty_path, netlist, spef_path, sdf, design="adder_bus", period=limits.DEFAULT_PERIOD * 1e9,
            input_transition=0.1, load=0.01, script=SCRIPT, timeout=600.0, log=None):
    """OpenSTA writes the sdf (OPENSTA_NAME beside it), reads it back and reports the worst path. One
    conditional arc is timed before and after the read; where OpenSTA's order loses its state value, the
    sdf is written again with each unconditional entry ahead of its COND entries and read back once more."""
    _check_inputs({"Liberty file": liberty_path, "netlist": netlist, "spef": spef_path, "sta script": script})
    for name, value in (("period", period), ("input transition", input_transition), ("load", load),
                        ("timeout", timeout)):
        if not 0 < value < float("inf"):
            raise StaError(f"the {name} must be a positive number, not {value}")

    netlist_cells = {name: cell for name, cell, _ in spef.read_netlist(netlist, design).instances}
    try:
        tri_states = three_state_pins(liberty_path, set(netlist_cells.values()))
    except (OSError, UnicodeDecodeError) as error:
        raise StaError(f"{liberty_path}: cannot be read ({error})")
    except liberty.LibertyError as error:
        raise StaError(str(error))

    sdf = Path(sdf)
    written = opensta_sdf(sdf)
    sdf.parent.mkdir(parents=True, exist_ok=True)
    base = dict(os.environ, STA_LIBERTY=str(liberty_path), STA_NETLIST=str(netlist), STA_DESIGN=design,
                STA_SPEF=str(spef_path), STA_PERIOD=f"{period:g}", STA_INPUT_TRANSITION=f"{input_transition:g}",
                STA_LOAD=f"{load:g}", STA_WRITE_SDF="", STA_READ_SDF="", STA_PROBE="")
    outputs = []

    def run(**settings):
        output, code = _run(script, dict(base, **settings), timeout)
        outputs.append(output)
        if log is not None:
            Path(log).parent.mkdir(parents=True, exist_ok=True)
            Path(log).write_text("\n".join(outputs))
        return output, _checked(output, code)

    # opensta's own sdf, then the conditional arc before and after reading it back
    run(STA_WRITE_SDF=str(written))
    if not written.is_file():
        raise StaError(f"sta wrote no sdf to {written}")
    text = written.read_text()
    probe = conditional_probe(text, written)
    setting = probe_setting(probe) if probe else ""
    output, lines = run(STA_READ_SDF=str(written), STA_PROBE=setting)
    found = {}
    if probe:
        found = {"arc": probe, "before": probe_delays(lines, "before", probe),
                 "opensta_order": probe_delays(lines, "after", probe), "reordered": False}

        # opensta reads its own sdf with the unconditional entry last, which overrides every state
        if not kept(found["before"], found["opensta_order"]):
            sdf.write_text(unconditional_first(text, written))
            output, lines = run(STA_READ_SDF=str(sdf), STA_PROBE=setting)
            found["reordered"] = True
            found["after"] = probe_delays(lines, "after", probe)
            if not kept(probe_delays(lines, "before", probe), found["after"]):
                raise StaError(f"the sdf loses the state value of {probe['instance']} {probe['from']}->"
                               f"{probe['to']} under {probe['condition']} even with the unconditional entry "
                               f"first: {found['before']} before reading it, {found['after']} after")
        else:
            found["after"] = found["opensta_order"]
    if not found.get("reordered"):
        shutil.copyfile(written, sdf)

    _drivers(lines)
    annotated = _annotated(lines, lambda instance: tri_states.get(netlist_cells.get(instance), set()))
    return Result("\n".join(outputs), _path_report(lines), annotated, found)


def opensta_sdf(sdf):
    """Where OpenSTA's own sdf is kept beside the one that the flow reads back."""
    sdf = Path(sdf)
    return sdf.with_name(f"{sdf.stem}.opensta{sdf.suffix}")


def parser():
    parser = argparse.ArgumentParser(prog="atlimitarcs sta",
                                     description="time a gate netlist with its spef in OpenSTA, through the sdf "
                                                 "that OpenSTA writes and reads back")
    parser.add_argument("netlist", type=Path, help="gate netlist (Verilog)")
    parser.add_argument("--liberty", type=Path, required=True)
    parser.add_argument("--spef", type=Path, required=True)
    parser.add_argument("--sdf", type=Path, required=True,
                        help="sdf to write and read back; OpenSTA's own order is kept as NAME.opensta.sdf")
    parser.add_argument("--log", type=Path, default=None, help="file for the whole output of sta")
    parser.add_argument("--design", default="adder_bus", help="module name (default %(default)s)")
    parser.add_argument("--period", type=float, default=limits.DEFAULT_PERIOD * 1e9,
                        help="period of the virtual clock in ns (default %(default)g)")
    parser.add_argument("--input-transition", type=float, default=0.1, help="in ns (default %(default)g)")
    parser.add_argument("--load", type=float, default=0.01, help="on each output in pF (default %(default)g)")
    parser.add_argument("--script", type=Path, default=SCRIPT)
    parser.add_argument("--timeout", type=float, default=600.0, help="in s (default %(default)g)")
    return parser


def run(argv):
    try:
        options = parser().parse_args(argv)
    except SystemExit as error:
        return error.code
    try:
        options_module.writable_file(options.sdf, "--sdf")
        if options.log is not None:
            options_module.writable_file(options.log, "--log")
        result = run_sta(options.liberty, options.netlist, options.spef, options.sdf, options.design,
                         options.period, options.input_transition, options.load, options.script, options.timeout,
                         options.log)
    except (StaError, spef.SpefError, options_module.UsageError) as error:
        print(f"atlimitarcs sta: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"atlimitarcs sta: {options_module.file_error(error)}", file=sys.stderr)
        return 1
    print(result.report, end="")
    probe = result.probe
    if probe:
        arc = probe["arc"]
        values = {name: f"rise {probe[name]['rise']:.4f} fall {probe[name]['fall']:.4f} ns"
                  for name in ("before", "opensta_order", "after")}
        print(f"conditional arc {arc['instance']} {arc['from']}->{arc['to']} when {arc['condition']}: "
              f"{values['before']} before read_sdf, {values['opensta_order']} from OpenSTA's order"
              + (f", {values['after']} with the unconditional entry first" if probe["reordered"] else ""))
    else:
        print("conditional arc: none whose COND entry differs from its unconditional one")
    total, done, left = result.annotated["cell arcs"]
    print(f"{options.sdf}: {done} of {total} cell arcs annotated, {left} tri-state disable arcs not written by sta")
    return 0
