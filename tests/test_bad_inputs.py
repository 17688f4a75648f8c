import contextlib
import io
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from atlimitarcs import cli

ROOT = Path(__file__).parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
MODELS = (KIT / "sky130A/libs.tech/combined/continuous/models_fet.spice").resolve()
KIT_LIBRARY = (KIT / "sky130A/libs.tech/combined/sky130.lib.spice")
NFET_BINS = (f"the bins of sky130_fd_pr__nfet_01v8 in the kit's tt section (w 0.42 to 1010 um a finger, "
             f"l 0.15 to 20.2 um, model nshort_model in {MODELS})")
LIBRARY = "lib/atlimitarcs__tt_027C_1v80.lib"
NETLIST = "designs/samples/adder_bus.tt_027C_1v80.v"


def atlimitarcs(*arguments, environment=None):
    """The command's entry point as a user runs it from the repository, in this process to save the start-up
    of an interpreter a case: its exit status and what it printed."""
    saved_environment, saved_folder, saved_temporary = dict(os.environ), os.getcwd(), tempfile.tempdir
    stdout, stderr = io.StringIO(), io.StringIO()

    # tempfile keeps the folder it found first, so TMPDIR of a case is read again
    tempfile.tempdir = None
    try:
        for name, value in (environment or {}).items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
        os.chdir(ROOT)
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            try:
                code = cli.main([str(argument) for argument in arguments])
            except SystemExit as error:
                code = error.code if isinstance(error.code, int) else 1
    finally:
        tempfile.tempdir = saved_temporary
        os.chdir(saved_folder)
        os.environ.clear()
        os.environ.update(saved_environment)
    return subprocess.CompletedProcess(["atlimitarcs", *map(str, arguments)], code, stdout.getvalue(),
                                       stderr.getvalue())


@pytest.fixture
def blocked(tmp_path):
    """A path whose parent is a file, which no user can make into a folder."""
    (tmp_path / "a_file").write_text("")
    return tmp_path / "a_file" / "out"


