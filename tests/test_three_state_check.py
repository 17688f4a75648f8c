import copy
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from atlimitarcs import corners, decks, liberty, netlist, pool, recognise, tables, verify
from atlimitarcs import three_state_check as check
from atlimitarcs.flow import drive
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "atlimitarcs.limits.toml"
FAULT = ROOT / "tests" / "faults" / "three_state_whole_index.patch"
CORNER = "tt_027C_1v80"
# the Z capacitance of ala_ebufn_1 at tt_027C_1v80 (doc/measurement.rst)
PIN = 4.13e-15


def ebufn():
    return recognise.recognise(netlist.read(ROOT / "cells" / "ala_ebufn_1.spice"))


def corner_and_levels():
    corner = corners.load(LIMITS, [CORNER])[0]
    header = liberty.read_kit_header()
    return corner, header, tables.Thresholds.from_header(header, corner.vdd)


@pytest.fixture(scope="module")
def shared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("three_state")
    return SimpleNamespace(folder=folder, pool=Pool(jobs=2, cache=folder / "cache", run_root=folder / "run"))


# templates

@pytest.mark.parametrize("kind, table, name, before, after", [
    ("combinational", "cell_rise", "three_state_data_rise.sp", "0", "1"),
    ("combinational", "rise_transition", "three_state_data_rise.sp", "0", "1"),
    ("combinational", "cell_fall", "three_state_data_fall.sp", "1", "0"),
    ("combinational", "fall_transition", "three_state_data_fall.sp", "1", "0"),
    ("three_state_enable", "cell_rise", "three_state_enable_rise.sp", "Z", "1"),
    ("three_state_enable", "rise_transition", "three_state_enable_rise.sp", "Z", "1"),
    ("three_state_enable", "cell_fall", "three_state_enable_fall.sp", "Z", "0"),
    ("three_state_enable", "fall_transition", "three_state_enable_fall.sp", "Z", "0"),
    ("three_state_disable", "cell_rise", "three_state_disable_rise.sp", "0", "Z"),
    ("three_state_disable", "rise_transition", "three_state_disable_rise.sp", "0", "Z"),
    ("three_state_disable", "cell_fall", "three_state_disable_fall.sp", "1", "Z"),
    ("three_state_disable", "fall_transition", "three_state_disable_fall.sp", "1", "Z"),
])
def test_template_of_each_table_and_the_edge_it_names(kind, table, name, before, after):
    edge = check.pick(kind, table)
    assert (edge.name, edge.before, edge.after) == (name, before, after)
    text = check.template_text(name)
    assert f"$output from {before} to {after}" in text.splitlines()[0]
    body = text.split(".control")[1]
    if kind == "three_state_disable":
        # held at VDD/2 for the op, then pulled to the opposite rail, and departing towards it
        opposite, direction = ("$vdd", "rise") if before == "0" else ("0", "fall")
        assert "rhold_$output $output hold_$output $open\nvhold_$output hold_$output 0 $half_vdd\n" in text
        assert f"rpull_$output $output pull_rail $open\nv_pull_rail pull_rail 0 {opposite}\n" in text
        assert f"drives {before} into the output" in body and f"({before} to Z)" in body
        assert ("let stage_current = -i(vhold_$output)" in body) == (before == "0")
        crossings = re.findall(r"meas tran output_\w+ when v\(\$output\)=\$\$&departed_\w+ (\w+)=1 ", body)
        assert crossings == [direction] * 3
        assert body.index("\nop\n") < body.index("alter rpull_$output = $$&pull") < body.index("$transient")
    else:
        direction = "rise" if after == "1" else "fall"
        crossings = re.findall(r"meas tran output_\w+ when v\(\$output\)=\S+ (\w+)=last", body)
        assert crossings == [direction] * 3
        first, last = ("$slew_lower", "$slew_upper") if after == "1" else ("$slew_upper", "$slew_lower")
        assert f"output_first when v($output)={first} " in body and f"output_last when v($output)={last} " in body
    if kind == "three_state_enable":
        held = "0" if after == "1" else "$vdd"
        assert f"v_hold_rail hold_rail 0 {held}\n" in text
        assert f"holds the output\n* at {'0' if after == '1' else '1'} and is released before" in body


@pytest.mark.parametrize("title", ["data edge of $input, $output from 1 to 0",
                                   "enable edge of $input, $output from 0 to 1",
                                   "data edge of $input, $output from Z to 1", "edge of $input"])
