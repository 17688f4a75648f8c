import re
import shutil
from pathlib import Path

import pytest

from atlimitarcs import spef, sta

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests/cases/sta"
NETLIST = CASES / "adder_bus.v"
LIBERTY = ROOT / "lib/atlimitarcs__tt_027C_1v80.lib"


@pytest.fixture(scope="module")
def clean_spef(tmp_path_factory):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    path = tmp_path_factory.mktemp("sta") / "adder_bus.spef"
    spef.build(NETLIST, LIBERTY, CASES / "adder_bus.wires", path, "adder_bus", spef.kit_tech_lef())
    return path


@pytest.fixture(scope="module")
def clean_run(clean_spef):
    folder = clean_spef.parent
    return sta.run_sta(LIBERTY, NETLIST, clean_spef, folder / "adder_bus.sdf", log=folder / "sta.log"), folder


def committed_spef(tmp_path, name):
    # the repository ignores *.spef, so the cases are kept as .spef.txt
    path = tmp_path / name.replace(".spef.txt", ".spef")
    shutil.copy(CASES / name, path)
    return path


def report_rows(report):
    rows = {}
    for line in report.splitlines():
        match = re.match(r"^\s*(?:(\d+)\s+([\d.]+)\s+)?([\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+[v^]\s+(\S+)", line)
        if match:
            rows[match.group(6)] = match.groups()[:5]
    return rows


# clean run

