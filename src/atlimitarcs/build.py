import json
import os
from dataclasses import dataclass
from pathlib import Path

from . import confirm, corners, driver, interpolate, kit, liberty, netlist, recognise, steps, tables
from . import limits as limits_module
from . import pending as pending_module
from .flow import drive, gather

CELLS = ["ala_a21oi_1", "ala_ebufn_1", "ala_inv_1", "ala_inv_4", "ala_mux2_1", "ala_nand3_1"]


class BuildError(Exception):
    pass


@dataclass(frozen=True)
class Library:
    """What a library is called and where it goes, and the two choices that set a reference library apart:
    a first index from the kit's own index values and timing groups as the kit writes them (one unconditional
    group for each arc, without the groups of the side states)."""
    name: str = "atlimitarcs"
    lib_folder: str = "lib"
    kit_index: bool = False
    state_groups: bool = True

    def path(self, out, corner):
        folder = Path(out) / self.lib_folder if self.lib_folder else Path(out)
        return folder / corner / f"{self.name}__{corner}.lib"


def _grouped(items, key):
    groups = {}
    for item in items:
        groups.setdefault(key(item), []).append(item)
    return groups


def _scaled(table, scale):
    return [[value / scale for value in row] for row in table]


def _slowest(tables_by_state, name):
    states = [state for state in tables_by_state.values() if name in state]
    return [[max(state[name][i][j] for state in states) for j in range(len(states[0][name][0]))]
            for i in range(len(states[0][name]))]


def state_groups(tables_by_state):
    """Whether an arc needs a group per side state: only where two states fill the same table.

    A three-state arc's states each fill the tables of one output edge, so its one group is already exact.
    """
    counts = {}
    for state in tables_by_state.values():
        for name in state:
            counts[name] = counts.get(name, 0) + 1
    return any(count > 1 for count in counts.values())


def searched_setups(group):
    """The arcs whose output edges set the load search: combinational ones, else the enable arcs."""
    for kind in ("combinational", "three_state_enable"):
        chosen = [setup for setup in group if setup.kind == kind]
        if chosen:
            return chosen
    raise BuildError(f"{group[0].label}: no arc drives output {group[0].arc.output} through an edge")


def area(cell):
    """Gate area in square micrometres, as no layout exists yet."""
    total = 0.0
    for device in cell.subckt.devices:
        total += device.params.get("w", 0.0) * device.params.get("l", 0.0) * device.params.get("m", 1.0)
    return round(total, 4)


def characterise_limits(cell, corner, header, budget, log=print):
    """Confirmation, load search and the load limits of every output of one cell at one corner."""
    thresholds = tables.Thresholds.from_header(header, corner.vdd)
    limit = float(header["default_max_transition"]) * header["time_scale"]

    confirmed = yield from confirm.confirm(cell, corner, thresholds)
    log(f"{cell.name} {corner.name}: confirmed {len(cell.arcs)} arcs over {confirmed.segments} segments, "
        f"{confirmed.held_line()}")

    setups, owned, top_load = yield from sized_setups(cell, corner, thresholds, limit)
    by_output = _grouped(setups, lambda setup: setup.arc.output)
    found = yield from gather(limits_module.output_limits(group, top_load[output], budget)
                              for output, group in by_output.items())
    outputs = dict(zip(by_output, found))
    for output, result in outputs.items():
        log(f"{cell.name} {corner.name} {output}: max_capacitance {result['max_capacitance'] * 1e15:.4g} fF "
            f"({result['binding']} binds), transition there {result['transition'] * 1e9:.4g} ns")
    held = confirmed.excursion.report() if confirmed.excursion else None
    return {"cell": cell, "corner": corner, "setups": setups, "segments": confirmed.segments,
            "held_excursion": held, "top_load": top_load, "limits": outputs, "owned": owned,
            "budget": {"period": budget.period * 1e9, "current_density": budget.current_density * 1e-3,
                       "wire_width": budget.wire_width * 1e6}}


