import math
from pathlib import Path

import pytest

from atlimitarcs import corners, driver, liberty, netlist, recognise, spef, tables, verify, wire
from atlimitarcs.corners import Corner
from atlimitarcs.flow import drive
from atlimitarcs.pool import Pool
from atlimitarcs.wire import Choice, Line, WireError
from test_bad_inputs import atlimitarcs

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "atlimitarcs.limits.toml"
PERIOD = 0.8e-9
BUDGET = driver.ETA * PERIOD

# the kit's resistor models are given about 30 C, where the LEF's r is taken as it stands
AT_TREF = Corner("nokit_030C", "tt", 1.8, 30.0)

# a line of round numbers: 100 ohm/um and 0.1 fF/um
ROUND = Line("li1", "metal", 100e6, 0.1e-9)
# a bundle of round numbers: 20 ohm/um beyond a 1 um mean free path, R_Q + R_C = 2 kohm
ROUND_BUNDLE = Line("li1", "swcnt", 20e6, 0.1e-9, 2e3, 1e-6)


@pytest.fixture(scope="module")
def layers():
    return spef.read_layers(spef.kit_tech_lef())


# hand calculations

def test_r_and_c_of_met1_from_the_lef(layers):
    # met1: RPERSQ 0.125 ohm, WIDTH 0.14 um, CPERSQDIST 25.7784e-6 pF/um^2, EDGECAPACITANCE 40.567e-6 pF/um
    # r = 0.125 / 0.14 = 0.892857 ohm/um
    # c = 25.7784e-6 * 0.14 + 2 * 40.567e-6 = 84.7430e-6 pF/um = 0.0847430 fF/um
    line = wire.line_at(Choice("met1", "metal"), AT_TREF, layers=layers)
    assert line.r * 1e-6 == pytest.approx(0.892857, rel=1e-5)
    assert line.c * 1e9 == pytest.approx(0.0847430, rel=1e-5)
    assert line.contact == 0 and line.free_path is None


def test_r_of_met1_at_125_c_follows_the_kit_resistor_model(layers):
    # sky130_fd_pr__res_generic_m1: tc1 3.179e-3, tc2 3.094e-7 about 30 C, so at 125 C
    # 1 + 3.179e-3 * 95 + 3.094e-7 * 95^2 = 1.304797 and r = 0.892857 * 1.304797 = 1.164998 ohm/um
    corner = corners.load(LIMITS, ["ss_125C_1v60"])[0]
    line = wire.line_at(Choice("met1", "metal"), corner, layers=layers)
    assert line.inputs["factor"] == pytest.approx(1.304797, rel=1e-6)
    assert line.r * 1e-6 == pytest.approx(1.164998, rel=1e-6)
    assert line.c * 1e9 == pytest.approx(0.0847430, rel=1e-5)


def test_tube_count_of_li1():
    # 0.17 um by 0.1 um, d = x = 1 nm: N_x = (170 - 1) / 1 = 169, N_z = 2 (100 - 1) / (sqrt(3) 1) + 1 = 115.3,
    # so 115 rows, odd: 169 * 115 - (115 - 1) / 2 = 19435 - 57 = 19378
    assert wire.tube_count(0.17e-6, 0.1e-6, 1e-9) == (19378, 169, 115)


@pytest.mark.parametrize("thickness, expected", [
    # N_x = 9; N_z = 2 * 4 / sqrt(3) + 1 = 5.62, so 5, odd: 45 - 2 = 43
    (5e-9, (43, 9, 5)),
    # N_z = 2 * 5 / sqrt(3) + 1 = 6.77, so 6, even: 54 - 3 = 51
    (6e-9, (51, 9, 6)),
])
def test_tube_count_of_both_parities(thickness, expected):
    assert wire.tube_count(10e-9, thickness, 1e-9) == expected


def test_quantum_and_contact_resistance_of_the_n_tier_example():
    # Section III of the n-tier document: R_Q = 83.8 ohm and R_C = 130 ohm, so 77 metallic tubes
    assert wire.quantum_resistance(77) == pytest.approx(83.8, rel=1e-3)
    assert wire.contact_resistance(77) == pytest.approx(130, rel=1e-3)


