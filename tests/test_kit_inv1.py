import functools
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from atlimitarcs import corners, flow, kit, liberty, netlist, recognise, tables
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "kit_inv1"
FIXTURES = ROOT / "tests" / "fixtures"
CORNER = "tt_025C_1v80"
INV_1 = "sky130_fd_sc_hd__inv_1"
INV_4 = "sky130_fd_sc_hd__inv_4"
NAMES = tables.TABLE_NAMES

# positions (slew, load) on the kit's index of the cell
MIDDLE = (3, 3)
LARGE = (3, 5)
SHARP = (0, 5)

# rough output transition per unit load, only to size each point's window and time step
SLOPE = {INV_1: 10e3, INV_4: 2.6e3}

VARIANTS = {
    "inv_1 extracted": (FIXTURES / "sky130_fd_sc_hd__inv_1.extracted.spice", INV_1, (MIDDLE, LARGE, SHARP)),
    "inv_1 extracted, CDL sa sb sd": (CASES / "inv_1_extracted_lod.spice", INV_1, (MIDDLE, LARGE)),
    "inv_1 kit SPICE": (None, INV_1, (MIDDLE, LARGE)),
    "inv_1 CDL sa sb sd, p 1.12 um": (CASES / "inv_1_extracted_lod_wide_p.spice", INV_1, (MIDDLE, LARGE)),
    "inv_4 extracted": (FIXTURES / "sky130_fd_sc_hd__inv_4.extracted.spice", INV_4, (LARGE,)),
    "inv_4 extracted, CDL sa sb sd": (CASES / "inv_4_extracted_lod_cdl.spice", INV_4, (LARGE,)),
    "inv_4 extracted, layout sa sb": (CASES / "inv_4_extracted_lod_layout.spice", INV_4, (LARGE,)),
}

# project against kit in percent, as doc/kit_inv1.rst gives them
EXPECTED = {
    ("inv_1 extracted", MIDDLE): (18.9, 26.6, -3.6, -0.5),
    ("inv_1 extracted", LARGE): (27.9, 29.8, -3.0, -3.9),
    ("inv_1 extracted", SHARP): (30.6, 30.3, -3.6, -4.7),
    ("inv_1 extracted, CDL sa sb sd", MIDDLE): (7.0, 12.6, 2.2, 1.1),
    ("inv_1 extracted, CDL sa sb sd", LARGE): (11.6, 13.2, 2.7, 2.1),
    ("inv_1 kit SPICE", MIDDLE): (13.1, 17.5, -7.8, -4.5),
    ("inv_1 kit SPICE", LARGE): (26.4, 28.3, -4.1, -5.0),
    ("inv_1 CDL sa sb sd, p 1.12 um", MIDDLE): (0.3, 1.6, 2.5, 1.0),
    ("inv_1 CDL sa sb sd, p 1.12 um", LARGE): (0.3, 0.4, 2.9, 2.1),
    ("inv_4 extracted", LARGE): (1.2, 0.5, -3.9, -8.4),
    ("inv_4 extracted, CDL sa sb sd", LARGE): (-11.3, -12.3, 1.7, -2.8),
    ("inv_4 extracted, layout sa sb", LARGE): (-2.7, -3.5, -1.9, -6.4),
}
TOLERANCE = 3.0


@functools.cache
def kit_cell(name):
    path = kit.kit_library_path(CORNER)
    return parse_liberty(kit._cut_cell(path, path.read_text(), name))


def kit_value(name, table, position):
    """The kit's own table value at a position of its index, in ns; read for this comparison only."""
    [pin] = [pin for pin in kit_cell(name).get_groups("pin") if str(pin.args[0]).strip('"') == "Y"]
    [timing] = pin.get_groups("timing")
    values = timing.get_groups(table)[0].get_array("values")
    slew, load = position
    if not (0 <= slew < values.shape[0] and 0 <= load < values.shape[1]):
        raise IndexError(f"{name} {table}: position {position} lies outside the kit's "
                         f"{values.shape[0]} x {values.shape[1]} index")
    return float(values[slew][load])


