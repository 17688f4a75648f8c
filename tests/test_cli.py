import io
from pathlib import Path

import pytest

from atlimitarcs import build, cli, corners, liberty, options, tables
from atlimitarcs.pool import Pool, SimulationError
from atlimitarcs.progress import Progress

LIMITS = Path(__file__).parents[1] / "signoff" / "atlimitarcs.limits.toml"


def test_help_lists_the_commands(capsys):
    assert cli.main(["--help"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("usage: atlimitarcs COMMAND")
    assert "\n  arcs " in out and "\n  lib " in out


def test_lib_help_exits_zero(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["lib", "--help"])
    assert stop.value.code == 0
    assert "--jobs" in capsys.readouterr().out


def test_no_command_is_a_usage_error(capsys):
    assert cli.main([]) == 2
    assert cli.main(["characterise"]) == 2
    assert "unknown command 'characterise'" in capsys.readouterr().err


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_give_one_line(capsys, jobs):
    assert cli.main(["lib", "--jobs", jobs]) == 1
    err = capsys.readouterr().err
    assert err == f"atlimitarcs lib: --jobs must be at least 1, not {jobs}\n"


def test_jobs_of_one_is_taken():
    assert cli.lib_options(["--jobs", "1"]).jobs == 1


def test_empty_cell_list_names_the_fault(capsys):
    assert cli.main(["lib", "--cells", ""]) == 1
    assert capsys.readouterr().err == "atlimitarcs lib: no cell was named (--cells is empty)\n"


def test_command_line_names_cells_and_corners():
    args = cli.lib_options(["--cells", "ala_inv_1,ala_nand3_1", "--corners", "ss_125C_1v60", "--jobs", "3"])
    assert cli.command_line(args) == ("atlimitarcs lib --cells ala_inv_1,ala_nand3_1 --corners ss_125C_1v60 "
                                      "--period 0.8 --current-density 1 --wire-width 0.3")


@pytest.mark.parametrize("option, value, fails", [("--period", "0", True), ("--period", "1e-9", False),
                                                  ("--current-density", "-1", True),
                                                  ("--wire-width", "nan", True), ("--wire-width", "0.14", False)])
def test_budget_options_must_be_positive(capsys, option, value, fails):
    if fails:
        assert cli.main(["lib", option, value]) == 1
        assert capsys.readouterr().err.startswith(f"atlimitarcs lib: {option} must be a positive number")
    else:
        assert cli.lib_options([option, value]) is not None


def test_budget_units():
    budget = options.budget(cli.lib_options(["--period", "2", "--current-density", "0.5", "--wire-width", "0.2"]))
    assert budget.period == pytest.approx(2e-9)
    # 0.5 mA/um over 0.2 um is 0.1 mA
    assert budget.current == pytest.approx(0.1e-3)


def test_simulation_failure_names_cell_corner_arc_and_point(tmp_path, capsys, monkeypatch):
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    subckt_path = Path(__file__).parent / "cases" / "measure" / "rc.spice"
    label = "rc tt_027C_1v80 A->Y"
    # a source on a node that the deck never defines makes ngspice fail in the first point
    fixed = (f"* {label}\n.include {subckt_path}\nv_bad a_node_nobody_drives 0 nosuchfunction(1)\n"
             f".param ramp=1e-11 load=1e-15 t1=5e-11 t2=1e-9\n.end\n")
    arc = type("Arc", (), {"input": "A", "output": "Y", "kind": "combinational"})
    setup = tables.Setup(None, arc, {}, ("0", "1"), corner, thresholds, fixed, [subckt_path], label,
                         estimate=(20e-12, 0.0))
    pool = Pool(jobs=1, cache=tmp_path / "cache", run_root=tmp_path / "run")
    with pytest.raises(SimulationError) as caught:
        pool.run([tables.job(setup, [(0.1e-9, 5e-15)])])
    first, *tail = str(caught.value).splitlines()
    assert first.startswith(f"{label}: point 0 (slew 0.1 ns, load 5 fF): ")
    assert tail and all(line.startswith("  ") for line in tail)

    def failing(*args, **kwargs):
        raise caught.value

    monkeypatch.setattr(build, "run", failing)
    assert cli.main(["lib", "--jobs", "1"]) == 1
    assert capsys.readouterr().err.splitlines()[0] == f"atlimitarcs lib: {first}"


class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


def test_progress_in_a_log_at_most_every_period():
    stream, clock = io.StringIO(), Clock()
    progress = Progress(stream, every=10.0, clock=clock)
    progress.plan("tt_027C_1v80", 10)
    progress.plan("ss_125C_1v60", 4)
    clock.now = 9.9
    progress.finish("tt_027C_1v80", 3)
    assert stream.getvalue() == ""
    clock.now = 10.0
    progress.finish("tt_027C_1v80", 3)
    assert stream.getvalue() == "progress: tt_027C_1v80 6/10, ss_125C_1v60 0/4 points simulated\n"
    clock.now = 19.9
    progress.finish("ss_125C_1v60", 4)
    assert stream.getvalue().count("\n") == 1


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_on_a_terminal_rewrites_one_line():
    stream, clock = Terminal(), Clock()
    progress = Progress(stream, clock=clock)
    assert progress.every == 2.0
    progress.plan("tt_027C_1v80", 2)
    clock.now = 2.0
    progress.finish("tt_027C_1v80", 1)
    clock.now = 4.0
    progress.finish("tt_027C_1v80", 1)
    progress.close()
    assert stream.getvalue() == ("\rprogress: tt_027C_1v80 1/2 points simulated\033[K"
                                 "\rprogress: tt_027C_1v80 2/2 points simulated\033[K\n")


def test_pending_list_needs_keep_going(capsys):
    assert cli.main(["lib", "--pending", "signoff/pending"]) == 1
    assert capsys.readouterr().err == ("atlimitarcs lib: --pending needs --keep-going, without which any part "
                                       "left out stops the run\n")
    args = cli.lib_options(["--keep-going", "--pending", "signoff/pending"])
    assert cli.command_line(args).endswith("--keep-going --pending signoff/pending")