def test_r_q_c_q_and_the_series_c_of_an_li1_bundle(layers):
    # 19378 tubes, a third metallic: 6459.33
    # R_Q = 12.9 kohm / (2 * 6459.33) = 0.998555 ohm, R_C = 10 kohm / 6459.33 = 1.548147 ohm
    # c_q = 193.7 pF/m * 2 * 6459.33 = 2502.346 fF/um
    # c_e = 36.9866e-6 * 0.17 + 2 * 40.697e-6 = 87.6817e-6 pF/um = 0.0876817 fF/um
    # c = 1 / (1 / 2502.346 + 1 / 0.0876817) = 0.0876786 fF/um
    line = wire.line_at(Choice("li1", "swcnt"), AT_TREF, layers=layers)
    assert line.inputs["tubes"] == 19378
    assert line.inputs["quantum"] == pytest.approx(0.998555, rel=1e-6)
    assert line.inputs["contact"] == pytest.approx(1.548147, rel=1e-6)
    assert line.contact == pytest.approx(0.998555 + 1.548147, rel=1e-6)
    assert line.inputs["c_q"] * 1e9 == pytest.approx(2502.346, rel=1e-6)
    assert line.c * 1e9 == pytest.approx(0.0876786, rel=1e-5)
    assert line.r == pytest.approx(0.998555 / line.free_path, rel=1e-6)


def test_mean_free_path_over_temperature():
    # equations (11) to (15) at d = 1 nm: 1.276 um at 300 K, Table II's 1.27 um, and 23.7% longer at 250 K,
    # where Section VI gives 23%
    assert wire.low_bias_path(1e-9, 300.0) == pytest.approx(1.27e-6, abs=0.01e-6)
    assert wire.free_path_ratio(1e-9, 300.0) == 1.0
    assert wire.free_path_ratio(1e-9, 250.0) == pytest.approx(1.23, abs=0.01)
    assert wire.free_path_ratio(1e-9, 398.15) < wire.free_path_ratio(1e-9, 300.0) < wire.free_path_ratio(1e-9, 233.15)


def test_the_bundle_mean_free_path_follows_the_corner(layers):
    cold, hot = corners.load(LIMITS, ["ss_n40C_1v60", "ss_125C_1v60"])
    bundle = wire.Bundle(free_path=1.27e-6)
    at_cold = wire.line_at(Choice("li1", "swcnt"), cold, bundle, layers)
    at_hot = wire.line_at(Choice("li1", "swcnt"), hot, bundle, layers)
    assert at_hot.free_path < 1.27e-6 < at_cold.free_path
    assert at_hot.r * at_hot.free_path == pytest.approx(at_cold.r * at_cold.free_path)


def test_equation_3_of_one_wire():
    # Rout 10 kohm, Cout 2 fF, 100 um of 100 ohm/um and 0.1 fF/um into 5 fF:
    # 0.69 (10k * 2f + 10k * 10f + (10k + 10k) * 5f) + 0.38 * 10k * 10f = 0.69 * 220 ps + 38 ps = 189.8 ps
    assert ROUND.delay(10e3, 2e-15, 100e-6, 5e-15) == pytest.approx(189.8e-12, rel=1e-12)


def test_equation_3_at_zero_length_is_the_lumped_form():
    lumped = driver.Fit(10e3, 2e-15, [], []).delay(5e-15)
    assert ROUND.delay(10e3, 2e-15, 0.0, 5e-15) == pytest.approx(lumped, rel=1e-12)


def test_the_bundle_below_and_above_its_mean_free_path():
    # above: 0.69 (20 ps + (10k + 1k) * 10f + (10k + 2k + 2k) * 5f) + 0.38 * 2k * 10f = 138 + 7.6 = 145.6 ps
    assert ROUND_BUNDLE.resistance(100e-6) == 20e6
    assert ROUND_BUNDLE.delay(10e3, 2e-15, 100e-6, 5e-15) == pytest.approx(145.6e-12, rel=1e-12)
    # below, 0.5 um: r = 0, so 0.69 (20 ps + 11k * 0.05f + 12k * 5f) = 0.69 * 80.55 ps = 55.5795 ps
    assert ROUND_BUNDLE.resistance(0.5e-6) == 0.0
    assert ROUND_BUNDLE.delay(10e3, 2e-15, 0.5e-6, 5e-15) == pytest.approx(55.5795e-12, rel=1e-12)
    # at the mean free path itself the length still counts as ballistic
    assert ROUND_BUNDLE.resistance(1e-6) == 0.0


# longest wire

@pytest.mark.parametrize("line", [ROUND, ROUND_BUNDLE])
def test_longest_wire_just_inside_and_just_outside(line):
    length = wire.longest_wire(line, 10e3, 2e-15, 5e-15, BUDGET)
    assert line.delay(10e3, 2e-15, length * (1 - 1e-6), 5e-15) <= BUDGET
    assert line.delay(10e3, 2e-15, length, 5e-15) <= BUDGET
    assert line.delay(10e3, 2e-15, length * (1 + 1e-6), 5e-15) > BUDGET


