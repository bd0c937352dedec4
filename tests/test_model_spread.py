import math
from pathlib import Path

import numpy as np
import pytest

from bocrin import hold, mismatch, modelbench, retention

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ROOT / "tests" / "cases" / "retention" / "hold_levels_tt.txt"

# The 24-sample sigma itself scatters: its 95 % interval runs from about 0.78 to 1.40 times the
# true sigma, so the model may lie this factor either side of it.
FACTOR = 1.5

NOMINAL_TT = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/corners/tt/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
"""


def sample_levels():
    lines = [line for line in LEVELS.read_text().splitlines() if not line.startswith("#")]
    return 1e-3 * np.array(" ".join(lines).split(), dtype=float)


def test_model_sigma_of_the_settled_level_against_the_hold_bench(tmp_path):
    kit = mismatch.pdk_root() / "sky130A" / "libs.tech" / "combined"
    header = tmp_path / "header.spice"
    header.write_text(NOMINAL_TT.format(kit=kit))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text()
                               for cell in ("bocrin_bitcell", "bocrin_footer")))
    (tmp_path / ".spiceinit").write_text(hold.SPICEINIT.format(root=ROOT))

    found = retention.characterise(tmp_path, header, netlist, 1.8)
    model_sigma = modelbench.retention_model(found).level_sigma()

    levels = sample_levels()
    assert len(levels) == 24
    sample_sigma = levels.std(ddof=1)
    assert 1 / FACTOR < model_sigma / sample_sigma < FACTOR, (model_sigma, sample_sigma)
    # the nominal level lies inside the samples' spread
    assert abs(found.level - levels.mean()) < 2 * sample_sigma
