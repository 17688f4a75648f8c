from pathlib import Path

import pytest

from atlimitarcs import corners, liberty, netlist, recognise, tables
from atlimitarcs.pool import Pool, kit_spiceinit

CASE = Path(__file__).parent / "cases" / "spiceinit" / "inv_nf2.spice"
LIMITS = Path(__file__).parents[1] / "signoff" / "atlimitarcs.limits.toml"


def test_default_spiceinit_is_the_kits_with_one_thread():
    text = kit_spiceinit()
    assert "set ngbehavior=hsa" in text
    assert text.rstrip().endswith("set num_threads=1")


def test_two_finger_device_needs_the_kit_spinit(tmp_path):
    cell = recognise.recognise(netlist.read(CASE))
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    setup = tables.setups(cell, corner, thresholds)[0]
    job = tables.job(setup, [(0.01e-9, 1e-15)], estimate=0.05e-9)
    delays = {}
    for name, spiceinit in (("kit", None), ("bare", "set num_threads=1\n")):
        pool = Pool(jobs=1, cache=tmp_path / name, run_root=tmp_path / f"run_{name}", spiceinit=spiceinit)
        delays[name] = tables.assign(setup, pool.run([job])[0][0])["cell_fall"]
    # measured here: 11.12 ps with the kit's spinit and 11.37 ps without it
    assert delays["kit"] == pytest.approx(11.12e-12, rel=0.01)
    assert abs(delays["bare"] - delays["kit"]) / delays["kit"] > 0.01