def test_longest_wire_where_the_budget_falls_in_the_step_at_the_mean_free_path():
    # with a load this large the step at the mean free path is wider than the budget's margin there
    bundle = Line("li1", "swcnt", 5e9, 0.1e-9, 0.0, 1e-6)
    load = 50e-15
    budget = (bundle.delay(10e3, 2e-15, 1e-6, load) + bundle.delay(10e3, 2e-15, 1e-6 * (1 + 1e-9), load)) / 2
    assert wire.longest_wire(bundle, 10e3, 2e-15, load, budget) == pytest.approx(1e-6, rel=1e-8)


def test_no_wire_when_the_driver_alone_misses_the_budget():
    with pytest.raises(WireError, match="no wire meets"):
        wire.longest_wire(ROUND, 100e3, 2e-15, 10e-15, BUDGET)


@pytest.mark.parametrize("weak_first", [False, True])
def test_the_least_longest_wire_over_states_in_both_orders(weak_first):
    strong = {"rise": (10e3, 2e-15), "fall": (8e3, 2e-15)}
    weak = {"rise": (10e3, 2e-15), "fall": (12e3, 2e-15)}
    fits = {"b": weak, "a": strong} if weak_first else {"a": strong, "b": weak}
    found = wire.output_longest(ROUND, fits, 5e-15, BUDGET)
    assert (found["state"], found["edge"]) == ("b", "fall")
    assert found["length"] == wire.longest_wire(ROUND, 12e3, 2e-15, 5e-15, BUDGET)


# fit

@pytest.mark.parametrize("line", [ROUND, ROUND_BUNDLE])
def test_the_fit_recovers_rout_and_cout_of_equation_3(line):
    lengths = tables.geometric(10e-6, 200e-6, 3)
    delays = [line.delay(9e3, 4e-15, length, 5e-15) for length in lengths]
    found = wire.fit_edge(line, lengths, delays, 5e-15)
    assert found.rout == pytest.approx(9e3, rel=1e-9) and found.cout == pytest.approx(4e-15, rel=1e-9)


def test_a_fit_whose_delay_falls_with_length_fails():
    lengths = tables.geometric(10e-6, 200e-6, 3)
    with pytest.raises(driver.DriverError, match="falls"):
        wire.fit_edge(ROUND, lengths, [300e-12, 200e-12, 100e-12], 5e-15)


# the deck's line

def test_the_line_has_twenty_pi_sections_of_r_and_c():
    values = ROUND_BUNDLE.elements(100e-6)
    resistors = [value for name, value in values.items() if "rsegment" in name]
    capacitors = [value for name, value in values.items() if name.startswith("c.")]
    assert len(resistors) == wire.SEGMENTS >= 20
    assert sum(resistors) == pytest.approx(20e6 * 100e-6)
    assert sum(capacitors) == pytest.approx(0.1e-9 * 100e-6)
    assert values["c.xline.cnode0"] == pytest.approx(capacitors[1] / 2)
    assert values["r.xline.rcontact_near"] == values["r.xline.rcontact_far"] == 1e3


def test_a_line_without_resistance_takes_the_least_resistor():
    values = ROUND_BUNDLE.elements(0.5e-6)
    assert values["r.xline.rsegment1"] == wire.LEAST_RESISTANCE
    assert ROUND.elements(10e-6)["r.xline.rcontact_near"] == wire.LEAST_RESISTANCE


def test_the_deck_places_every_element_that_a_point_alters():
    text = "\n".join(wire.line_lines("Y", "title"))
    for name in ROUND.elements(1e-6):
        element = name.split(".")[-1]
        assert f"\n{element} " in f"\n{text}", element


# checks

@pytest.mark.parametrize("ratios", [(0.2, 0.7), (0.7, 0.2)])
def test_the_worst_row_in_both_orders(ratios):
    rows = [{"state": "s", "edge": "rise", "length": 1e-6, "ratio": ratio} for ratio in ratios]
    assert wire.worst(rows)["ratio"] == 0.7


def test_no_rows_or_a_garbled_ratio_fail():
    with pytest.raises(WireError, match="no wire points"):
        wire.worst([])
    with pytest.raises(WireError, match="ratio"):
        wire.worst([{"state": "s", "edge": "rise", "length": 1e-6, "ratio": math.nan}])