def test_clean_spef_passes_with_no_warning(clean_run):
    result, folder = clean_run
    assert not [line for line in result.output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    assert (folder / "sta.log").read_text() == result.output
    sdf = (folder / "adder_bus.sdf").read_text()
    assert "(INSTANCE _154_)" in sdf and "INTERCONNECT" in sdf


def test_annotated_arcs_against_a_hand_count(clean_run):
    result, _ = clean_run
    # loads on input ports: a 3+3+3+3, b 2+2+2+3, carry_in 3, en 1+5 -> 30
    # output ports: five bits of y with two drivers each -> 10
    # 68 instance input pins on nets (tied _134_:C and _164_:A left out) less the 30 -> 38
    assert result.annotated["net arcs from primary inputs"] == (30, 30, 0)
    assert result.annotated["net arcs to primary outputs"] == (10, 10, 0)
    assert result.annotated["internal net arcs"] == (38, 38, 0)
    # two tri-state disable arcs for each of the ten ebufn instances
    assert result.annotated["cell arcs"][2] == 20


@pytest.mark.parametrize("new, message", [
    (" delay              _101_/S -> _101_/X ", "_101_/S -> _101_/X is not annotated"),
    (" delay              _151_/TE_B -> _151_/Z ", "_151_/TE_B -> _151_/Z is not annotated"),
    (" delay              _150_/TE_B _150_/Z ", "cannot read the unannotated arc line"),
])
def test_unannotated_arc_other_than_a_tri_state_disable_fails(clean_run, new, message):
    result, _ = clean_run
    lines = result.output.splitlines()
    first = lines.index(" delay              _150_/TE_B -> _150_/Z ")
    lines[first] = new
    cells = {name: cell for name, cell, _ in spef.read_netlist(NETLIST, "adder_bus").instances}
    tri_states = sta.three_state_pins(LIBERTY, set(cells.values()))
    assert sta._annotated(result.output.splitlines(), lambda name: tri_states.get(cells.get(name), set()))
    with pytest.raises(sta.StaError, match=message):
        sta._annotated(lines, lambda name: tri_states.get(cells.get(name), set()))


def test_path_report_figures_against_a_hand_calculation(clean_run):
    result, _ = clean_run
    report = result.report
    # the carry chain is the longest: nine cells from b[0] to y[4]
    assert re.search(r"^Startpoint: b\[0\] ", report, re.MULTILINE)
    assert re.search(r"^Endpoint: y\[4\] ", report, re.MULTILINE)

    # load on _154_/Z: 0.01 pF set_load + 75 um of met2 (5.84174 fF) + two ebufn Z pins of 0.00413217 pF
    # = 0.01 + 0.00584174 + 0.00826434 = 0.0241061 pF
    rows = report_rows(report)
    assert float(rows["_154_/Z"][1]) == pytest.approx(0.024, abs=0.0005)

    # arrival is the sum of the delays; required is the 0.8 ns period with zero output delay
    delays = [float(row[3]) for row in rows.values()]
    arrival = float(re.search(r"^\s*([\d.]+)\s+data arrival time", report, re.MULTILINE).group(1))
    assert arrival == pytest.approx(sum(delays), abs=0.001 * len(delays))
    slack = float(re.search(r"^\s*(-?[\d.]+)\s+slack", report, re.MULTILINE).group(1))
    assert slack == pytest.approx(0.8 - arrival, abs=0.0015)


def test_command_prints_the_path_report(clean_spef, tmp_path, capsys):
    argv = [str(NETLIST), "--liberty", str(LIBERTY), "--spef", str(clean_spef), "--sdf", str(tmp_path / "a.sdf")]
    assert sta.run(argv) == 0
    out = capsys.readouterr().out
    assert "Startpoint: b[0]" in out and "20 tri-state disable arcs" in out


# failing runs

def test_garbled_spef_line_fails(tmp_path):
    path = committed_spef(tmp_path, "garbled.spef.txt")
    with pytest.raises(sta.StaError, match="syntax error"):
        sta.run_sta(LIBERTY, NETLIST, path, tmp_path / "a.sdf")


def test_spef_net_missing_from_the_netlist_fails(tmp_path):
    path = committed_spef(tmp_path, "extra_net.spef.txt")
    with pytest.raises(sta.StaError, match="net carry_out not found"):
        sta.run_sta(LIBERTY, NETLIST, path, tmp_path / "a.sdf")


def test_spef_without_one_net_of_the_netlist_fails(clean_spef, tmp_path):
    text = clean_spef.read_text()
    start = text.index("*D_NET en_n ")
    path = tmp_path / "short.spef"
    path.write_text(text[:start] + text[text.index("*END", start) + len("*END"):])
    with pytest.raises(sta.StaError, match="drivers without parasitics"):
        sta.run_sta(LIBERTY, NETLIST, path, tmp_path / "a.sdf")


def test_missing_spef_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no such spef"):
        sta.run_sta(LIBERTY, NETLIST, tmp_path / "none.spef", tmp_path / "a.sdf")


def test_missing_sta_fails(clean_spef, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.run_sta(LIBERTY, NETLIST, clean_spef, tmp_path / "a.sdf")


def test_time_out_fails(clean_spef, tmp_path):
    with pytest.raises(sta.StaError, match="did not finish"):
        sta.run_sta(LIBERTY, NETLIST, clean_spef, tmp_path / "a.sdf", timeout=0.01)


@pytest.mark.parametrize("name, value", [("period", 0.0), ("load", -0.01), ("timeout", 0.0)])
def test_number_just_past_its_limit_fails(clean_spef, tmp_path, name, value):
    with pytest.raises(sta.StaError, match="must be a positive number"):
        sta.run_sta(LIBERTY, NETLIST, clean_spef, tmp_path / "a.sdf", **{name: value})


@pytest.mark.parametrize("old, new, message", [
    ("report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 3\n", "", "no path from a startpoint"),
    ('puts "path report"\n', "", "cannot read the unannotated arc line 'Startpoint"),
    ('\nputs "sta flow done"\n', "\n", "stopped before the end"),
    ("report_annotated_delay -report_unannotated -max_lines 10000\n", "", "annotated delay report is missing"),
    ("report_parasitic_annotation -report_unannotated\n", "", "parasitic annotation report is missing"),
    ("read_sdf $::env(STA_READ_SDF)\n", "", "38 internal net arcs are not annotated from the sdf"),
    ("check_setup -verbose\n", "set_output_delay 0 -clock nowhere [all_outputs]\n", "Warning 138"),
    ("link_design $::env(STA_DESIGN)\n", "link_design adder\n", "Error"),
    ("check_setup -verbose\n", "exit 3\n", "exited with 3"),
])
def test_script_missing_a_section_fails(clean_spef, tmp_path, old, new, message):
    text = sta.SCRIPT.read_text()
    assert text.count(old) == 1
    script = tmp_path / "sta.tcl"
    script.write_text(text.replace(old, new))
    with pytest.raises(sta.StaError, match=message):
        sta.run_sta(LIBERTY, NETLIST, clean_spef, tmp_path / "a.sdf", script=script)


def test_command_fails_on_a_warning(tmp_path, capsys):
    path = committed_spef(tmp_path, "extra_net.spef.txt")
    argv = [str(NETLIST), "--liberty", str(LIBERTY), "--spef", str(path), "--sdf", str(tmp_path / "a.sdf"),
            "--log", str(tmp_path / "sta.log")]
    assert sta.run(argv) == 1
    assert "Warning 1650" in capsys.readouterr().err
    assert "net carry_out not found" in (tmp_path / "sta.log").read_text()


# a conditional arc through the sdf

def test_opensta_order_loses_a_state_value_and_the_written_order_keeps_it(clean_run):
    result, folder = clean_run
    probe = result.probe
    arc = probe["arc"]
    # the mux select under A0=1 A1=0 falls 51.5 ps sooner than its unconditional entry says
    assert (arc["instance"], arc["from"], arc["to"], arc["sides"]) == ("_131_", "S", "X", {"A0": 1, "A1": 0})
    assert probe["opensta_order"]["fall"] - probe["before"]["fall"] > 0.04
    assert probe["reordered"]
    for edge in ("rise", "fall"):
        assert probe["after"][edge] == pytest.approx(probe["before"][edge], abs=sta.PROBE_TOLERANCE)

    # OpenSTA's own file is kept beside the one that was read back, which has the plain entry first
    own = sta.opensta_sdf(folder / "adder_bus.sdf").read_text()
    read = (folder / "adder_bus.sdf").read_text()
    for text, plain_first in ((own, False), (read, True)):
        block = text[text.index("(INSTANCE _131_)"):]
        block = block[:block.index("(CELL")]
        # an entry under a COND is indented one space further than a plain one
        plain = block.index("\n    (IOPATH S X")
        assert all((plain < block.index(condition)) == plain_first
                   for condition in ("(COND A0 == 1'b1 && A1 == 1'b0", "(COND A0 == 1'b0 && A1 == 1'b1"))
    assert sorted(own.split()) == sorted(read.split())


SDF = """(DELAYFILE
 (CELL
  (CELLTYPE "pick")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.10::0.10) (0.20::0.20))
    (COND A == 1'b1
     (IOPATH S X (0.50::0.50) (0.40::0.40)))
    (COND A == 1'b0
     (IOPATH S X (0.80::0.80) (0.70::0.70)))
    (IOPATH S X (0.90::0.90) (0.70::0.70))
   )
  )
 )
)
"""


def test_unconditional_entry_moves_ahead_of_its_conditions():
    moved = sta.unconditional_first(SDF)
    lines = moved.splitlines()
    assert lines[6:12] == ["    (IOPATH A X (0.10::0.10) (0.20::0.20))", "    (IOPATH S X (0.90::0.90) (0.70::0.70))",
                           "    (COND A == 1'b1", "     (IOPATH S X (0.50::0.50) (0.40::0.40)))",
                           "    (COND A == 1'b0", "     (IOPATH S X (0.80::0.80) (0.70::0.70)))"]
    assert sta.unconditional_first(moved) == moved
    assert moved.count("\n") == SDF.count("\n")


@pytest.mark.parametrize("first, second, chosen", [
    ("A == 1'b1", "A == 1'b0", {"A": 1}),
    ("A == 1'b0", "A == 1'b1", {"A": 1}),
])
def test_probe_takes_the_state_furthest_from_the_plain_entry_in_both_orders(first, second, chosen):
    text = SDF.replace("COND A == 1'b1", "COND FIRST").replace("COND A == 1'b0", "COND SECOND")
    values = {"A == 1'b1": "(0.50::0.50) (0.40::0.40)", "A == 1'b0": "(0.80::0.80) (0.70::0.70)"}
    text = text.replace("COND FIRST\n     (IOPATH S X (0.50::0.50) (0.40::0.40))",
                        f"COND {first}\n     (IOPATH S X {values[first]})")
    text = text.replace("COND SECOND\n     (IOPATH S X (0.80::0.80) (0.70::0.70))",
                        f"COND {second}\n     (IOPATH S X {values[second]})")
    probe = sta.conditional_probe(text)
    assert (probe["instance"], probe["from"], probe["to"], probe["sides"]) == ("u1", "S", "X", chosen)
    assert probe["difference"] == pytest.approx(0.40)


def test_probe_needs_a_state_that_differs_beyond_rounding():
    same = SDF.replace("(0.50::0.50) (0.40::0.40)", "(0.90::0.90) (0.70::0.70)").replace(
        "(0.80::0.80) (0.70::0.70)", "(0.9001::0.9001) (0.70::0.70)")
    assert sta.conditional_probe(same) is None
    assert sta.conditional_probe(SDF.replace("(COND A == 1'b0", "(COND A == 1'b0 || S == 1'b1"))["sides"] == {"A": 1}


@pytest.mark.parametrize("text, message", [
    (SDF[:-3], "1 groups are not closed"),
    (SDF + ")\n", "closes nothing"),
])
def test_garbled_sdf_refused(text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.unconditional_first(text)