# every case: arguments, environment, exit status and the one line printed on stderr, with {tmp} and {blocked}
CASES = {
    # tracebacks
    "centres_unbuilt_cell": (
        ["centres", "--cells", "ala_inv_1", "--corners", "tt_027C_1v80", "--built", "{tmp}/build"], {}, 1,
        "atlimitarcs centres: {tmp}/build/cells/tt_027C_1v80/ala_inv_1.json: no such file, so ala_inv_1 is not "
        "built at tt_027C_1v80 (atlimitarcs lib --cells ala_inv_1 --corners tt_027C_1v80 --out {tmp}/build "
        "builds it)"),
    "centres_unknown_corner": (
        ["centres", "--cells", "ala_inv_1", "--corners", "nokit_corner"], {}, 1,
        "atlimitarcs centres: signoff/atlimitarcs.limits.toml: unknown corner nokit_corner"),
    "centres_jobs_0": (
        ["centres", "--cells", "ala_inv_1", "--corners", "tt_027C_1v80", "--jobs", "0"], {}, 1,
        "atlimitarcs centres: --jobs must be at least 1, not 0"),
    "centres_missing_netlist": (
        ["centres", "--cells", "nokit_cell", "--corners", "tt_027C_1v80"], {}, 1,
        "atlimitarcs centres: cells/nokit_cell.spice:0: cannot open cells/nokit_cell.spice: "
        "No such file or directory"),
    "study_jobs_0": (
        ["study", "--jobs", "0"], {}, 1, "atlimitarcs study: --jobs must be at least 1, not 0"),
    "study_slew_limit_negative": (
        ["study", "--slew-limit", "-1"], {}, 1, "atlimitarcs study: --slew-limit must be a positive number, not -1"),
    "study_limit_0": (
        ["study", "--limit", "0"], {}, 1, "atlimitarcs study: --limit must be a positive number, not 0"),
    "lib_out_unwritable": (
        ["lib", "--cells", "ala_inv_1", "--corners", "tt_027C_1v80", "--out", "{blocked}"], {}, 1,
        "atlimitarcs lib: --out {blocked} cannot be written: {tmp}/a_file is a file, not a folder"),
    "lib_cache_unwritable": (
        ["lib", "--cells", "ala_inv_1", "--corners", "tt_027C_1v80", "--out", "{tmp}/build"],
        {"ATLIMITARCS_CACHE": "{blocked}"}, 1,
        "atlimitarcs lib: the cache folder {blocked} cannot be written: {tmp}/a_file is a file, not a folder"),
    "techmap_out_unwritable": (
        ["techmap", "--out", "{blocked}/techmap.v"], {}, 1,
        "atlimitarcs techmap: --out {blocked}/techmap.v cannot be written: {tmp}/a_file is a file, not a folder"),
    "techmap_map_unwritable": (
        ["techmap", "--liberty", LIBRARY, "--out", "{tmp}/techmap.v", "--map", "{blocked}/mapped.v"], {}, 1,
        "atlimitarcs techmap: --map {blocked}/mapped.v cannot be written: {tmp}/a_file is a file, not a folder"),
    "spef_out_unwritable": (
        ["spef", NETLIST, "--liberty", LIBRARY, "--wires", "designs/adder_bus.wires", "--out", "{blocked}/a.spef"],
        {}, 1,
        "atlimitarcs spef: --out {blocked}/a.spef cannot be written: {tmp}/a_file is a file, not a folder"),
    "sta_sdf_unwritable": (
        ["sta", NETLIST, "--liberty", LIBRARY, "--spef", "{tmp}/a.spef", "--sdf", "{blocked}/a.sdf"], {}, 1,
        "atlimitarcs sta: --sdf {blocked}/a.sdf cannot be written: {tmp}/a_file is a file, not a folder"),
    "sta_log_unwritable": (
        ["sta", NETLIST, "--liberty", LIBRARY, "--spef", "{tmp}/a.spef", "--sdf", "{tmp}/a.sdf", "--log",
         "{blocked}/sta.log"], {}, 1,
        "atlimitarcs sta: --log {blocked}/sta.log cannot be written: {tmp}/a_file is a file, not a folder"),

    # the reader
    "arcs_negative_width": (
        ["arcs", "tests/cases/bins/negative_width.spice"], {}, 2,
        f"tests/cases/bins/negative_width.spice:3: X0: w = -1 um lies outside {NFET_BINS}"),
    "arcs_width_in_metres": (
        ["arcs", "tests/cases/bins/width_in_metres.spice"], {}, 2,
        f"tests/cases/bins/width_in_metres.spice:3: X0: w = 1e-06 um lies outside {NFET_BINS}"),
    "arcs_long_channel": (
        ["arcs", "tests/cases/bins/long_channel.spice"], {}, 2,
        f"tests/cases/bins/long_channel.spice:3: X0: l = 30 um lies outside {NFET_BINS}"),
    "arcs_narrow_fingers": (
        ["arcs", "tests/cases/bins/narrow_fingers.spice"], {}, 2,
        f"tests/cases/bins/narrow_fingers.spice:3: X0: w/nf = 0.4 um (w = 0.8 um, nf = 2) lies outside {NFET_BINS}"),
    "lib_width_in_metres": (
        ["lib", "--cells", "width_in_metres", "--cells-dir", "tests/cases/bins", "--corners", "tt_027C_1v80",
         "--out", "{tmp}/build"], {}, 1,
        f"atlimitarcs lib: tests/cases/bins/width_in_metres.spice:3: X0: w = 1e-06 um lies outside {NFET_BINS}"),

    # names given twice
    "lib_cells_twice": (
        ["lib", "--cells", "ala_inv_1,ala_inv_1"], {}, 1, "atlimitarcs lib: --cells names ala_inv_1 twice"),
    "lib_corners_twice": (
        ["lib", "--cells", "ala_inv_1", "--corners", "tt_027C_1v80,tt_027C_1v80"], {}, 1,
        "atlimitarcs lib: --corners names tt_027C_1v80 twice"),
    "limits_cells_twice": (
        ["limits", "--cells", "ala_inv_1,ala_inv_1"], {}, 1, "atlimitarcs limits: --cells names ala_inv_1 twice"),
    "limits_corners_twice": (
        ["limits", "--corners", "ss_027C_1v60,ss_027C_1v60"], {}, 1,
        "atlimitarcs limits: --corners names ss_027C_1v60 twice"),
    "study_cells_twice": (
        ["study", "--cells", "ala_inv_1,ala_inv_1"], {}, 1, "atlimitarcs study: --cells names ala_inv_1 twice"),
    "study_corners_twice": (
        ["study", "--corners", "tt_027C_1v80,tt_027C_1v80"], {}, 1,
        "atlimitarcs study: --corners names tt_027C_1v80 twice"),
    "centres_cells_twice": (
        ["centres", "--cells", "ala_inv_1,ala_inv_1", "--corners", "tt_027C_1v80"], {}, 1,
        "atlimitarcs centres: --cells names ala_inv_1 twice"),
    "centres_corners_twice": (
        ["centres", "--cells", "ala_inv_1", "--corners", "tt_027C_1v80,tt_027C_1v80"], {}, 1,
        "atlimitarcs centres: --corners names tt_027C_1v80 twice"),
    "compare_corners_twice": (
        ["compare", "--corners", "tt_025C_1v80,tt_025C_1v80"], {}, 1,
        "atlimitarcs compare: --corners names tt_025C_1v80 twice"),
    "techmap_cells_twice": (
        ["techmap", "--cells", "ala_inv_1,ala_inv_1", "--out", "{tmp}/techmap.v"], {}, 1,
        "atlimitarcs techmap: --cells names ala_inv_1 twice"),

    # smaller ones
    "limits_temp_nan": (
        ["limits", "--temp", "nan"], {}, 1, "atlimitarcs limits: --temp nan is not a temperature"),
    "limits_temp_below_corners": (
        ["limits", "--temp", "-100"], {}, 1,
        "atlimitarcs limits: --temp -100 lies below the coldest corner (-40 C), and only a temperature above "
        "125 C is extrapolated"),
    "limits_temp_within_corners": (
        ["limits", "--temp", "-40"], {}, 1,
        "atlimitarcs limits: --temp -40 lies within the signed-off corners (-40 to 125 C), and only a "
        "temperature above 125 C is extrapolated"),
    "compare_unknown_corner": (
        ["compare", "--corners", "nokit_corner"], {}, 1,
        "atlimitarcs compare: signoff/kitref.limits.toml: unknown corner nokit_corner"),
    "arcs_pdk_root_unset": (
        ["arcs", "cells/ala_inv_1.spice"], {"PDK_ROOT": None}, 2,
        "cannot read the kit's device models: PDK_ROOT is not set (it must name the folder that holds sky130A)"),
    "arcs_pdk_root_wrong": (
        ["arcs", "cells/ala_inv_1.spice"], {"PDK_ROOT": "{tmp}"}, 2,
        "cannot read the kit's device models: PDK_ROOT={tmp} holds no sky130A (it must name the folder that "
        "holds sky130A)"),
    "lib_pdk_root_wrong": (
        ["lib", "--cells", "ala_inv_1", "--corners", "tt_027C_1v80"], {"PDK_ROOT": "{tmp}"}, 1,
        "atlimitarcs lib: PDK_ROOT={tmp} holds no sky130A (it must name the folder that holds sky130A)"),
    "lib_unknown_process": (
        ["lib", "--cells", "ala_inv_1", "--limits", "tests/cases/limits/nokit_process.limits.toml"], {}, 1,
        f"atlimitarcs lib: tests/cases/limits/nokit_process.limits.toml: corner nokit_027C_1v80: process "
        f"'nokit' is not a section of {KIT_LIBRARY}"),
    "spef_empty_liberty": (
        ["spef", NETLIST, "--liberty", "tests/cases/liberty/empty.lib", "--wires", "designs/adder_bus.wires",
         "--out", "{tmp}/a.spef"], {}, 1,
        "atlimitarcs spef: tests/cases/liberty/empty.lib: cannot parse the Liberty file, it is empty"),
    "techmap_garbled_liberty": (
        ["techmap", "--liberty", "tests/cases/liberty/garbled_attribute.lib", "--out", "{tmp}/techmap.v"], {}, 1,
        "atlimitarcs techmap: tests/cases/liberty/garbled_attribute.lib:7: cannot parse the Liberty file, '0.002' "
        "is not expected there"),
    "sta_garbled_liberty": (
        ["sta", NETLIST, "--liberty", "tests/cases/liberty/garbled_attribute.lib", "--spef",
         "tests/cases/sta/extra_net.spef.txt", "--sdf", "{tmp}/a.sdf"], {}, 1,
        "atlimitarcs sta: tests/cases/liberty/garbled_attribute.lib:7: cannot parse the Liberty file, '0.002' is "
        "not expected there"),
}