def test_a_template_whose_title_disagrees_with_the_table_fails(monkeypatch, title):
    original = check.template_text
    monkeypatch.setattr(check, "template_text", lambda name: f"* $label: {title}\n" + original(name))
    with pytest.raises(check.ThreeStateError, match="title"):
        check.pick("combinational", "cell_rise")


@pytest.mark.parametrize("kind, table", [("combinational", "max_transition"), ("clear", "cell_rise")])
def test_no_template_outside_the_tables(kind, table):
    with pytest.raises(check.ThreeStateError):
        check.pick(kind, table)


# edges from the truth table

def test_edges_of_an_active_low_enable():
    cell = ebufn()
    found = {name: check.edges_from_truth(cell, pin, "Z", *levels) for name, pin, levels in (
        ("data rise", "A", ("0", "1")), ("data fall", "A", ("1", "0")),
        ("enable rise", "TE_B", ("Z", "1")), ("enable fall", "TE_B", ("Z", "0")),
        ("disable rise", "TE_B", ("0", "Z")), ("disable fall", "TE_B", ("1", "Z")))}
    # TE_B disables at 1, so an enable edge falls and a disable edge rises
    assert found == {"data rise": [({"TE_B": 0}, 0)], "data fall": [({"TE_B": 0}, 1)],
                     "enable rise": [({"A": 1}, 1)], "enable fall": [({"A": 0}, 1)],
                     "disable rise": [({"A": 0}, 0)], "disable fall": [({"A": 1}, 0)]}


def test_edges_of_an_active_high_enable():
    # Z = A while TE is high, vectors in the order A TE = 00, 01, 10, 11
    cell = SimpleNamespace(name="tebuf", inputs=["A", "TE"], truth={"Z": ["Z", "0", "Z", "1"]})
    assert check.edges_from_truth(cell, "TE", "Z", "Z", "1") == [({"A": 1}, 0)]
    assert check.edges_from_truth(cell, "TE", "Z", "Z", "0") == [({"A": 0}, 0)]
    assert check.edges_from_truth(cell, "TE", "Z", "1", "Z") == [({"A": 1}, 1)]
    assert check.edges_from_truth(cell, "TE", "Z", "0", "Z") == [({"A": 0}, 1)]
    assert check.edges_from_truth(cell, "A", "Z", "0", "1") == [({"TE": 1}, 0)]
    assert check.edges_from_truth(cell, "A", "Z", "0", "1", {"TE": 0}) == []
    with pytest.raises(check.ThreeStateError, match="not a side input"):
        check.edges_from_truth(cell, "A", "Z", "0", "1", {"A": 1})


def test_when_is_read_as_a_side_state():
    assert check.parse_when("!A0&A1") == {"A0": 0, "A1": 1}
    assert check.parse_when(None) == {}
    with pytest.raises(check.ThreeStateError):
        check.parse_when("A0|A1")


# worst

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_larger_ratio_in_either_order(order):
    entries = [{"ratio": 0.4, "name": "low"}, {"ratio": 1.2, "name": "high"}]
    assert check.worst([entries[k] for k in order])["name"] == "high"


def test_worst_of_nothing_fails():
    with pytest.raises(check.ThreeStateError, match="no point"):
        check.worst([])


def test_ratio_takes_the_larger_of_the_two_bounds():
    # 5% of 100 ps is 5 ps; below 40 ps the 2 ps floor holds
    assert check.ratio(105e-12, 100e-12) == pytest.approx(1.0)
    assert check.ratio(12e-12, 10e-12) == pytest.approx(1.0)


# results files

SLEWS = [0.05, 0.1]
NETS = [PIN / 1e-12 + 0.001, PIN / 1e-12 + 0.003]


def results(value=0.1, capacitance=PIN / 1e-12):
    """A results file of ala_ebufn_1 in library units (ns, pF), with the same value in every table."""
    grid = [[value] * len(NETS) for _ in SLEWS]
    groups = [{"related_pin": pin, "timing_type": kind, "when": None, "index_1": list(SLEWS),
               "index_2": list(NETS), **{name: copy.deepcopy(grid) for name in check.TABLES}}
              for pin, kind in (("A", "combinational"), ("TE_B", "three_state_enable"),
                                ("TE_B", "three_state_disable"))]
    pins = [{"name": "A", "direction": "input", "capacitance": 0.002},
            {"name": "TE_B", "direction": "input", "capacitance": 0.003},
            {"name": "Z", "direction": "output", "function": "A", "three_state": "TE_B",
             "capacitance": capacitance, "max_capacitance": 0.05, "timing": groups}]
    limits = {"Z": {"fits": {}, "max_capacitance": 0.05, "binding": "time"}}
    budget = {"period": 0.8, "current_density": 1.0, "wire_width": 0.3}
    return {"cell": "ala_ebufn_1", "corner": CORNER, "excluded": None, "pins": pins,
            "report": {"limits": limits, "budget": budget}}


