import json
from types import SimpleNamespace

import pytest

from atlimitarcs import build

ARC = SimpleNamespace(input="A", output="Y")


@pytest.mark.parametrize("ratio, left_out", [(0.879, False), (0.88, False), (0.881, True)])
def test_a_table_past_the_judging_share_leaves_the_cell_out(ratio, left_out):
    worst = {"ratio": ratio, "table": "cell_fall", "slew": 0.75, "load": 0.012}
    reason = build.miss(ARC, worst, 0.88)
    assert bool(reason) == left_out
    if left_out:
        assert reason == ("A->Y cell_fall errs by 0.88 of the arc bound, past the judging share 0.88, "
                          "at slew 0.75 ns, load 0.012 pF")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unconditional_group_takes_the_slowest_state(order):
    states = [{"cell_rise": [[1.0, 4.0], [2.0, 3.0]]}, {"cell_rise": [[2.0, 1.0], [1.0, 5.0]]}]
    by_state = {f"s{k}": states[k] for k in order}
    assert build._slowest(by_state, "cell_rise") == [[2.0, 4.0], [2.0, 5.0]]


HEADER = {"default_max_transition": 1.5, "time_scale": 1e-9, "cap_scale": 1e-12}


def limit_state(*transitions):
    return {"limits": {f"Y{k}": {"transition": value} for k, value in enumerate(transitions)}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_corner_transition_takes_the_largest_over_cells(order):
    states = [limit_state(1.2e-9, 1.9e-9), limit_state(1.7e-9)]
    assert build.corner_transition([states[k] for k in order], HEADER) == pytest.approx(1.9e-9)


def test_corner_transition_keeps_the_kit_default_when_larger():
    assert build.corner_transition([limit_state(0.9e-9), limit_state(1.49e-9)], HEADER) == pytest.approx(1.5e-9)
    assert build.corner_transition([limit_state(1.51e-9)], HEADER) == pytest.approx(1.51e-9)
    assert build.corner_transition([], HEADER) == pytest.approx(1.5e-9)


def test_limits_report_in_library_units():
    result = {"fits": {"s": {"rise": {"rout": 10e3, "cout": 2e-15}, "fall": {"rout": 5e3, "cout": 3e-15}}},
              "time": {"state": "s", "edge": "rise", "rout": 10e3, "cout": 2e-15, "capacitance": 100e-15},
              "current": {"load": float("inf"), "state": "s", "current": 1e-4, "time_binds": True, "steps": 0},
              "max_capacitance": 100e-15, "binding": "time", "rounds": [{}, {}], "transition": 1e-9,
              "unseen": {"ratio": 0.1}, "playback": {"ratio": 0.2}, "confirmed": {"excess": -0.01}}
    report = build.limits_report(result, 1e-9, 1e-12)
    assert report["fits"]["s"]["fall"] == {"rout": 5.0, "cout": pytest.approx(0.003)}
    assert (report["rout"], report["c_time"], report["max_capacitance"]) == (10.0, pytest.approx(0.1),
                                                                            pytest.approx(0.1))
    assert report["c_rms"] is None and report["binding"] == "time" and report["rounds"] == 2
    assert report["rms_at_limit"] == pytest.approx(0.1)
    assert report["transition"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_capacitance_window_takes_the_slowest_setup(order):
    setups = [SimpleNamespace(transition=lambda load: 0.3e-9, delay=lambda load: 0.1e-9),
              SimpleNamespace(transition=lambda load: 0.05e-9, delay=lambda load: 0.4e-9)]
    assert build.capacitance_window([setups[k] for k in order]) == (0.3e-9, 0.4e-9)
    fast = [SimpleNamespace(transition=lambda load: 0.02e-9, delay=lambda load: 0.01e-9)]
    assert build.capacitance_window(fast) == (0.1e-9, 0.01e-9)


def idle_pool():
    """A pool that simulates nothing, for runs whose steps are all replaced."""
    return SimpleNamespace(progress=None, run=lambda jobs: [], report_line=lambda label: label,
                           seconds_by_label={})


def test_keep_going_leaves_a_refused_cell_out_with_its_reason(tmp_path, monkeypatch):
    from pathlib import Path
    from atlimitarcs import corners, liberty

    def refused(cell, corner, header, budget, log=print):
        raise build.confirm.ConfirmError(f"{cell.name} {corner.name}: Y at A=1 settles at 0.950 V")
        yield

    monkeypatch.setattr(build, "characterise_limits", refused)
    cells_dir = Path(__file__).parents[1] / "cells"
    pool = idle_pool()
    with pytest.raises(build.BuildError, match="settles at"):
        build.run(pool, ["ala_inv_1"], ["tt_027C_1v80"], cells_dir, tmp_path / "strict", log=lambda text: None)
    lines = []
    build.run(pool, ["ala_inv_1"], ["tt_027C_1v80"], cells_dir, tmp_path / "kept", log=lines.append,
              keep_going=True)
    kept = json.loads((tmp_path / "kept" / "cells" / "tt_027C_1v80" / "ala_inv_1.json").read_text())
    assert kept["excluded"] == "refused: ala_inv_1 tt_027C_1v80: Y at A=1 settles at 0.950 V"
    assert any(line.startswith("left out of the libraries") for line in lines)


HELD = {"output": "Z", "volts": 0.02, "share": 0.011, "vector": "A=1 TE_B=0", "input": "A", "from": "A=0 TE_B=0",
        "after": "A=0 TE_B=1"}


def characterised(monkeypatch, missed):
    """ala_ebufn_1 through build.characterise with stand-in tables: the arcs of the kinds in missed err by
    1.5 of the bound, the others by 0.3."""
    from pathlib import Path
    from atlimitarcs import corners, liberty, netlist, recognise, tables

    root = Path(__file__).parents[1]
    cell = recognise.recognise(netlist.read(root / "cells" / "ala_ebufn_1.spice", cell="ala_ebufn_1"))
    corner = corners.load(corners.LIMITS, ["tt_027C_1v80"])[0]
    header = liberty.read_kit_header()
    setups = tables.setups(cell, corner, tables.Thresholds.from_header(header, corner.vdd))

    def arc_tables(group, slews, loads, share=None):
        ratio = 1.5 if group[0].kind in missed else 0.3
        filled = {setup.label: {name: [[1e-10, 2e-10], [3e-10, 4e-10]] for name in setup.names()}
                  for setup in group}
        worst = {"ratio": ratio, "table": group[0].names()[0], "slew": 1e-10, "load": 1e-15, "error": 1e-12,
                 "value": 1e-10}
        return {"slews": [1e-11, 1e-10], "loads": [1e-15, 1e-14], "tables": filled, "worst": worst,
                "share": 0.9, "rounds": 1, "transients": 4, "probes": 2}
        yield

    def input_capacitance(cell, corner, thresholds, window, pins):
        return {pin: {"rise": 2e-15, "fall": 2e-15} for pin in pins}
        yield

    monkeypatch.setattr(tables, "arc_tables", arc_tables)
    monkeypatch.setattr(tables, "input_capacitance", input_capacitance)
    monkeypatch.setattr(build, "limits_report", lambda result, time_scale, cap_scale: {})
    state = {"cell": cell, "corner": corner, "setups": setups, "segments": 1, "held_excursion": HELD,
             "budget": {"period": 0.8, "current_density": 1.0, "wire_width": 0.3},
             "top_load": {"Z": 1e-13}, "limits": {"Z": {"max_capacitance": 1e-13}},
             "owned": {"Z": {"rise": 2e-15, "fall": 2e-15}}}
    task = build.characterise(state, header, 1.5e-9, log=lambda text: None)
    try:
        task.send(None)
    except StopIteration as stop:
        return stop.value
    raise AssertionError("characterise asked for simulations")


def test_a_missed_arc_is_left_out_and_its_cell_kept(monkeypatch):
    result = characterised(monkeypatch, {"three_state_disable"})
    assert result["excluded"] is None
    [left_out] = result["report"]["left_out_arcs"]
    assert left_out["arc"] == "TE_B->Z/three_state_disable"
    assert left_out["reason"].startswith("TE_B->Z cell_rise errs by 1.50 of the arc bound")
    [output] = [pin for pin in result["pins"] if pin["name"] == "Z"]
    kinds = {(group["related_pin"], group["timing_type"]) for group in output["timing"]}
    assert kinds == {("A", "combinational"), ("TE_B", "three_state_enable")}
    assert len(result["report"]["tables"]) == 3
    assert result["report"]["held_excursion"] == HELD and result["report"]["confirm_segments"] == 1


def test_a_cell_with_every_arc_missed_is_left_out(monkeypatch):
    result = characterised(monkeypatch, {"combinational", "three_state_enable", "three_state_disable"})
    assert result["excluded"].count("errs by 1.50") == 3
    assert len(result["report"]["left_out_arcs"]) == 3


def test_a_left_out_arc_stops_a_strict_run_and_needs_its_row(tmp_path, monkeypatch):
    from pathlib import Path

    root = Path(__file__).parents[1]
    case = json.loads((root / "tests" / "cases" / "liberty" / "ala_ebufn_1.json").read_text())
    case["report"] = {"tables": [], "left_out_arcs": [{"arc": "TE_B->Z/three_state_disable",
                                                        "reason": "TE_B->Z cell_fall errs by 3.88"}]}

    def limits(cell, corner, header, budget, log=print):
        return {}
        yield

    def characterise(state, header, max_transition, log=print, library=build.Library()):
        return dict(case)
        yield

    monkeypatch.setattr(build, "characterise_limits", limits)
    monkeypatch.setattr(build, "corner_transition", lambda states, header: 1.5e-9)
    monkeypatch.setattr(build, "characterise", characterise)
    pool = idle_pool()
    arguments = (pool, ["ala_ebufn_1"], ["tt_027C_1v80"], root / "cells")
    with pytest.raises(build.BuildError, match="arc TE_B->Z/three_state_disable left out"):
        build.run(*arguments, tmp_path / "strict", log=lambda text: None)

    listed = tmp_path / "pending"
    listed.write_text("plan:paths   not built yet\n")
    with pytest.raises(build.BuildError, match="three_state_disable is left out but has no row"):
        build.run(*arguments, tmp_path / "kept", log=lambda text: None, keep_going=True, pending=listed)
    listed.write_text("arc:atlimitarcs:ala_ebufn_1/tt_027C_1v80/TE_B->Z/three_state_disable   misses\n")
    lines = []
    build.run(*arguments, tmp_path / "kept", log=lines.append, keep_going=True, pending=listed)
    library = (tmp_path / "kept" / "lib" / "tt_027C_1v80" / "atlimitarcs__tt_027C_1v80.lib").read_text()
    assert "/* ala_ebufn_1 TE_B->Z/three_state_disable is left out: TE_B->Z cell_fall errs by 3.88 */" in library
    assert lines[-1] == f"every part left out stands in {listed}"


def delay_group(rise, fall, when=None, timing_type="combinational"):
    return {"when": when, "timing_type": timing_type, "index_1": [0.01, 0.1, 1.0], "index_2": [0.001, 0.01, 0.05],
            "cell_rise": rise, "cell_fall": fall}


SLOW_RISE = [[1.0, 2.0, 3.0], [1.5, 2.5, 3.5], [2.0, 4.0, 8.0]]
SLOW_FALL = [[1.0, 2.0, 3.0], [1.5, 2.5, 3.5], [2.5, 3.0, 6.0]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_delay_at_limit_takes_the_larger_edge_at_the_largest_slew(order):
    tables_ = [SLOW_RISE, SLOW_FALL]
    group = delay_group(tables_[order[0]], tables_[order[1]])

    # 0.03 pF lies halfway into the last load interval: 4 + (8 - 4) / 2 against 3 + (6 - 3) / 2
    assert build.delay_at_limit([group], 0.03) == pytest.approx(6.0)
    assert build.delay_at_limit([group], 0.05) == pytest.approx(8.0)
    assert build.delay_at_limit([group], 0.0055) == pytest.approx(3.0)


def test_delay_at_limit_beyond_the_index_or_without_a_group_is_none():
    assert build.delay_at_limit([delay_group(SLOW_RISE, SLOW_FALL)], 0.0501) is None
    others = [delay_group(SLOW_RISE, SLOW_FALL, when="!B"),
              delay_group(SLOW_RISE, SLOW_FALL, timing_type="three_state_enable")]
    assert build.delay_at_limit(others, 0.03) is None
    assert build.delay_at_limit(others + [delay_group(SLOW_FALL, SLOW_FALL)], 0.03) == pytest.approx(4.5)


def test_a_refused_cell_is_named_once():
    named = "sky130_fd_sc_hd__a21oi_1 tt_025C_1v80: Y at A1=1 A2=0 B1=1 settles at 0.950 V"
    assert build.failure_line("sky130_fd_sc_hd__a21oi_1", "tt_025C_1v80", Exception(named)) == named
    assert (build.failure_line("ala_inv_1", "tt_027C_1v80", Exception("no positive load reaches 1.5e-09 s"))
            == "ala_inv_1 tt_027C_1v80: no positive load reaches 1.5e-09 s")
    # another corner of the same cell is no prefix of this one
    assert (build.failure_line("ala_inv_1", "ss_125C_1v60", Exception("ala_inv_1 tt_027C_1v80: odd"))
            == "ala_inv_1 ss_125C_1v60: ala_inv_1 tt_027C_1v80: odd")
