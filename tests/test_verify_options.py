import json

import pytest

from test_bad_inputs import atlimitarcs


@pytest.fixture
def built(tmp_path):
    """A results folder whose ala_inv_1 was built with the default budget."""
    results = tmp_path / "build" / "cells" / "tt_027C_1v80" / "ala_inv_1.json"
    results.parent.mkdir(parents=True)
    results.write_text(json.dumps({"report": {"budget": {"period": 0.8, "current_density": 1.0,
                                                         "wire_width": 0.3}}}))
    return tmp_path / "build", results


def verify(built, *extra, tmp_path):
    folder, _ = built
    return atlimitarcs("verify", "--corner", "tt_027C_1v80", "--cells", "ala_inv_1", "--built", folder, *extra,
                       environment={"SIGNOFF_DIR": None, "TMPDIR": str(tmp_path)})


@pytest.mark.parametrize("extra, line", [
    (["--period", "-1"], "atlimitarcs verify: --period must be a positive number, not -1.0"),
    (["--period", "0"], "atlimitarcs verify: --period must be a positive number, not 0.0"),
    (["--current-density", "0"], "atlimitarcs verify: --current-density must be a positive number, not 0.0"),
    (["--wire-width", "-0.3"], "atlimitarcs verify: --wire-width must be a positive number, not -0.3"),
    (["--jobs", "0"], "atlimitarcs verify: --jobs must be at least 1, not 0"),
    (["--cells", "ala_inv_1,ala_inv_1"], "atlimitarcs verify: --cells names ala_inv_1 twice"),
])
def test_a_bad_option_is_refused_in_one_line(built, tmp_path, extra, line):
    result = verify(built, *extra, tmp_path=tmp_path)
    assert result.returncode == 1 and result.stderr.splitlines() == [line]


@pytest.mark.parametrize("option, value, written", [("--period", "2", "0.8"), ("--current-density", "1.5", "1"),
                                                    ("--wire-width", "0.31", "0.3")])
def test_a_budget_other_than_the_built_one_is_refused(built, tmp_path, option, value, written):
    result = verify(built, option, value, tmp_path=tmp_path)
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"atlimitarcs verify: {option} {value} is not the {written} that "
                                          f"{built[1]} was built with"]


def test_a_build_without_its_budget_is_refused(built, tmp_path):
    built[1].write_text(json.dumps({"report": {}}))
    result = verify(built, tmp_path=tmp_path)
    assert result.returncode == 1 and "no budget of the build" in result.stderr


def test_the_run_folder_is_removed(built, tmp_path):
    verify(built, "--period", "2", tmp_path=tmp_path)
    verify(built, "--period", "-1", tmp_path=tmp_path)
    assert not list(tmp_path.glob("atlimitarcs-verify-*"))


def test_at_most_needs_a_figure_to_bound(built, tmp_path):
    result = verify(built, "--at-most", "1", tmp_path=tmp_path)
    assert result.returncode == 2 and result.stderr.splitlines() == ["atlimitarcs verify: --at-most needs --only"]


@pytest.mark.parametrize("figure, meets", [(0.999, True), (1.0, True), (1.001, False), (float("nan"), False)])
def test_a_figure_within_its_bound(figure, meets):
    from atlimitarcs import verify as verify_module
    assert verify_module.within(figure, 1.0) is meets