def read(tmp_path, data):
    path = tmp_path / "ala_ebufn_1.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    corner, header, _ = corner_and_levels()
    return check.read_results(path, ebufn(), corner, header)


def test_a_whole_results_file_is_read(tmp_path):
    (output,) = read(tmp_path, results())
    assert output.capacitance == pytest.approx(PIN)
    assert len(output.tables) == 12
    assert {table.edge.name for table in output.tables} == set(check.TEMPLATES.values())
    assert output.tables[0].loads == pytest.approx([value * 1e-12 for value in NETS])


@pytest.mark.parametrize("group, table", [(0, "cell_fall"), (1, "rise_transition"), (2, "cell_rise")])
def test_a_missing_table_fails(tmp_path, group, table):
    data = results()
    del data["pins"][2]["timing"][group][table]
    with pytest.raises(check.ThreeStateError, match=f"has no {table}"):
        read(tmp_path, data)


def test_a_missing_group_fails(tmp_path):
    data = results()
    del data["pins"][2]["timing"][1]
    with pytest.raises(check.ThreeStateError, match="no three_state_enable group from TE_B"):
        read(tmp_path, data)


def test_a_group_with_when_alone_fails(tmp_path):
    data = results()
    enable = data["pins"][2]["timing"][1]
    enable["when"] = "A"
    del enable["cell_fall"], enable["fall_transition"]
    with pytest.raises(check.ThreeStateError, match="no three_state_enable group from TE_B without when"):
        read(tmp_path, data)


def test_a_table_of_an_edge_that_the_truth_table_lacks_fails(tmp_path):
    data = results()
    data["pins"][2]["timing"][2]["when"] = "!A"
    with pytest.raises(check.ThreeStateError, match="has cell_fall, but no edge of TE_B takes Z from 1 to Z"):
        read(tmp_path, data)


@pytest.mark.parametrize("value", [None, "4.13", 0.0])
def test_a_missing_or_garbled_pin_capacitance_fails(tmp_path, value):
    data = results()
    data["pins"][2]["capacitance"] = value
    with pytest.raises(check.ThreeStateError, match="capacitance"):
        read(tmp_path, data)


def test_a_missing_three_state_fails(tmp_path):
    data = results()
    del data["pins"][2]["three_state"]
    with pytest.raises(check.ThreeStateError, match="no three_state"):
        read(tmp_path, data)


@pytest.mark.parametrize("text, match", [(None, "no results"), ("{\"cell\": ", "no results"),
                                         ("excluded", "left out"), ("other", "not the results")])
def test_a_missing_or_garbled_results_file_fails(tmp_path, text, match):
    corner, header, _ = corner_and_levels()
    path = tmp_path / "ala_ebufn_1.json"
    if text == "excluded":
        path.write_text(json.dumps({"cell": "ala_ebufn_1", "corner": CORNER, "excluded": "refused: nokit"}))
    elif text == "other":
        path.write_text(json.dumps({**results(), "corner": "ss_n40C_1v60"}))
    elif text is not None:
        path.write_text(text)
    with pytest.raises(check.ThreeStateError, match=match):
        check.read_results(path, ebufn(), corner, header)


def test_a_garbled_table_fails(tmp_path):
    data = results()
    data["pins"][2]["timing"][0]["cell_rise"][1] = [0.1]
    with pytest.raises(check.ThreeStateError, match="not a 2x2 table"):
        read(tmp_path, data)


@pytest.mark.parametrize("above, fails", [(0.0, True), (1e-9, False)])
def test_the_index_must_start_above_the_pin_capacitance(tmp_path, above, fails):
    # an index value no larger than the pin's own capacitance leaves no external load to place
    data = results()
    for group in data["pins"][2]["timing"]:
        group["index_2"][0] = PIN / 1e-12 + above
    if fails:
        with pytest.raises(check.ThreeStateError, match="not above the pin capacitance"):
            read(tmp_path, data)
    else:
        read(tmp_path, data)


