import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from atlimitarcs import tables

ROOT = Path(__file__).parents[1]
FAULTS = ROOT / "tests" / "faults"


def patched_copy(tmp_path, name=None):
    copy = tmp_path / "copy"
    for folder in ("src", "cells", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if name is None:
        return copy
    patch = FAULTS / f"{name}.patch"
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def run_copy(copy, code):
    result = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True,
                            env={**__import__("os").environ, "PYTHONPATH": str(copy / "src")})
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.parametrize("name", ["removed_pulldown", "swapped_edge", "doubled_channel_length",
                                  "swapped_enable_edge", "swapped_disable_edge"])
def test_patch_says_that_it_is_a_deliberate_bug(name):
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
    assert first.startswith("deliberate test bug: ")


def test_every_fault_entry_names_a_patch_here():
    config = tomllib.loads((ROOT / "signoff" / "atlimitarcs.toml").read_text())
    patches = sorted(Path(entry["patch"]).name for entry in config["fault"])
    assert patches == sorted(["removed_pulldown.patch", "removed_pulldown.patch", "swapped_edge.patch",
                              "doubled_channel_length.patch", "swapped_enable_edge.patch",
                              "swapped_disable_edge.patch"])


def test_removed_pulldown_is_reported_by_arcs_expect(tmp_path):
    copy = patched_copy(tmp_path, "removed_pulldown")
    result = subprocess.run([sys.executable, "-m", "atlimitarcs", "arcs", "cells/ala_nand3_1.spice",
                             "--expect", "cells/ala_nand3_1.v"], cwd=copy, capture_output=True, text=True,
                            env={**__import__("os").environ, "PYTHONPATH": str(copy / "src")})
    assert result.returncode == 1, result.stdout + result.stderr
    assert "function differs: Y at A=1 B=1 C=1: netlist Z, cells/ala_nand3_1.v 0" in result.stdout

    clean = subprocess.run([sys.executable, "-m", "atlimitarcs", "arcs", "cells/ala_nand3_1.spice",
                            "--expect", "cells/ala_nand3_1.v"], cwd=ROOT, capture_output=True, text=True)
    assert clean.returncode == 0 and "function differs" not in clean.stdout


ASSIGN = """
from types import SimpleNamespace
from atlimitarcs import corners, liberty, tables
corner = corners.load(corners.LIMITS, ["tt_027C_1v80"])[0]
thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
arc = SimpleNamespace(input="A", output="Y", kind="combinational")
setup = tables.Setup(None, arc, {}, ("1", "0"), corner, thresholds, "", [], "inverter")
values = {"delay_1": 1.0, "slew_1": 2.0, "delay_2": 3.0, "slew_2": 4.0, "settle_1": 0.0, "settle_2": 1.8}
print(sorted(tables.assign(setup, values).items()))
"""


def test_swapped_edge_moves_the_measurement_to_the_other_table(tmp_path):
    clean = run_copy(ROOT, ASSIGN)
    faulty = run_copy(patched_copy(tmp_path, "swapped_edge"), ASSIGN)
    # an inverter falls after its input rises: delay_1 is a fall delay
    assert clean.strip() == ("[('cell_fall', 1.0), ('cell_rise', 3.0), ('fall_transition', 2.0), "
                             "('rise_transition', 4.0)]")
    assert faulty.strip() == ("[('cell_fall', 3.0), ('cell_rise', 1.0), ('fall_transition', 4.0), "
                              "('rise_transition', 2.0)]")


NETLIST = """
from atlimitarcs import decks, netlist
print(decks.netlist(netlist.read("cells/ala_nand3_1.spice")))
"""


def test_doubled_channel_length_reaches_the_deck(tmp_path):
    clean = run_copy(ROOT, NETLIST)
    faulty = run_copy(patched_copy(tmp_path, "doubled_channel_length"), NETLIST)
    assert clean.count(" l=0.15 ") == 6 and " l=0.3 " not in clean
    assert faulty.count(" l=0.3 ") == 6 and " l=0.15 " not in faulty


DELAY = """
from atlimitarcs import confirm, corners, liberty, netlist, recognise, tables
from atlimitarcs.flow import drive
from atlimitarcs.pool import Pool
corner = corners.load(corners.LIMITS, ["tt_027C_1v80"])[0]
thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
cell = recognise.recognise(netlist.read("cells/ala_nand3_1.spice"))
pool = Pool(jobs=1, cache="build/fault-cache", run_root="build/fault-run")
confirmed = drive(pool, confirm.confirm(cell, corner, thresholds))
[setup] = [setup for setup in tables.setups(cell, corner, thresholds) if setup.arc.input == "A"]
[[values]] = pool.run([tables.job(setup, [(tables.FIRST_SLEW, tables.FIRST_LOAD)])])
print(confirmed.segments, tables.assign(setup, values)["cell_fall"])
"""


def test_doubled_channel_length_is_confirmed_and_moves_the_delay(tmp_path):
    # the rebuild is no longer refused by the confirmation, so the fault shows in the delays it writes
    clean = run_copy(patched_copy(tmp_path / "clean"), DELAY).split()
    faulty = run_copy(patched_copy(tmp_path / "faulty", "doubled_channel_length"), DELAY).split()
    assert clean[0] == faulty[0] == "284"
    before, after = float(clean[1]), float(faulty[1])
    bound = max(tables.BOUND_FRACTION * before, tables.BOUND_TIME)
    assert after - before > 5 * bound


THREE_STATE = """
from atlimitarcs import corners, liberty, netlist, recognise, tables
corner = corners.load(corners.LIMITS, ["tt_027C_1v80"])[0]
thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
cell = recognise.recognise(netlist.read("cells/ala_ebufn_1.spice"))
for setup in tables.setups(cell, corner, thresholds):
    if setup.kind == "three_state_enable":
        values = {"delay_1": 1.0, "slew_1": 2.0, "settle_1": 1.8 if setup.driven() == "1" else 0.0,
                  "released": 0.0 if setup.driven() == "1" else 1.8}
    elif setup.kind == "three_state_disable":
        high = setup.driven() == "1"
        values = {"delay_1": 1.0, "slew_1": 2.0, "current_before": 1e-4 if high else -1e-4,
                  "level_before": 1.8 if high else 0.0, "level_after": 0.0 if high else 1.8}
    else:
        continue
    print(setup.kind, setup.driven(), sorted(tables.assign(setup, values)))
"""


@pytest.mark.parametrize("name, kind", [("swapped_enable_edge", "three_state_enable"),
                                        ("swapped_disable_edge", "three_state_disable")])
def test_a_three_state_swap_moves_the_measurement_to_the_other_edge(tmp_path, name, kind):
    clean = [line.split(" ", 2) for line in run_copy(ROOT, THREE_STATE).splitlines()]
    faulty = [line.split(" ", 2) for line in run_copy(patched_copy(tmp_path, name), THREE_STATE).splitlines()]
    assert len(clean) == len(faulty) == 4
    for (clean_kind, level, clean_tables), (_, _, faulty_tables) in zip(clean, faulty):
        if clean_kind != kind:
            assert faulty_tables == clean_tables
            continue
        swapped = clean_tables.replace("rise", "@").replace("fall", "rise").replace("@", "fall")
        assert faulty_tables == swapped != clean_tables
