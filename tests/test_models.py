import dataclasses
import tomllib
from pathlib import Path

import pytest

from atlimitarcs import cli, compare, corners, decks, liberty, model_compare, netlist, pending, recognise, tables
from atlimitarcs.flow import drive, gather
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
INV_1 = "sky130_fd_sc_hd__inv_1"
FIXTURE = ROOT / "tests" / "fixtures" / f"{INV_1}.extracted.spice"
TYPICAL = corners.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SLOW = corners.Corner("ss_100C_1v60", "ss", 1.6, 100.0)


def inv_1():
    return recognise.recognise(netlist.read(FIXTURE, cell=INV_1))


def one_line(text):
    return text.endswith("\n") and text.count("\n") == 1


# refusals

@pytest.mark.parametrize("command", ["lib", "verify", "limits", "study", "centres", "arcs", "techmap", "spef",
                                     "sta"])
@pytest.mark.parametrize("words", [["--models", "binned"], ["--models=binned"]])
def test_every_command_but_compare_refuses_the_model_set(capsys, command, words):
    assert cli.main([command, *words]) == 2
    err = capsys.readouterr().err
    assert one_line(err)
    assert err.startswith(f"atlimitarcs {command}: --models is an option of compare only")


@pytest.mark.parametrize("name", ["nokit", "combined"])
def test_compare_takes_only_the_binned_set(capsys, name):
    assert cli.main(["compare", "--models", name]) == 1
    err = capsys.readouterr().err
    assert one_line(err)
    assert err == (f"atlimitarcs compare: --models takes binned, which is measured beside the combined set, "
                   f"not {name!r}\n")


def test_an_unknown_model_set_has_no_folder():
    with pytest.raises(corners.CornerError, match="unknown model set 'nokit' \\(known: binned, combined\\)"):
        corners.models_dir("nokit")
    with pytest.raises(corners.CornerError, match="unknown model set 'nokit'"):
        decks.models(dataclasses.replace(TYPICAL, models="nokit"))


@pytest.mark.parametrize("folder", ["build/kitref", "build/kitref/models", "build/lib/x", "build/cache",
                                    "build/extracted", "signoff", "build", "."])
def test_the_comparison_keeps_out_of_what_the_signoff_reads(tmp_path, monkeypatch, folder):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("ATLIMITARCS_CACHE", raising=False)
    with pytest.raises(model_compare.UsageError, match="which the sign-off reads"):
        model_compare.guarded_folder(Path(folder))


def test_the_comparison_keeps_out_of_the_cache_that_the_environment_names(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("ATLIMITARCS_CACHE", str(tmp_path / "elsewhere"))
    with pytest.raises(model_compare.UsageError, match="which the sign-off reads"):
        model_compare.guarded_folder(tmp_path / "elsewhere" / "models")
    assert model_compare.guarded_folder(Path("build/models")) == Path("build/models")


def test_a_folder_in_the_signoff_inputs_is_refused_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["compare", "--models", "binned", "--folder", "build/kitref/models"]) == 1
    err = capsys.readouterr().err
    assert one_line(err) and "which the sign-off reads" in err


def test_the_ratio_needs_both_of_its_corners(capsys):
    assert cli.main(["compare", "--models", "binned", "--corners", "tt_025C_1v80,ss_n40C_1v60"]) == 1
    err = capsys.readouterr().err
    assert one_line(err) and "--corners must name ss_100C_1v60" in err


# the model set of a deck

def test_the_limits_files_give_the_combined_set():
    for path in (ROOT / "signoff" / "kitref.limits.toml", ROOT / "signoff" / "atlimitarcs.limits.toml"):
        for corner in corners.load(path):
            assert corner.models == "combined"
            text, includes = decks.models(corner)
            assert "libs.tech/combined/" in text and "libs.tech/ngspice" not in text
            assert all("libs.tech/ngspice" not in str(path) for path in includes)


def test_the_binned_set_gives_other_decks_and_other_cache_keys(tmp_path):
    cell = inv_1()
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), TYPICAL.vdd)
    pool = Pool(jobs=1, cache=tmp_path / "cache", run_root=tmp_path / "run")
    found = {}
    for models in ("combined", "binned"):
        setup = tables.setups(cell, dataclasses.replace(TYPICAL, models=models), thresholds)[0]
        job = tables.job(setup, [(0.01e-9, 5e-15)], estimate=0.1e-9)
        found[models] = (setup, pool.key(job, job.points[0]))
    combined, binned = found["combined"][0], found["binned"][0]
    assert found["combined"][1] != found["binned"][1]
    assert "libs.tech/ngspice/corners/tt.spice" in binned.fixed and "libs.tech/combined" not in binned.fixed
    assert "libs.tech/ngspice" not in combined.fixed

    # the binned section's files only include the models, so its key takes every file of the tree
    assert any(path.name.startswith("sky130_fd_pr__nfet_01v8__tt") for path in binned.includes)
    assert not any("libs.tech/combined" in str(path) for path in binned.includes)


def test_both_sets_run_with_the_same_spinit_settings():
    model_compare.same_spinit()