# decks, before any simulation

def planned_jobs(tmp_path, data=None):
    corner, _, thresholds = corner_and_levels()
    outputs = read(tmp_path, data or results())
    task = check.check_outputs(outputs, ebufn(), corner, thresholds)
    return task.send(None)


def test_each_point_places_the_index_less_the_pin_capacitance(tmp_path):
    jobs = planned_jobs(tmp_path)
    loads = {job.label: sorted({float(re.search(r"alter cload_Z = (\S+)", point.lines).group(1))
                                for point in job.points}) for job in jobs if "disable" not in job.label}
    assert len(loads) == 4
    # grid loads of 1 and 3 fF and the centre's 2 fF, never the 5.13 to 7.13 fF of the index itself
    for label, values in loads.items():
        assert values == pytest.approx([1e-15, 2e-15, 3e-15], rel=1e-6), label


def test_a_disable_deck_runs_each_slew_once(tmp_path):
    jobs = planned_jobs(tmp_path)
    disable = [job for job in jobs if "disable" in job.label]
    assert len(disable) == 2
    for job in disable:
        # the two grid slews and the centre's slew, for every load of the row
        assert len(job.points) == 3
        assert "cload_Z Z 0 5e-16\n" in job.fixed
        assert all("cload" not in point.lines for point in job.points)
    assert all(f"step rule {tables.steps.DEFAULT}" in point.lines for job in jobs for point in job.points)


def test_each_deck_names_its_input_edge(tmp_path):
    jobs = {job.label.split()[2]: job for job in planned_jobs(tmp_path)}
    # TE_B is active low: enable edges fall, disable edges rise, and A rises to raise Z
    expected = {"three_state_data_rise": "v(A)=0.9 rise=1", "three_state_data_fall": "v(A)=0.9 fall=1",
                "three_state_enable_rise": "v(TE_B)=0.9 fall=1", "three_state_enable_fall": "v(TE_B)=0.9 fall=1",
                "three_state_disable_rise": "v(TE_B)=0.9 rise=1", "three_state_disable_fall": "v(TE_B)=0.9 rise=1"}
    assert sorted(jobs) == sorted(expected)
    for name, text in expected.items():
        assert f"meas tran input_half when {text}" in jobs[name].points[0].lines
    assert "v_A A 0 1.8" in jobs["three_state_enable_rise"].fixed
    assert "v_A A 0 0\n" in jobs["three_state_enable_fall"].fixed
    assert "v_TE_B TE_B 0 0" in jobs["three_state_data_rise"].fixed


# the checks of a point's levels and charge, just inside and just past each limit

def deck_of(name):
    corner, _, thresholds = corner_and_levels()
    kind = {"data": "combinational", "enable": "three_state_enable", "disable": "three_state_disable"}[name]
    edge = check.pick(kind, "cell_rise")
    pin = "A" if name == "data" else "TE_B"
    (state, start), = check.edges_from_truth(ebufn(), pin, "Z", edge.before, edge.after)
    return check.Deck(edge, ebufn(), corner, thresholds, pin, "Z", state, start)


@pytest.mark.parametrize("name", ["start_error", "end_error", "driven_error"])
@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_a_level_more_than_one_percent_of_vdd_off_fails(name, share, fails):
    values = {"delay": 50e-12, "transition": 30e-12, "start_error": 0.0, "end_error": 0.0, "driven_error": 0.0}
    values[name] = share * 1.8
    deck = deck_of("enable")
    if fails:
        with pytest.raises(check.ThreeStateError, match="misses"):
            deck.value(values, "delay")
    else:
        assert deck.value(values, "delay") == 50e-12


@pytest.mark.parametrize("change, fails", [
    ({"stage_current": 1.01e-6}, False), ({"stage_current": 0.99e-6}, True), ({"stage_current": -1e-4}, True),
    ({"start_error": 0.199 * 1.8}, False), ({"start_error": 0.201 * 1.8}, True),
    ({"end_departure": 0.101 * 1.8}, False), ({"end_departure": 0.099 * 1.8}, True),
    ({"end_departure": -0.5}, True)])
