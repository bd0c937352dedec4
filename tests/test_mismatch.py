import re
import statistics
import subprocess
from pathlib import Path

import pytest

from bocrin import mismatch

CASES = Path(__file__).parent / "cases" / "mismatch"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"

SIZES = [(NFET, 0.42, 0.15), (NFET, 64, 0.15), (PFET, 0.42, 0.5), (PFET_HVT, 1.68, 0.15)]
INSTANCES = 300
# one seed a size, so that the sizes draw apart
SEED = 11

# the header of a sign-off sample at tt, which loads the continuous models
HEADER = """.param MC_MM_SWITCH=1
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
.option seed={seed}
.temp 27
"""

PRINTED = re.compile(r"^@m\.x(\d+)\.m(\w+)\[(delvto|vth)\]\s*=\s*(\S+)\s*$", re.IGNORECASE)


def sample_deck(model, w, l, seed):
    kit = mismatch.pdk_root() / "sky130A" / "libs.tech" / "combined"
    lines = [f"* Bocrin mismatch check: delvto of {INSTANCES} devices {model} {w}/{l}",
             HEADER.format(kit=kit, seed=seed)]
    prints = []
    for k in range(INSTANCES):
        lines.append(f"X{k} 0 0 0 0 {model} w={w} l={l}")
        prints.append(f"print @m.x{k}.m{model}[delvto] @m.x{k}.m{model}[vth]")
    lines += [".control", "set num_threads=1", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def kit_samples(tmp_path_factory):
    """delvto and threshold of every instance by size, one ngspice run a size.

    The kit's subcircuit expansion time grows with the square of the instance count (300
    devices 2 s, 1,200 devices 30 s), so each size has a deck of its own.
    """
    folder = tmp_path_factory.mktemp("mismatch")
    values = []
    for group, size in enumerate(SIZES):
        (folder / f"samples{group}.sp").write_text(sample_deck(*size, SEED + group))
        result = subprocess.run(["ngspice", "-b", f"samples{group}.sp"], cwd=folder,
                                capture_output=True, text=True, check=False)
        assert result.returncode == 0, result.stdout[-2000:]
        found = {"delvto": {}, "vth": {}}
        for line in result.stdout.splitlines():
            match = PRINTED.match(line.strip())
            if match:
                k, model, name, value = match.groups()
                assert model == size[0]
                found[name.lower()][int(k)] = float(value)
        for name, by_instance in found.items():
            assert sorted(by_instance) == list(range(INSTANCES)), (size, name)
        values.append(found)
    return values


@pytest.mark.parametrize("group", range(len(SIZES)))
def test_sigma_matches_kit_samples(kit_samples, group):
    model, w, l = SIZES[group]
    samples = list(kit_samples[group]["delvto"].values())
    assert statistics.stdev(samples) == pytest.approx(mismatch.sigma_delvto(model, w, l),
                                                      rel=0.15)


@pytest.mark.parametrize("group", range(len(SIZES)))
def test_threshold_moves_by_delvto_alone(kit_samples, group):
    # with every terminal at 0 V the threshold of each device differs from its delvto by the
    # same amount, so no other model parameter carries mismatch
    delvto = kit_samples[group]["delvto"]
    vth = kit_samples[group]["vth"]
    spreads = [statistics.pstdev([vth[k] - sign * delvto[k] for k in delvto]) for sign in (1, -1)]
    assert statistics.stdev(delvto.values()) > 1e-3
    assert min(spreads) < 1e-5


def test_known_values():
    # sw_mm_vth0 / sqrt(w l), times the nfet's geometry factors 1.4187, 1.5483 and 1.8879
    assert mismatch.sigma_delvto(NFET, 0.42, 0.15) == pytest.approx(55.446e-3, rel=1e-3)
    assert mismatch.sigma_delvto(NFET, 64, 0.15) == pytest.approx(1.4959e-3, rel=1e-3)
    assert mismatch.sigma_delvto(PFET, 0.42, 0.5) == pytest.approx(12.779e-3, rel=1e-3)
    assert mismatch.sigma_delvto(PFET_HVT, 1.68, 0.15) == pytest.approx(10.956e-3, rel=1e-3)


def test_slopes_read_from_kit(monkeypatch):
    # the case kit has twice the matching constants of sky130A
    monkeypatch.setenv("PDK_ROOT", str(CASES / "scaled"))
    assert mismatch.sigma_delvto(NFET, 0.42, 0.15) == pytest.approx(2 * 55.446e-3, rel=1e-3)
    assert mismatch.sigma_delvto(PFET_HVT, 1.68, 0.15) == pytest.approx(2 * 10.956e-3, rel=1e-3)


def test_unknown_model():
    with pytest.raises(mismatch.MismatchError, match="no mismatch known"):
        mismatch.sigma_delvto("sky130_fd_pr__nfet_bocrin_made_up", 0.42, 0.15)


def test_other_geometry_factors_fail(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "factor"))
    with pytest.raises(mismatch.MismatchError, match="delvto reads"):
        mismatch.sigma_delvto(NFET, 0.42, 0.15)
    assert mismatch.sigma_delvto(PFET, 0.42, 0.5) == pytest.approx(2 * 12.779e-3, rel=1e-3)


def test_garbled_slope_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "garbled"))
    with pytest.raises(mismatch.MismatchError, match="sw_mm_vth0_sky130_fd_pr__nfet_01v8"):
        mismatch.sigma_delvto(NFET, 0.42, 0.15)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        mismatch.sigma_delvto(PFET, 0.42, 0.5)


def test_size_must_be_positive():
    with pytest.raises(mismatch.MismatchError, match="not positive"):
        mismatch.sigma_delvto(NFET, 0.0, 0.15)
