from pathlib import Path

import pytest

from atlimitarcs import corners

CASES = Path(__file__).parent / "cases" / "limits"
LIMITS = Path(__file__).parents[1] / "signoff" / "atlimitarcs.limits.toml"


def test_specification_corners():
    names = [corner.name for corner in corners.load(LIMITS)]
    assert names == ["tt_027C_1v80", "ss_n40C_1v60", "ss_027C_1v60", "ss_125C_1v60"]
    hot = corners.load(LIMITS, ["ss_125C_1v60"])[0]
    assert (hot.process, hot.vdd, hot.temp) == ("ss", 1.6, 125.0)


def test_wrong_kit_name_fails():
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.load(CASES / "nokit.limits.toml")


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="no such"):
        corners.load(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = sky130\n[[corner\n")
    with pytest.raises(corners.CornerError):
        corners.load(garbled)
    with pytest.raises(corners.CornerError, match="vdd"):
        corners.load(CASES / "no_vdd.limits.toml")


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="ff_n40C_1v95"):
        corners.load(LIMITS, ["ff_n40C_1v95"])


def test_model_section_lists_the_process_files():
    params, includes = corners.model_section("ss")
    assert ".param mismatch_factor=1" in params
    names = [path.name for path in includes]
    assert "parameters_fet_ss.spice" in names and "ss.spice" in names
    assert all(path.exists() for path in includes)
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.model_section("nokit")


def test_process_the_kit_lacks_names_the_limits_file():
    path = CASES / "nokit_process.limits.toml"
    with pytest.raises(corners.CornerError, match=rf"^{path}: corner nokit_027C_1v80: process 'nokit' is not a "
                                                  r"section of .*sky130\.lib\.spice$"):
        corners.load(path)


def test_corner_named_twice_fails():
    with pytest.raises(corners.CornerError, match="^corner ss_125C_1v60 is named twice$"):
        corners.load(LIMITS, ["ss_125C_1v60", "tt_027C_1v80", "ss_125C_1v60"])