def test_fit_and_unseen_lengths():
    # 0.1 fF/um into 5 fF up to 200 um: line and load 5, 5 sqrt(5) = 11.1803 and 25 fF, so 0, 61.803 and 200 um;
    # the middles sqrt(11.1803 * 25) = 16.7185 fF and sqrt(5 * 11.1803) = 7.4767 fF are 117.185 and 24.7674 um
    lengths = wire.fit_lengths(ROUND, 200e-6, 5e-15)
    assert lengths == pytest.approx([0.0, 61.803e-6, 200e-6], rel=1e-5, abs=1e-12)
    assert wire.unseen_lengths(ROUND, lengths, 5e-15, 201e-6) == pytest.approx([201e-6, 117.185e-6, 24.7674e-6],
                                                                                rel=1e-5)
    assert wire.unseen_lengths(ROUND_BUNDLE, lengths, 5e-15, 201e-6)[2] == 0.5e-6


# inputs

def test_kit_terms_of_a_model_file_without_the_model_fail(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(".param tc1x = 1e-3\n.model other r tc1 = {tc1x} tc2 = 0 tref = 30\n")
    with pytest.raises(WireError, match="no model sky130_fd_pr__res_generic_m1"):
        wire._terms("sky130_fd_pr__res_generic_m1", (path,))
    path.write_text(".model sky130_fd_pr__res_generic_m1 r tc1 = {tc1nokit} tc2 = 0 tref = 30\n")
    with pytest.raises(WireError, match="no .param"):
        wire._terms("sky130_fd_pr__res_generic_m1", (path,))


def test_a_layer_without_thickness_gives_no_bundle():
    layers = {"li1": spef.Layer("li1", 0.17, 12.8, 36.9866e-6, 40.697e-6)}
    with pytest.raises(WireError, match="no THICKNESS"):
        wire.line_at(Choice("li1", "swcnt"), AT_TREF, layers=layers)


def test_fewer_than_one_metallic_tube_is_refused():
    layers = {"li1": spef.Layer("li1", 0.17, 12.8, 36.9866e-6, 40.697e-6, 0.1)}
    with pytest.raises(WireError, match="fewer than one"):
        wire.line_at(Choice("li1", "swcnt"), AT_TREF, wire.Bundle(share=1e-5), layers)


BAD = {
    "unknown layer": (["--wire", "nokit1:metal"], "--wire nokit1:metal: nokit1 is not a routing layer of the kit's "
                                                  "technology LEF (li1, met1, met2, met3, met4, met5)"),
    "unknown material": (["--wire", "li1:gold"], "--wire li1:gold: material 'gold' is not one of metal, swcnt"),
    "no material": (["--wire", "li1"], "--wire li1: expected LAYER:MATERIAL, for example li1:metal"),
    "named twice": (["--wire", "li1:metal,li1:metal"], "--wire names li1:metal twice"),
    "zero diameter": (["--wire", "li1:swcnt", "--tube-diameter", "0"],
                      "--tube-diameter must be a positive number, not 0"),
    "negative share": (["--wire", "li1:swcnt", "--metallic-share", "-0.5"],
                       "--metallic-share must be a positive number, not -0.5"),
    "share above one": (["--wire", "li1:swcnt", "--metallic-share", "1.5"],
                        "--metallic-share 1.5 is more than every tube"),
    "zero mean free path": (["--wire", "li1:swcnt", "--mean-free-path", "0"],
                            "--mean-free-path must be a positive number, not 0"),
    "negative fanout": (["--wire", "li1:metal", "--fanout-load", "-1"],
                        "--fanout-load must be a positive number, not -1"),
    "too thin": (["--wire", "li1:swcnt", "--tube-diameter", "100"],
                 "li1:swcnt: a bundle 0.17 um wide and 0.1 um thick holds no tube of 100 nm (N_x = 0, N_z = 1)"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_a_bad_wire_input_is_refused_in_one_line(case, tmp_path):
    extra, line = BAD[case]
    result = atlimitarcs("limits", "--cells", "ala_inv_1", "--corners", "tt_027C_1v80", *extra,
                         environment={"ATLIMITARCS_CACHE": str(tmp_path / "cache")})
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"atlimitarcs limits: {line}"]
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").rglob("*.json"))


def test_verify_refuses_a_bad_wire_in_one_line(tmp_path):
    result = atlimitarcs("verify", "--corner", "tt_027C_1v80", "--cells", "ala_inv_1", "--built", tmp_path,
                         "--wire", "met1:copper", environment={"SIGNOFF_DIR": None, "TMPDIR": str(tmp_path)})
    assert result.returncode == 1
    assert result.stderr.splitlines() == ["atlimitarcs verify: --wire met1:copper: material 'copper' is not one "
                                          "of metal, swcnt"]


# the bench's report

def checked_fit(ratio, length=100e-6):
    found = wire.WireFit(ROUND, 5e-15, {}, [0.0, 50e-6, 100e-6],
                         {"length": length, "edge": "rise", "rout": 10e3, "cout": 2e-15}, [{}], transients=9)
    found.unseen = {"ratio": ratio, "length": length, "edge": "fall", "model": 1e-10, "measured": 1e-10}
    return found


@pytest.mark.parametrize("ratios", [(0.3, 0.8), (0.8, 0.3)])
def test_wire_unseen_is_the_worst_output_in_both_orders(ratios):
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    pool = Pool(jobs=1, cache="/nonexistent/cache", run_root="/nonexistent/run")
    printed = verify.wire_report(corner, ["a Y", "b Y"], pool, [ROUND], [[checked_fit(ratio)] for ratio in ratios])
    assert printed[-1] == "wire_unseen = 0.8"
    assert "18 transients" in printed[-2]


def test_a_failed_wire_fit_fails_the_bench():
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    pool = Pool(jobs=1, cache="/nonexistent/cache", run_root="/nonexistent/run")
    with pytest.raises(verify.VerifyError, match="no wire-mode fit for 1 outputs"):
        verify.wire_report(corner, ["a Y", "b Y"], pool, [ROUND], [[checked_fit(0.3)], [WireError("no Rout fits")]])
    with pytest.raises(verify.VerifyError, match="no output"):
        verify.wire_report(corner, [], pool, [ROUND], [])


def test_the_fanout_load_is_four_times_the_largest_written_input(tmp_path):
    path = tmp_path / "cell.json"
    path.write_text('{"pins": [{"name": "A", "direction": "input", "capacitance": 0.002},'
                    ' {"name": "B", "direction": "input", "capacitance": 0.0025},'
                    ' {"name": "Y", "direction": "output", "capacitance": null}]}')
    assert verify.written_fanout(path) == pytest.approx(10e-15)
    path.write_text('{"pins": [{"name": "Y", "direction": "output"}]}')
    with pytest.raises(verify.VerifyError, match="no input capacitance"):
        verify.written_fanout(path)


# R22: the transistors into a resistive line

@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wire")
    return Pool(jobs=2, cache=folder / "cache", run_root=folder / "run")


@pytest.fixture(scope="module")
def inverter_on_li1(pool, layers):
    """ala_inv_1 at ss_125C_1v60: its lumped fit at the first slew over 3.55 to 71.1 fF, and the wire-mode
    fit and its check on li1 into 8 fF."""
    header = liberty.read_kit_header()
    corner = corners.load(LIMITS, ["ss_125C_1v60"])[0]
    thresholds = tables.Thresholds.from_header(header, corner.vdd)
    cell = recognise.recognise(netlist.read(ROOT / "cells" / "ala_inv_1.spice"))
    group = tables.setups(cell, corner, thresholds)
    drive(pool, tables.load_search(group, float(header["default_max_transition"]) * header["time_scale"]))
    lumped = drive(pool, driver.fit_arcs(group, 71.1e-15))
    start = {label: {edge: (fit.rout, fit.cout) for edge, fit in edges.items()} for label, edges in lumped.items()}
    line = wire.line_at(Choice("li1", "metal"), corner, layers=layers)
    [found] = drive(pool, wire.output_wires(group, [line], 8e-15, start, PERIOD, check=True))
    assert isinstance(found, wire.WireFit), found
    return group, line, start, found


def test_r22_lumped_rout_misses_a_resistive_line_that_the_wire_fit_meets(pool, inverter_on_li1):
    group, line, start, found = inverter_on_li1
    longest = wire.output_longest(line, start, 8e-15, BUDGET)
    measured = drive(pool, wire.measure(group, [(line, [longest["length"]], start)], 8e-15))
    actual = measured[group[0].label][0][0][f"cell_{longest['edge']}"]

    # the lumped model puts 0.9 T at its longest wire, where the transistors are more than the bound faster
    assert driver.ratio(BUDGET, actual) > 1 and actual < BUDGET
    assert found.unseen["ratio"] <= 1
    assert found.longest["length"] > longest["length"]
    assert len(found.rounds) <= wire.FIT_ROUNDS