def sized_setups(cell, corner, thresholds, limit, guesses=tables.PROBE_GUESSES):
    """The arcs' setups with the pin capacitance of each three-state output and the expected transition and
    delay that the load search leaves, and the top load of each output."""
    setups = tables.setups(cell, corner, thresholds)

    # a three-state output's own capacitance is part of every load of its index, so it is measured first
    owned = yield from tables.input_capacitance(cell, corner, thresholds, pins=tables.three_state_outputs(cell))
    for setup in setups:
        if setup.arc.output in owned:
            setup.pin_capacitance = pin_capacitance(owned[setup.arc.output])

    by_output = _grouped(setups, lambda setup: setup.arc.output)
    searched = {output: searched_setups(group) for output, group in by_output.items()}
    searches = yield from gather(tables.load_search(group, limit, guesses) for group in searched.values())
    top_load = {output: found for output, (found, _) in zip(searched, searches)}

    # a three-state arc takes the output's slowest expected transition from the searched arcs
    for output, group in by_output.items():
        slowest = max((setup.estimate for setup in searched[output]), key=lambda estimate: estimate[1])
        longest = max((setup.delay_estimate for setup in searched[output]), key=lambda estimate: estimate)
        for setup in group:
            if setup not in searched[output]:
                setup.estimate, setup.delay_estimate = slowest, longest
    return setups, owned, top_load


def pin_capacitance(measured):
    """The capacitance that Liberty gives a pin, and OpenSTA adds to its net: the larger of rise and fall."""
    return max(measured["rise"], measured["fall"])


def capacitance_window(setups):
    """The window of the charge measurements: the slowest output transition and delay of the cell at the
    measurement's load, and never less than the fixed estimate, so a slow cell's output settles."""
    load = tables.CAPACITANCE_LOAD
    transition = max([tables.CAPACITANCE_ESTIMATE[0]] + [setup.transition(load) for setup in setups])
    delay = max([tables.CAPACITANCE_ESTIMATE[1]] + [setup.delay(load) for setup in setups])
    return transition, delay


def corner_transition(found, header):
    """The top of a corner's slew index: the kit's default_max_transition, or the largest output transition
    at max_capacitance over the corner's cells, whichever is larger."""
    largest = float(header["default_max_transition"]) * header["time_scale"]
    for state in found:
        for result in state["limits"].values():
            largest = max(largest, result["transition"])
    return largest


def kit_first_index(corner_name, cell_name, header, own):
    """Slews and loads in seconds and farads from the kit's index values of a cell, the loads that an output
    of pin capacitance own can see."""
    kit_slews, kit_loads = kit.kit_cell_index(corner_name, cell_name)
    return ([value * header["time_scale"] for value in kit_slews],
            tables.loads_above_pin([value * header["cap_scale"] for value in kit_loads], own))