@pytest.mark.parametrize("name", CASES)
def test_bad_input_gets_one_line(name, tmp_path, blocked):
    arguments, environment, status, line = CASES[name]

    def filled(text):
        return None if text is None else text.replace("{tmp}", str(tmp_path)).replace("{blocked}", str(blocked))

    result = atlimitarcs(*map(filled, arguments),
                         environment={key: filled(value) for key, value in environment.items()})
    assert (result.returncode, result.stderr.splitlines()) == (status, [filled(line)]), result.stdout


# the cache

CELL_ARGUMENTS = ["lib", "--cells", "ala_inv_1", "--corners", "tt_027C_1v80", "--jobs", "2"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """ala_inv_1 at tt_027C_1v80 from an empty cache of its own, and the library that it wrote."""
    folder = tmp_path_factory.mktemp("cached")
    environment = {"ATLIMITARCS_CACHE": str(folder / "cache")}
    result = atlimitarcs(*CELL_ARGUMENTS, "--out", folder / "build", environment=environment)
    assert result.returncode == 0, result.stderr
    library = folder / "build" / "lib" / "tt_027C_1v80" / "atlimitarcs__tt_027C_1v80.lib"
    return folder, environment, library, library.read_text()


def rebuilt(built):
    folder, environment, library, _ = built
    result = atlimitarcs(*CELL_ARGUMENTS, "--out", folder / "build", environment=environment)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines(), library.read_text()


def delay_entry(folder):
    for path in sorted((folder / "cache").glob("*/*.json")):
        if "delay_1" in json.loads(path.read_text())["results"]:
            return path
    raise AssertionError("no cache entry holds a delay")


def scaled(path):
    entry = json.loads(path.read_text())
    entry["results"] = {name: value * 1.3 for name, value in entry["results"].items()}
    path.write_text(json.dumps(entry))


def not_utf8(path):
    path.write_bytes(b"\xff\xfe\x00not a cache entry\x80")


def without_digest(path):
    entry = json.loads(path.read_text())
    del entry["digest"]
    path.write_text(json.dumps(entry))


@pytest.mark.parametrize("change", [scaled, not_utf8, without_digest])
def test_changed_cache_entry_is_run_again(built, change):
    folder, _, _, library = built
    path = delay_entry(folder)
    original = json.loads(path.read_text())
    change(path)

    lines, rebuilt_library = rebuilt(built)
    report = [line for line in lines if line.startswith("lib 1 cells x 1 corners: ")]
    assert len(report) == 1 and ", 1 decks, 1 transients, " in report[0]
    assert json.loads(path.read_text())["results"] == original["results"]
    assert rebuilt_library == library


def test_cached_run_prints_no_empty_progress_line(built):
    lines, _ = rebuilt(built)
    assert not [line for line in lines if line.startswith("progress:")]
    report = [line for line in lines if line.startswith("lib 1 cells x 1 corners: ")]
    assert len(report) == 1 and ", 0 decks, 0 transients, " in report[0]


def test_cached_run_prints_one_wall_time(built):
    lines, _ = rebuilt(built)
    assert len([line for line in lines if "wall" in line]) == 1


# the import circle

@pytest.mark.parametrize("module", ["options", "limits_command", "centres", "study", "compare", "techmap", "spef",
                                    "sta", "arcs_command"])
def test_commands_do_not_import_the_cli(module):
    code = f"import sys, atlimitarcs.{module}; print('atlimitarcs.cli' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    assert (result.returncode, result.stdout) == (0, "False\n"), result.stderr