def kit_capacitance(name, pin_name):
    [pin] = [pin for pin in kit_cell(name).get_groups("pin") if str(pin.args[0]).strip('"') == pin_name]
    return float(pin["capacitance"])


def difference(project, reference):
    return 100.0 * (project - reference) / reference


@pytest.fixture(scope="module")
def setting():
    corner = corners.load(ROOT / "signoff" / "kitref.limits.toml", [CORNER])[0]
    return corner, tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_inv1")
    return Pool(jobs=2, cache=folder / "cache", run_root=folder / "run")


def cell_of(path, name, kit_spice):
    return recognise.recognise(netlist.read(path or kit_spice, cell=name))


@pytest.fixture(scope="module")
def measured(pool, setting):
    corner, thresholds = setting
    kit_spice = Path(kit.kit_library_path(CORNER)).parents[1] / "spice" / "sky130_fd_sc_hd.spice"
    asked, jobs = [], []
    for variant, (path, name, positions) in VARIANTS.items():
        [setup] = tables.setups(cell_of(path, name, kit_spice), corner, thresholds)
        slews, loads = kit.kit_cell_index(CORNER, name)
        for position in positions:
            slew, load = slews[position[0]] * 1e-9, loads[position[1]] * 1e-12
            jobs.append(tables.job(setup, [(slew, load)], estimate=0.02e-9 + SLOPE[name] * load))
            asked.append((variant, name, position, setup))

    result = {}
    for (variant, name, position, setup), values in zip(asked, pool.run(jobs)):
        project = tables.assign(setup, values[0])
        result[(variant, position)] = {
            table: (project[table] * 1e9, kit_value(name, table, position)) for table in NAMES}
    return result


def gap(measured, variant, position, table):
    return difference(*measured[(variant, position)][table])


@pytest.mark.parametrize("key", list(EXPECTED), ids=[f"{variant} {position}" for variant, position in EXPECTED])
def test_differences_as_the_manual_gives_them(measured, key):
    found = [gap(measured, *key, table) for table in NAMES]
    assert found == pytest.approx(EXPECTED[key], abs=TOLERANCE)


def test_inv_1_rise_is_slow_and_its_fall_agrees(measured):
    for position in (MIDDLE, LARGE, SHARP):
        assert 18 < gap(measured, "inv_1 extracted", position, "cell_rise") < 35
        assert 24 < gap(measured, "inv_1 extracted", position, "rise_transition") < 35
        for table in ("cell_fall", "fall_transition"):
            assert abs(gap(measured, "inv_1 extracted", position, table)) < 6


def test_stress_effect_takes_half_of_the_rise_gap(measured):
    for position in (MIDDLE, LARGE):
        for table in ("cell_rise", "rise_transition"):
            without = gap(measured, "inv_1 extracted", position, table)
            with_stress = gap(measured, "inv_1 extracted, CDL sa sb sd", position, table)
            assert 0.3 * without < with_stress < 0.65 * without
        for table in ("cell_fall", "fall_transition"):
            assert abs(gap(measured, "inv_1 extracted, CDL sa sb sd", position, table)) < 4


def test_input_edge_does_not_make_the_gap(measured):
    # at the kit's 0.01 ns slew the input has settled long before the output crosses 20%
    sharp = gap(measured, "inv_1 extracted", SHARP, "rise_transition")
    middle = gap(measured, "inv_1 extracted", LARGE, "rise_transition")
    assert sharp == pytest.approx(middle, abs=3)