def test_a_spinit_that_sets_otherwise_fails(tmp_path, monkeypatch):
    for name, text in (("combined", "* init\nset ngbehavior=hsa\nset ng_nomodcheck\n"),
                       ("ngspice", "set ngbehavior=ps\nset ng_nomodcheck\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "spinit").write_text(text)
    monkeypatch.setattr(corners, "models_dir", lambda models: tmp_path / corners.MODEL_SETS[models])
    with pytest.raises(compare.CompareError, match="cannot run with the pool's .spiceinit"):
        model_compare.same_spinit()
    (tmp_path / "ngspice" / "spinit").unlink()
    with pytest.raises(compare.CompareError, match="spinit"):
        model_compare.same_spinit()


# slowest side state

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slowest_state_is_taken_in_both_orders(order):
    key, point = ("S", "X", "combinational"), (1e-11, 1e-15)
    states = [{"cell_rise": 2.0e-11, "cell_fall": 5.0e-11}, {"cell_rise": 3.0e-11, "cell_fall": 4.0e-11}]
    found = model_compare.slowest([(key, point, states[k]) for k in order])
    assert found == {key: {point: {"cell_rise": 3.0e-11, "cell_fall": 5.0e-11}}}


# the kit's ratio

KIT_SLOW = ([0.01, 0.1], [0.001, 0.01], [[0.02, 0.06], [0.04, 0.10]])
KIT_TYPICAL = ([0.01, 0.2], [0.001, 0.02], [[0.01, 0.03], [0.03, 0.05]])


def test_the_kit_ratio_interpolates_the_typical_table():
    expected = 0.06 / (0.01 + (0.03 - 0.01) * (0.01 - 0.001) / (0.02 - 0.001))
    assert model_compare.kit_ratio(KIT_SLOW, KIT_TYPICAL, 0.01, 0.01) == pytest.approx(expected)


def test_a_ratio_point_off_the_slow_index_fails():
    with pytest.raises(compare.CompareError, match="not a point of the kit's slow index"):
        model_compare.kit_ratio(KIT_SLOW, KIT_TYPICAL, 0.05, 0.01)


@pytest.mark.parametrize("typical", [([0.02, 0.2], [0.001, 0.02], [[0.01, 0.03], [0.03, 0.05]]),
                                     ([0.01, 0.2], [0.001, 0.005], [[0.01, 0.03], [0.03, 0.05]])])
def test_a_ratio_point_outside_the_typical_index_fails(typical):
    with pytest.raises(compare.CompareError, match="would be extrapolated"):
        model_compare.kit_ratio(KIT_SLOW, typical, 0.01, 0.01)


def test_a_ratio_position_past_the_kit_index_fails():
    with pytest.raises(compare.CompareError, match="outside the kit's 7 by 7 index"):
        model_compare.ratio_points(INV_1, liberty.read_kit_header(), ((1, 2), (7, 2)))


def test_the_ratio_points_lie_inside_the_typical_index_of_every_kit_cell():
    header = liberty.read_kit_header()
    for name in model_compare.KIT_CELLS:
        assert len(model_compare.ratio_points(name, header)) == len(model_compare.POSITIONS)


def test_a_ratio_point_past_the_typical_index_fails():
    with pytest.raises(compare.CompareError, match="outside the kit's index at tt_025C_1v80"):
        model_compare.ratio_points(INV_1, liberty.read_kit_header(), ((6, 2),))


# the ratio against two direct runs

def test_the_ratio_of_inv_1_at_one_point_is_the_quotient_of_two_direct_runs(tmp_path):
    cell, header = inv_1(), liberty.read_kit_header()
    point = model_compare.ratio_points(INV_1, header, ((1, 5),))[0]
    pool = Pool(jobs=2, cache=tmp_path / "cache", run_root=tmp_path / "run")
    asked = [(models, corner) for models in model_compare.SETS for corner in (TYPICAL, SLOW)]
    found = drive(pool, gather(model_compare.measure(cell, dataclasses.replace(corner, models=models), header,
                                                     [point], grid=False)
                               for models, corner in asked))
    measured = {}
    for (models, corner), (_, _, values) in zip(asked, found):
        measured.setdefault(models, {})[corner.name] = values
    rows = model_compare.ratio_rows(cell, [point], measured, header)
    assert [row["table"] for row in rows] == list(tables.TABLE_NAMES)

    # each direct run is one point of a plain setup with a fixed window, divided by hand
    thresholds = {corner.name: tables.Thresholds.from_header(header, corner.vdd) for corner in (TYPICAL, SLOW)}
    jobs, setups = [], []
    for models, corner in asked:
        setup = tables.setups(cell, dataclasses.replace(corner, models=models), thresholds[corner.name])[0]
        setups.append(setup)
        jobs.append(tables.job(setup, [point], estimate=2e-9))
    direct = {(models, corner.name): tables.assign(setup, values[0])
              for (models, corner), setup, values in zip(asked, setups, pool.run(jobs))}
    for row in rows:
        for models in model_compare.SETS:
            quotient = direct[(models, SLOW.name)][row["table"]] / direct[(models, TYPICAL.name)][row["table"]]
            assert row[models] == pytest.approx(quotient, rel=1e-3), (models, row["table"])
    falls = {models: next(row[models] for row in rows if row["table"] == "cell_fall") for models in model_compare.SETS}
    assert falls["binned"] != pytest.approx(falls["combined"], rel=0.05)


# the kit median as an accuracy gate

def test_every_locked_kit_corner_is_signed_off_or_listed_and_none_is_unlike_kit():
    configuration = (ROOT / "signoff" / "kitref.toml").read_text()
    assert "unlike_kit" not in configuration
    with_lib = {entry["name"] for entry in tomllib.loads(configuration).get("corner", []) if entry.get("lib")}
    listed = {key for _, key, _ in pending.read(ROOT / "signoff" / "pending")}
    for corner in corners.load(ROOT / "signoff" / "kitref.limits.toml"):
        left_out = pending.corner_key("kitref", corner.name) in listed
        assert (corner.name in with_lib) != left_out, corner.name
