import subprocess
import sys
from pathlib import Path

import pytest

from atlimitarcs import limits_command

ROOT = Path(__file__).parents[1]


def test_trend_is_the_quadratic_through_three_corners():
    points = [(-40.0, 3.0), (27.0, 2.0), (125.0, 4.0)]
    # values of 3 + a (t + 40) + b (t + 40)(t - 27) through the three points, checked at each of them
    for temp, value in points:
        assert limits_command.trend(points, temp) == pytest.approx(value)
    line = [(-40.0, 1.0), (27.0, 2.0), (125.0, 1.0 + 165.0 / 67.0)]
    assert limits_command.trend(line, 150.0) == pytest.approx(1.0 + 190.0 / 67.0)


@pytest.mark.parametrize("points", [[(-40.0, 1.0), (27.0, 2.0)], [(27.0, 1.0), (27.0, 2.0), (125.0, 3.0)]])
def test_trend_needs_three_temperatures(points):
    with pytest.raises(limits_command.LimitsCommandError, match="three corners"):
        limits_command.trend(points, 150.0)


def fitted(rise, fall, cout=2e-15):
    return {"s": {"rise": {"rout": rise, "cout": cout}, "fall": {"rout": fall, "cout": cout}}}


def test_extrapolation_follows_each_edge_and_carries_the_time_limit():
    # the fall edge is the weaker one at 125 C only, as in a series n stack at the slow corner
    rows = [{"temp": t, "fits": fitted(rise, fall)}
            for t, rise, fall in ((-40.0, 20e3, 18e3), (27.0, 17e3, 16.5e3), (125.0, 14e3, 19e3))]
    hot = {"temp": 150.0, "fits": fitted(1.0, 1.0), "cell": "x", "output": "Y"}
    guess = limits_command.extrapolate(rows, hot, 0.8e-9)
    fall = limits_command.trend([(-40.0, 18e3), (27.0, 16.5e3), (125.0, 19e3)], 150.0)
    assert guess["edge"] == "fall" and guess["rout"] == pytest.approx(fall)
    assert guess["c_time"] == pytest.approx(0.9 * 0.8e-9 / (0.69 * fall) - 2e-15)


def test_extrapolation_needs_the_same_states():
    rows = [{"temp": t, "fits": fitted(1e4, 1e4)} for t in (-40.0, 27.0, 125.0)]
    rows[1]["fits"]["other"] = rows[1]["fits"]["s"]
    with pytest.raises(limits_command.LimitsCommandError, match="states differ"):
        limits_command.extrapolate(rows, {"temp": 150.0, "fits": fitted(1e4, 1e4), "cell": "x", "output": "Y"},
                                   0.8e-9)


@pytest.mark.parametrize("temp", ["125", "100"])
def test_temperature_must_lie_above_the_corners(temp):
    result = subprocess.run([sys.executable, "-m", "atlimitarcs", "limits", "--temp", temp],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "lies within the signed-off corners" in result.stderr


def test_150_is_marked(tmp_path):
    result = subprocess.run([sys.executable, "-m", "atlimitarcs", "limits", "--cells", "ala_inv_1",
                             "--corners", "tt_027C_1v80", "--temp", "150", "--jobs", "4", "--out", str(tmp_path),
                             "--wire", "met1:swcnt"],
                            cwd=ROOT, capture_output=True, text=True,
                            env={**__import__("os").environ, "ATLIMITARCS_CACHE": str(tmp_path / "cache")})
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    wires = [line for line in lines if "met1:swcnt" in line]
    lines = [line for line in lines if line not in wires]
    hot = [line for line in lines if line.startswith("ala_inv_1    ss_150C_1v60") or "trend of the ss corners" in line]
    assert len(hot) == 2 and all(line.endswith(limits_command.MARK) for line in hot)
    cold = [line for line in lines if "ss_125C_1v60" in line]
    assert len(cold) == 1 and limits_command.MARK not in cold[0]
    written = (tmp_path / "limits" / "ss_150C_1v60.txt").read_text().splitlines()
    assert written and all(limits_command.MARK in line for line in written)

    # the line's inputs and the longest wire of every corner, those at 150 C marked
    assert [line.endswith(limits_command.MARK) for line in wires if not line.startswith("ala_inv_1")] == \
        [False] * 4 + [True]
    wires = [line for line in wires if line.startswith("ala_inv_1")]
    assert len(wires) == 5
    assert [line.endswith(limits_command.MARK) for line in wires] == [False] * 4 + [True]
    assert all(float(line.split()[8]) > 0 for line in wires)
