import os
from pathlib import Path

import pytest


@pytest.fixture
def kit_spice():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the sky130 kit"
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