def test_a_disable_point_needs_the_stage_to_drive_and_let_go(change, fails):
    values = {"delay": 20e-12, "transition": 30e-12, "stage_current": 1e-4, "start_error": 0.1,
              "end_departure": 1.5, **change}
    deck = deck_of("disable")
    if fails:
        with pytest.raises(check.ThreeStateError):
            deck.value(values, "transition")
    else:
        assert deck.value(values, "transition") == 30e-12


# simulations

def hand_delay(folder, slew, load):
    """A by hand: ala_ebufn_1 enabled, A rising, the given capacitor at Z, a 0.1 ps step and meas's straight
    line, none of the check's code."""
    corner = corners.load(LIMITS, [CORNER])[0]
    models, _ = decks.models(corner)
    ramp = slew / 0.6
    text = f"""* hand check of ala_ebufn_1 A to Z rising into {load:.4g} F
{models}
.temp 27
{decks.netlist(netlist.read(ROOT / "cells" / "ala_ebufn_1.spice"))}
v_vpwr VPWR 0 1.8
v_vpb VPB 0 1.8
v_vgnd VGND 0 0
v_vnb VNB 0 0
v_te TE_B 0 0
v_a A 0 pwl(0 0 50p 0 {50e-12 + ramp:.6e} 1.8)
xcell A TE_B VGND VNB VPB VPWR Z ala_ebufn_1
c_z Z 0 {load:.6e}
.control
tran 0.1p 1n
meas tran delay trig v(A) val=0.9 rise=1 targ v(Z) val=0.9 rise=1
print delay
quit
.endc
.end
"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(pool.kit_spiceinit())
    returncode, stdout, stderr, _ = pool.run_deck(folder, text)
    assert returncode == 0, stderr[-2000:]
    return float(re.search(r"^delay\s*=\s*(\S+)", stdout, re.MULTILINE).group(1))


def test_one_point_against_a_hand_run_at_the_index_less_the_pin_capacitance(shared, tmp_path):
    corner, _, thresholds = corner_and_levels()
    (output,) = read(tmp_path, results())
    output.tables = [table for table in output.tables if table.group == "A->Z combinational"
                     and table.name in ("cell_rise", "rise_transition")]
    result = drive(shared.pool, check.check_outputs([output], ebufn(), corner, thresholds))
    assert result["tables"][0]["table"].name == "cell_rise"
    point = next(entry for entry in result["tables"][0]["entries"] if entry["indices"] == (0, 0))
    slew, net = point["slew"], point["net"]
    assert (slew, net) == pytest.approx((0.05e-9, PIN + 1e-15))

    hand = hand_delay(tmp_path / "hand", slew, net - PIN)
    bound = max(tables.BOUND_FRACTION * hand, tables.BOUND_TIME)
    print(f"hand {hand * 1e12:.3f} ps, check {point['direct'] * 1e12:.3f} ps at {slew * 1e9:g} ns, "
          f"{(net - PIN) * 1e15:g} fF")
    assert abs(point["direct"] - hand) < 0.1 * bound

    # the whole index, or twice the external load, each lies more than the bound away
    for wrong in (net, 2 * (net - PIN)):
        moved = hand_delay(tmp_path / "hand", slew, wrong)
        print(f"hand {moved * 1e12:.3f} ps at {wrong * 1e15:.4g} fF, {abs(moved - point['direct']) / bound:.2f} "
              f"of the bound away")
        assert abs(moved - point["direct"]) > bound


def filled(shared):
    """A results file whose tables hold the check's own direct runs at the grid points."""
    corner, header, thresholds = corner_and_levels()
    data = results()
    path = shared.folder / "filled.json"
    path.write_text(json.dumps(data))
    (output,) = check.read_results(path, ebufn(), corner, header)
    result = drive(shared.pool, check.check_outputs([output], ebufn(), corner, thresholds))
    groups = {(group["related_pin"], group["timing_type"]): group for group in data["pins"][2]["timing"]}
    for entry in result["tables"]:
        table = entry["table"]
        group = groups[(table.pin, table.edge.kind)]
        for point in entry["entries"]:
            if point["where"] == "grid":
                i, j = point["indices"]
                group[table.name][i][j] = point["direct"] / header["time_scale"]
    path.write_text(json.dumps(data))
    return path