def characterise(state, header, max_transition, log=print, library=Library()):
    cell, corner, setups = state["cell"], state["corner"], state["setups"]
    thresholds = tables.Thresholds.from_header(header, corner.vdd)
    time_scale, cap_scale = header["time_scale"], header["cap_scale"]
    segments, top_load = state["segments"], state["top_load"]
    maximum = {output: result["max_capacitance"] for output, result in state["limits"].items()}
    by_arc = _grouped(setups, lambda setup: (setup.arc.input, setup.arc.output, setup.arc.kind))
    own = {output: setups_of[0].pin_capacitance
           for output, setups_of in _grouped(setups, lambda setup: setup.arc.output).items()}
    if library.kit_index:
        first = {output: kit_first_index(corner.name, cell.name, header, own[output]) for output in maximum}
    else:
        first = {output: (tables.first_slews(max_transition), tables.first_loads(maximum[output], own[output]))
                 for output in maximum}
    outcome = yield from gather(
        [tables.arc_tables(group, *first[key[1]]) for key, group in by_arc.items()]
        + [tables.input_capacitance(cell, corner, thresholds, capacitance_window(setups), pins=cell.inputs)])
    arc_results, capacitance = outcome[:-1], {**outcome[-1], **state["owned"]}

    report = {"confirm_segments": segments, "held_excursion": state["held_excursion"],
              "budget": state["budget"], "tables": [],
              "transients": 0,
              "top_load": {output: load / cap_scale for output, load in top_load.items()},
              "limits": {output: limits_report(result, time_scale, cap_scale)
                         for output, result in state["limits"].items()},
              "max_transition": max_transition / time_scale}
    pins = []
    for pin in cell.inputs:
        rise = capacitance[pin]["rise"] / cap_scale
        fall = capacitance[pin]["fall"] / cap_scale
        pins.append({"name": pin, "direction": "input", "capacitance": max(rise, fall),
                     "rise_capacitance": rise, "fall_capacitance": fall})
    left_out = []
    timing = {output: [] for output in cell.outputs}
    for (key, group), result in zip(by_arc.items(), arc_results):
        arc = group[0].arc
        name = f"{arc.input}->{arc.output}" + ("" if arc.kind == "combinational"
                                                else " " + arc.kind.replace("three_state_", ""))
        worst = dict(result["worst"])
        if "error" in worst:
            worst["error"] /= time_scale
            worst["value"] /= time_scale
            worst["slew"] /= time_scale
            worst["load"] /= cap_scale
        line = {"arc": name, "states": len(group),
                "index": [len(result["slews"]), len(result["loads"])], "rounds": result["rounds"],
                "transients": result["transients"], "probes": result["probes"], "share": result["share"],
                "labels": [setup.label for setup in group], "worst": worst}
        report["tables"].append(line)
        report["transients"] += result["transients"]

        # an arc whose table misses is left out of the cell, which keeps its other arcs
        reason = miss(arc, worst, result["share"])
        if reason:
            left_out.append({"arc": arc_name(arc), "reason": reason})
            continue

        slews_lib = [value / time_scale for value in result["slews"]]
        loads_lib = [value / cap_scale for value in result["loads"]]
        by_state = {setup.label: {name: _scaled(table, time_scale)
                                  for name, table in result["tables"][setup.label].items()}
                    for setup in group}
        names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
        entry = {"related_pin": arc.input, "timing_type": arc.kind, "timing_sense": arc.sense,
                 "when": None, "sdf_cond": None, "index_1": slews_lib, "index_2": loads_lib}
        entry.update({name: _slowest(by_state, name) for name in names
                      if any(name in tables_ for tables_ in by_state.values())})
        timing[arc.output].append(entry)
        if state_groups(by_state):
            for setup in group:
                conditional = {"related_pin": arc.input, "timing_type": arc.kind,
                               "timing_sense": recognise.state_sense(arc.kind, setup.levels),
                               "when": recognise.when(setup.state), "sdf_cond": recognise.sdf_cond(setup.state),
                               "index_1": slews_lib, "index_2": loads_lib}
                conditional.update(by_state[setup.label])

                # a library without state groups keeps them in its report, for the comparison with the kit
                if library.state_groups:
                    timing[arc.output].append(conditional)
                else:
                    report.setdefault("states", []).append({"output": arc.output, **conditional})
    report["left_out_arcs"] = left_out
    for output in cell.outputs:
        off = capacitance.get(output)
        pins.append({"name": output, "direction": "output", "function": cell.functions[output],
                     "three_state": cell.three_state.get(output),
                     "capacitance": pin_capacitance(off) / cap_scale if off else None,
                     "max_capacitance": maximum[output] / cap_scale,
                     "max_transition": first[output][0][-1] / time_scale,
                     "timing": timing[output]})
        report["limits"][output]["delay_at_limit"] = delay_at_limit(timing[output], maximum[output] / cap_scale)
    # a cell with no arc left has nothing to time
    excluded = None
    if left_out and len(left_out) == len(by_arc):
        excluded = "; ".join(entry["reason"] for entry in left_out)
    return {"cell": cell.name, "corner": corner.name, "area": area(cell), "rails": dict(cell.subckt.rails),
            "pins": pins, "excluded": excluded, "report": report}


