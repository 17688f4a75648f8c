import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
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


class StaError(Exception):
    pass


@dataclass
class Result:
    output: str
    report: str
    annotated: dict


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
    start = next((index for index in range(after, len(lines)) if stripped[index].startswith("Startpoint:")), None)
    end = next((index for index in range(after, len(lines))
                if stripped[index].endswith(("slack (MET)", "slack (VIOLATED)"))), None)
    if start is None or end is None or end < start:
        raise StaError("the path report has no path from a startpoint to a slack")
    body = lines[start:end + 1]
    for label in ("Endpoint:", "data arrival time", "data required time"):
        if not any(label in line for line in body):
            raise StaError(f"the path report has no '{label}' line")
    return "\n".join(body) + "\n"


def run_sta(liberty_path, netlist, spef_path, sdf, design="adder_bus", period=limits.DEFAULT_PERIOD * 1e9,
            input_transition=0.1, load=0.01, script=SCRIPT, timeout=600.0, log=None):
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

    Path(sdf).parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, STA_LIBERTY=str(liberty_path), STA_NETLIST=str(netlist), STA_DESIGN=design,
                       STA_SPEF=str(spef_path), STA_SDF=str(sdf), STA_PERIOD=f"{period:g}",
                       STA_INPUT_TRANSITION=f"{input_transition:g}", STA_LOAD=f"{load:g}")
    output, code = _run(script, environment, timeout)
    if log is not None:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        Path(log).write_text(output)

    lines = output.splitlines()
    problems = [line.strip() for line in lines if PROBLEM.search(line)]
    if problems:
        raise StaError("sta printed:\n  " + "\n  ".join(problems))
    if code != 0:
        raise StaError(f"sta exited with {code}")
    if DONE not in [line.strip() for line in lines]:
        raise StaError(f"sta stopped before the end of its script (no '{DONE}' line)")
    _drivers(lines)
    annotated = _annotated(lines, lambda instance: tri_states.get(netlist_cells.get(instance), set()))
    return Result(output, _path_report(lines), annotated)


def parser():
    parser = argparse.ArgumentParser(prog="atlimitarcs sta",
                                     description="time a gate netlist with its spef in OpenSTA, through the sdf "
                                                 "that OpenSTA writes and reads back")
    parser.add_argument("netlist", type=Path, help="gate netlist (Verilog)")
    parser.add_argument("--liberty", type=Path, required=True)
    parser.add_argument("--spef", type=Path, required=True)
    parser.add_argument("--sdf", type=Path, required=True, help="sdf to write and read back")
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
    total, done, left = result.annotated["cell arcs"]
    print(f"{options.sdf}: {done} of {total} cell arcs annotated, {left} tri-state disable arcs not written by sta")
    return 0