def test_capacitors_and_diffusions_do_not_make_the_gap(measured):
    # the kit's SPICE netlist has no capacitors and no ad, as, pd or ps
    extracted = gap(measured, "inv_1 extracted", LARGE, "rise_transition")
    bare = gap(measured, "inv_1 kit SPICE", LARGE, "rise_transition")
    assert bare == pytest.approx(extracted, abs=3)
    assert gap(measured, "inv_1 kit SPICE", MIDDLE, "rise_transition") < \
        gap(measured, "inv_1 extracted", MIDDLE, "rise_transition") - 5


def test_inv_4_agrees_with_its_own_stress_and_not_with_the_cdl(measured):
    for variant in ("inv_4 extracted", "inv_4 extracted, layout sa sb"):
        for table in ("cell_rise", "rise_transition"):
            assert abs(gap(measured, variant, LARGE, table)) < 5
    for table in ("cell_rise", "rise_transition"):
        assert gap(measured, "inv_4 extracted, CDL sa sb sd", LARGE, table) < -9


def test_wider_p_device_would_close_the_rest(measured):
    for position in (MIDDLE, LARGE):
        for table in NAMES:
            assert abs(gap(measured, "inv_1 CDL sa sb sd, p 1.12 um", position, table)) < 4


def test_input_capacitance_holds_inv_1_to_a_quarter_of_inv_4(pool, setting):
    corner, thresholds = setting
    own = {}
    for name, path in ((INV_1, CASES / "inv_1_extracted_lod.spice"),
                       (INV_4, CASES / "inv_4_extracted_lod_layout.spice"),
                       ("wide", CASES / "inv_1_extracted_lod_wide_p.spice")):
        cell = recognise.recognise(netlist.read(path))
        own[name] = flow.drive(pool, tables.input_capacitance(cell, corner, thresholds))["A"]["rise"] * 1e12
    inv_1 = own[INV_1] / kit_capacitance(INV_1, "A")
    inv_4 = own[INV_4] / kit_capacitance(INV_4, "A")
    wide = own["wide"] / kit_capacitance(INV_1, "A")
    assert 1.0 < inv_1 < 1.1 and 1.0 < inv_4 < 1.1
    assert inv_1 == pytest.approx(inv_4, abs=0.01)
    assert wide - inv_4 > 0.04


def test_kit_tables_give_inv_1_a_stronger_pull_up_than_a_quarter_of_inv_4():
    # transition per load over the two largest loads at the sharpest slew, times the cell's device count
    def resistance(name, table, devices):
        loads = kit.kit_cell_index(CORNER, name)[1]
        rise = kit_value(name, table, (0, 6)) - kit_value(name, table, (0, 5))
        return devices * rise / (loads[6] - loads[5])

    assert resistance(INV_4, "rise_transition", 4) / resistance(INV_1, "rise_transition", 1) == \
        pytest.approx(1.31, abs=0.02)
    assert resistance(INV_4, "fall_transition", 4) / resistance(INV_1, "fall_transition", 1) == \
        pytest.approx(1.05, abs=0.02)


def test_kit_value_is_read_at_its_place():
    assert kit_value(INV_1, "rise_transition", (3, 5)) == pytest.approx(0.5607, abs=1e-4)
    assert kit_value(INV_1, "fall_transition", (3, 5)) == pytest.approx(0.3048, abs=1e-4)
    assert kit_capacitance(INV_1, "A") == pytest.approx(0.002302)


@pytest.mark.parametrize("position", [(7, 5), (3, 7), (-1, 5)])
def test_kit_value_outside_the_index(position):
    with pytest.raises(IndexError, match=r"outside the kit's 7 x 7 index"):
        kit_value(INV_1, "cell_rise", position)


def test_kit_value_of_a_cell_the_kit_lacks():
    with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__inv_3"):
        kit_value("sky130_fd_sc_hd__inv_3", "cell_rise", MIDDLE)


def test_case_files_name_their_cell_and_source():
    for path in sorted(CASES.glob("*.spice")):
        first = path.read_text().splitlines()[0]
        assert first.startswith("* sky130_fd_sc_hd__inv_") and "extracted" in first
        netlist.read(path)