def delay_at_limit(groups, load):
    """The largest delay at max_capacitance and the largest index slew over the unconditional combinational
    groups, or None where the load index stops short of max_capacitance. A reference library's index is the
    kit's, whose loads run past the limit."""
    delays = []
    for group in groups:
        if group["when"] is not None or group["timing_type"] != "combinational":
            continue
        slews, loads = group["index_1"], group["index_2"]
        if load > loads[-1] * (1 + 1e-9):
            return None
        for edge in ("rise", "fall"):
            delays.append(interpolate.bilinear(slews, loads, group[f"cell_{edge}"], slews[-1], load))
    return max(delays) if delays else None


def limits_report(result, time_scale, cap_scale):
    """The driver model and load limits of one output in library units (ns, pF, kohm, mA)."""
    fits = {label: {edge: {"rout": fit["rout"] / 1e3, "cout": fit["cout"] / cap_scale}
                    for edge, fit in edges.items()} for label, edges in result["fits"].items()}
    current = result["current"]
    return {"fits": fits, "time_state": result["time"]["state"], "time_edge": result["time"]["edge"],
            "rout": result["time"]["rout"] / 1e3, "cout": result["time"]["cout"] / cap_scale,
            "c_time": result["time"]["capacitance"] / cap_scale,
            "c_rms": None if current["time_binds"] else current["load"] / cap_scale,
            "rms_at_limit": current["current"] * 1e3,
            "max_capacitance": result["max_capacitance"] / cap_scale, "binding": result["binding"],
            "rounds": len(result["rounds"]), "transition": result["transition"] / time_scale,
            "fit_unseen": result["unseen"]["ratio"], "playback": result["playback"]["ratio"],
            "limits_confirmed": result["confirmed"]["excess"]}


def arc_name(arc):
    """An arc as its pending row names it: A->Y/combinational."""
    return f"{arc.input}->{arc.output}/{arc.kind}"


def failure_line(cell, corner, error):
    """The line of a refused cell, named once: most errors already start with the cell and corner."""
    text = str(error)
    where = f"{cell} {corner}"
    return text if text.startswith(where) else f"{where}: {text}"


def miss(arc, worst, share):
    """The reason to leave an arc out when its final table misses the judging share of the bound."""
    if worst["ratio"] <= share:
        return None
    return (f"{arc.input}->{arc.output} {worst['table']} errs by {worst['ratio']:.2f} of the arc bound, "
            f"past the judging share {share:.2f}, at slew {worst['slew']:.4g} ns, load {worst['load']:.4g} pF")


def guarded(task):
    try:
        return (yield from task)
    except (confirm.ConfirmError, tables.TablesError, driver.DriverError, limits_module.LimitsError,
            steps.StepError, kit.KitError) as error:
        return error


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(temporary, path)


def default_budget():
    return limits_module.Budget(limits_module.DEFAULT_PERIOD, limits_module.DEFAULT_CURRENT_DENSITY,
                                limits_module.DEFAULT_WIRE_WIDTH)


def _failed(error):
    return error
    yield