FIGURE = """
import sys
from atlimitarcs import corners, liberty, netlist, recognise, tables
from atlimitarcs import three_state_check as check
from atlimitarcs.flow import drive
from atlimitarcs.pool import Pool
corner = corners.load(corners.LIMITS, ["tt_027C_1v80"])[0]
header = liberty.read_kit_header()
cell = recognise.recognise(netlist.read("cells/ala_ebufn_1.spice"))
outputs = check.read_results(sys.argv[1], cell, corner, header)
pool = Pool(jobs=2, cache=sys.argv[2], run_root=sys.argv[3])
result = drive(pool, check.check_outputs(outputs, cell, corner, tables.Thresholds.from_header(header, corner.vdd)))
print("\\n".join(check.report(corner, [result], 0.0)))
"""


def figure(root, path, shared, run):
    result = subprocess.run([sys.executable, "-c", FIGURE, str(path), str(shared.folder / "cache"),
                             str(shared.folder / run)], cwd=root, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(root / "src")})
    assert result.returncode == 0, result.stdout + result.stderr
    print(result.stdout)
    return float(re.search(r"^three_state_tables = (\S+)$", result.stdout, re.MULTILINE).group(1))


@pytest.mark.parametrize("group", [1, 2])
def test_swapped_rise_and_fall_tables_exceed_the_bound(shared, group):
    # a swap of rise and fall where the table code assigns an enable or a disable measurement
    corner, header, thresholds = corner_and_levels()
    path = filled(shared)
    data = json.loads(path.read_text())
    timing = data["pins"][2]["timing"][group]
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        timing[rise], timing[fall] = timing[fall], timing[rise]
    swapped = shared.folder / f"swapped_{group}.json"
    swapped.write_text(json.dumps(data))
    (output,) = check.read_results(swapped, ebufn(), corner, header)
    result = drive(shared.pool, check.check_outputs([output], ebufn(), corner, thresholds))
    worst = {entry["table"].label: entry["worst"]["ratio"] for entry in result["tables"]}
    kind = "three_state_enable" if group == 1 else "three_state_disable"
    assert all(ratio > 1 for label, ratio in worst.items() if kind in label and "cell_" in label), worst
    assert all(ratio < 1 for label, ratio in worst.items() if kind not in label), worst


def test_the_fault_patch_says_that_it_is_a_deliberate_bug():
    assert FAULT.read_text().splitlines()[0].startswith("deliberate test bug: ")


def test_a_check_that_places_the_whole_index_exceeds_the_bound(shared, tmp_path):
    path = filled(shared)
    assert figure(ROOT, path, shared, "run-clean") <= 1

    faulty = tmp_path / "copy"
    for folder in ("src", "cells", "signoff"):
        shutil.copytree(ROOT / folder, faulty / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULT)], cwd=faulty,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert figure(faulty, path, shared, "run-faulty") > 1


# verify

def test_verify_fails_when_a_three_state_table_is_missing(tmp_path, monkeypatch, capsys):
    data = results()
    del data["pins"][2]["timing"][0]["fall_transition"]
    folder = tmp_path / "built" / "cells" / CORNER
    folder.mkdir(parents=True)
    (folder / "ala_ebufn_1.json").write_text(json.dumps(data))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.chdir(ROOT)
    code = verify.run(["--corner", CORNER, "--cells", "ala_ebufn_1", "--built", str(tmp_path / "built"),
                       "--jobs", "1"])
    captured = capsys.readouterr()
    assert code == 1
    assert "has no fall_transition" in captured.err
    assert "three_state_tables =" not in captured.out


def test_report_gives_each_table_its_worst_point_and_the_count():
    corner = corners.load(LIMITS, [CORNER])[0]
    edge = check.pick("combinational", "cell_rise")

    def entry(name, value):
        table = check.Table("c", "Z", "A->Z combinational", name, edge, "A", [], [], [], [])
        point = {"ratio": value, "where": "centre", "slew": 0.1e-9, "net": 6e-15, "load": 2e-15,
                 "written": 100e-12, "direct": 99e-12}
        return {"table": table, "points": 5, "worst": point}

    lines = check.report(corner, [{"tables": [entry("cell_rise", 0.25), entry("cell_fall", 0.5)],
                                   "transients": 7}], 1.31)
    assert lines[-1] == "three_state_tables = 0.5"
    assert lines[-2] == f"# {CORNER} three_state_tables: 2 tables, 10 points checked, 7 transients, 1.3 s of ngspice"
    assert lines[0].startswith(f"# {CORNER} c Z A->Z combinational cell_rise: 0.250 of the bound at the centre")
    with pytest.raises(check.ThreeStateError):
        check.report(corner, [{"tables": [], "transients": 0}], 0.0)