def run(pool, cell_names, corner_names, cells_dir=Path("cells"), out=Path("build"), limits=corners.LIMITS,
        log=print, command=None, budget=None, library=Library(), keep_going=False, pending=None):
    budget = budget or default_budget()
    command = command or (f"atlimitarcs lib --cells {','.join(cell_names)} --corners {','.join(corner_names)}")
    if pool.progress is not None:
        plain = log

        def log(text):
            pool.progress.close()
            plain(text)

    header = liberty.read_kit_header()
    chosen = corners.load(limits, corner_names)
    recognised = {}
    for name in cell_names:
        subckt = netlist.read(Path(cells_dir) / f"{name}.spice", cell=name)
        recognised[name] = recognise.recognise(subckt)

    pairs = [(recognised[name], corner) for corner in chosen for name in cell_names]
    found = drive(pool, gather(guarded(characterise_limits(cell, corner, header, budget, log))
                               for cell, corner in pairs))

    # the slew index of a corner reaches the largest output transition at max_capacitance of its cells
    transitions = {}
    for corner in chosen:
        states = [state for (cell, corner_), state in zip(pairs, found)
                  if corner_ is corner and not isinstance(state, Exception)]
        transitions[corner.name] = corner_transition(states, header)
    outcome = drive(pool, gather(
        guarded(characterise(state, header, transitions[corner.name], log, library))
        if not isinstance(state, Exception)
        else _failed(state) for (cell, corner), state in zip(pairs, found)))
    if pool.progress is not None:
        pool.progress.show()
        pool.progress.close()

    failures, cells_left_out, arcs_left_out = [], [], []
    for (cell, corner), result in zip(pairs, outcome):
        target = Path(out) / "cells" / corner.name / f"{cell.name}.json"
        if isinstance(result, Exception):
            failures.append(failure_line(cell.name, corner.name, result))
            cells_left_out.append((cell.name, corner.name))
            if target.exists():
                target.unlink()

            # a library of another's cells keeps a refused cell on record as left out, with its reason
            if keep_going:
                write_json(target, {"cell": cell.name, "corner": corner.name, "command": command,
                                    "excluded": f"refused: {result}"})
            continue
        if result["excluded"]:
            cells_left_out.append((cell.name, corner.name))
        for entry in result["report"]["left_out_arcs"]:
            failures.append(f"{cell.name} {corner.name}: arc {entry['arc']} left out: {entry['reason']}")
            if not result["excluded"]:
                arcs_left_out.append((cell.name, corner.name, entry["arc"]))
        result["command"] = command
        for line in result["report"]["tables"]:
            line["ngspice_seconds"] = sum(pool.seconds_by_label.get(label, 0.0) for label in line["labels"])
        write_json(target, result)
        for line in result["report"]["tables"]:
            worst = line["worst"]
            log(f"{cell.name} {corner.name} {line['arc']}: index {line['index'][0]}x{line['index'][1]}, "
                f"{line['states']} states, {line['rounds']} rounds, {line['transients']} transients, "
                f"{line['ngspice_seconds']:.1f} s of ngspice, "
                f"worst {worst['ratio']:.2f} of the bound against {line['share']:.2f}"
                + (f" ({worst['table']})" if "table" in worst else ""))
        if result["excluded"]:
            log(f"{cell.name} {corner.name}: left out of the library: {result['excluded']}")
        for entry in result["report"]["left_out_arcs"]:
            log(f"{cell.name} {corner.name}: arc {entry['arc']} left out of the library: {entry['reason']}")

    # a corner whose every cell failed writes no library, and the failures below say why
    for corner in chosen:
        path = library.path(out, corner.name)
        if not any((Path(out) / "cells" / corner.name).glob("*.json")):
            log(f"{corner.name}: no library written, no cell has a result")
            continue
        written, left_out = liberty.assemble(corner, Path(out) / "cells" / corner.name, path, header,
                                             command, library.name)
        log(f"{corner.name}: wrote {path} with {len(written)} cells"
            + (f", left out {', '.join(left_out)}" if left_out else ""))

    log(pool.report_line(f"lib {len(cell_names)} cells x {len(chosen)} corners"))
    if failures and not keep_going:
        raise BuildError("\n".join(failures))
    if failures:
        log("left out of the libraries:\n" + "\n".join(failures))
    if pending is not None:
        built = {(cell.name, corner.name) for cell, corner in pairs}
        found = pending_module.problems(pending_module.read(pending), library.name, built, cells_left_out,
                                        arcs_left_out)
        if found:
            raise BuildError(f"{pending}: " + "\n".join(found))
        log(f"every part left out stands in {pending}")
