import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bocrin import ncurve, wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# Each case file is I = k (V - a)(V - c)(V - e) on a 20 mV grid from -0.2 to 2.0 V. The exact
# SINM and WTI are the extremes of the cubic, the sampled ones lie within 0.5% of them.
HOLD = {
    "q_free": dict(svnm=854.0, sinm=30.093),
    "qb_free": dict(svnm=782.0, sinm=55.094),
    "q_held": dict(svnm=724.0, sinm=63.387),
    "qb_held": dict(svnm=882.0, sinm=39.955),
}
WRITE = {
    "q": dict(wtv=446.0, wti=26.461),
    "qb": dict(wtv=528.0, wti=15.356),
}
MV = 1.0
UA = 0.005


@pytest.mark.parametrize("name", HOLD)
def test_hold_curve(name):
    curve = ncurve.load(CASES / "hold" / f"hold_{name}.txt")
    assert 1e3 * curve.svnm == pytest.approx(HOLD[name]["svnm"], abs=MV)
    assert 1e6 * curve.sinm == pytest.approx(HOLD[name]["sinm"], rel=UA)


@pytest.mark.parametrize("name", WRITE)
def test_write_curve(name):
    curve = ncurve.load(CASES / "write" / f"write_{name}.txt")
    assert 1e3 * curve.wtv == pytest.approx(WRITE[name]["wtv"], abs=MV)
    assert 1e6 * curve.wti == pytest.approx(WRITE[name]["wti"], rel=UA)


def test_crossing_points():
    curve = ncurve.load(CASES / "hold" / "hold_q_free.txt")
    assert curve.va == pytest.approx(0.013, abs=1e-3)
    assert curve.vc == pytest.approx(0.867, abs=1e-3)
    assert curve.ve == pytest.approx(1.783, abs=1e-3)


def expected_hold():
    def worst(figure, mode):
        return min(HOLD[f"q_{mode}"][figure], HOLD[f"qb_{mode}"][figure])
    return {
        "svnm_mv": 724.0, "sinm_ua": 30.093,
        "svnm_free_mv": worst("svnm", "free"), "svnm_held_mv": worst("svnm", "held"),
        "sinm_free_ua": worst("sinm", "free"), "sinm_held_ua": worst("sinm", "held"),
    }


def check_hold(figures):
    expected = expected_hold()
    assert set(figures) == set(expected)
    for name, value in expected.items():
        if name.endswith("_mv"):
            assert figures[name] == pytest.approx(value, abs=MV), name
        else:
            assert figures[name] == pytest.approx(value, rel=UA), name


def copy_renamed(source, target, renames):
    target.mkdir()
    for old, new in renames.items():
        shutil.copy(source / old, target / new)


# The worst SVNM is QB when free and Q when held, the worst SINM the reverse, and the free
# curves hold the worst SINM while the held ones hold the worst SVNM. Renaming the files swaps
# Q with QB and free with held, so every pick is also made in the other order.
@pytest.mark.parametrize("swap_nodes", [False, True])
@pytest.mark.parametrize("swap_modes", [False, True])
def test_hold_worst_picks(tmp_path, swap_nodes, swap_modes):
    def renamed(node, mode):
        if swap_nodes:
            node = {"q": "qb", "qb": "q"}[node]
        if swap_modes:
            mode = {"free": "held", "held": "free"}[mode]
        return f"hold_{node}_{mode}.txt"

    renames = {f"hold_{n}_{m}.txt": renamed(n, m) for n in ("q", "qb") for m in ("free", "held")}
    copy_renamed(CASES / "hold", tmp_path / "run", renames)
    figures = ncurve.hold_figures(tmp_path / "run")
    if swap_modes:
        swapped = {"free": "held", "held": "free"}
        figures = {"_".join(swapped.get(part, part) for part in name.split("_")): value
                   for name, value in figures.items()}
    check_hold(figures)


@pytest.mark.parametrize("swap_nodes", [False, True])
def test_write_worst_picks(tmp_path, swap_nodes):
    names = {"write_q.txt": "write_qb.txt", "write_qb.txt": "write_q.txt"} if swap_nodes else \
        {"write_q.txt": "write_q.txt", "write_qb.txt": "write_qb.txt"}
    copy_renamed(CASES / "write", tmp_path / "run", names)
    figures = ncurve.write_figures(tmp_path / "run")
    assert figures["wtv_mv"] == pytest.approx(446.0, abs=MV)
    assert figures["wti_ua"] == pytest.approx(15.356, rel=UA)


def test_leakage_noise_needs_the_hysteresis():
    voltage, current = wrdata.read(CASES / "ncurve" / "leakage_noise.txt", columns=2).T
    assert len(ncurve.zero_crossings(voltage, current, hysteresis=0.0)) > 3
    curve = ncurve.analyse(voltage, current)
    # 0.6 pA of noise on a slope of about 45 pA/V moves each crossing by up to 15 mV
    assert 1e3 * curve.svnm == pytest.approx(850.0, abs=30)
    assert 1e3 * curve.wtv == pytest.approx(850.0, abs=30)


@pytest.mark.parametrize("name, message", [
    ("two_crossings.txt", "2 zero crossings"),
    ("four_crossings.txt", "4 zero crossings"),
    ("starts_positive.txt", "expected up, down, up"),
    ("non_monotonic.txt", "not strictly increasing"),
    ("too_few.txt", "at least"),
])
def test_bad_curves(name, message):
    with pytest.raises(ncurve.NcurveError, match=message):
        ncurve.load(CASES / "ncurve" / name)


@pytest.mark.parametrize("name", ["empty.txt", "words.txt", "ragged.txt", "nan.txt"])
def test_garbled_curves(name):
    with pytest.raises(wrdata.WrdataError):
        ncurve.load(CASES / "garbled" / name)


def test_three_columns_rejected(tmp_path):
    path = tmp_path / "three.txt"
    np.savetxt(path, np.ones((20, 3)))
    with pytest.raises(wrdata.WrdataError, match="expected 2"):
        ncurve.load(path)


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "bocrin.ncurve", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected line {line!r}"
        figures[name] = float(value)
    return figures


def test_hold_cli():
    result = run_cli("hold", str(CASES / "hold"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("svnm_mv = ")
    check_hold(parse_figures(result.stdout))


def test_write_cli_from_signoff_dir():
    env = {"SIGNOFF_DIR": str(CASES / "write"), "PATH": "/usr/bin:/bin"}
    result = run_cli("write", env=env)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["wtv_mv"] == pytest.approx(446.0, abs=MV)
    assert figures["wti_ua"] == pytest.approx(15.356, rel=UA)


def test_cli_fails_on_missing_file(tmp_path):
    copy_renamed(CASES / "hold", tmp_path / "run",
                 {f"hold_{n}.txt": f"hold_{n}.txt" for n in ("q_free", "qb_free", "q_held")})
    result = run_cli("hold", str(tmp_path / "run"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "hold_qb_held.txt" in result.stderr


def test_cli_fails_on_bad_curve(tmp_path):
    renames = {f"hold_{n}.txt": f"hold_{n}.txt" for n in ("q_free", "qb_free", "q_held")}
    copy_renamed(CASES / "hold", tmp_path / "run", renames)
    shutil.copy(CASES / "ncurve" / "four_crossings.txt", tmp_path / "run" / "hold_qb_held.txt")
    result = run_cli("hold", str(tmp_path / "run"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "4 zero crossings" in result.stderr


def test_cli_needs_a_folder():
    result = run_cli("hold", env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def monostable(kept):
    """A write curve whose only crossing is the state at `kept` volts, 10 mV grid."""
    voltage = np.round(np.arange(-0.1, 1.9001, 0.01), 6)
    return voltage, 40e-6 * (voltage - kept) * ((voltage - 0.9) ** 2 + 0.05)


@pytest.mark.parametrize("kept", [0.02, 0.9, 1.78])
def test_write_curve_with_one_state_gives_zero(kept):
    voltage, current = monostable(kept)
    assert len(ncurve.zero_crossings(voltage, current)) == 1
    assert ncurve.write_trip(voltage, current) == (0.0, 0.0)


def test_write_curve_with_one_falling_crossing_fails():
    voltage, current = monostable(0.9)
    with pytest.raises(ncurve.NcurveError, match="up, down, up|1 zero crossings"):
        ncurve.write_trip(voltage, -current)


def test_hold_curve_with_one_state_fails():
    voltage, current = monostable(0.02)
    with pytest.raises(ncurve.NcurveError, match="1 zero crossings"):
        ncurve.analyse(voltage, current)


@pytest.mark.parametrize("flipped", ["write_q.txt", "write_qb.txt"])
def test_write_worst_with_a_flipped_sweep(tmp_path, flipped):
    copy_renamed(CASES / "write", tmp_path / "run",
                 {"write_q.txt": "write_q.txt", "write_qb.txt": "write_qb.txt"})
    np.savetxt(tmp_path / "run" / flipped, np.column_stack(monostable(1.78)))
    assert ncurve.write_figures(tmp_path / "run") == {"wtv_mv": 0.0, "wti_ua": 0.0}


@pytest.mark.parametrize("name", ["two_crossings.txt", "four_crossings.txt"])
def test_write_curve_with_wrong_count_fails(name):
    voltage, current = wrdata.read(CASES / "ncurve" / name, columns=2).T
    with pytest.raises(ncurve.NcurveError, match="zero crossings"):
        ncurve.write_trip(voltage, current)


def test_relative_folder_is_taken_inside_signoff_dir():
    env = {"SIGNOFF_DIR": str(CASES), "PATH": "/usr/bin:/bin"}
    result = run_cli("hold", "hold", env=env)
    assert result.returncode == 0, result.stderr
    check_hold(parse_figures(result.stdout))


@pytest.mark.parametrize("kept", [0.02, 1.78])
def test_hold_curve_with_one_state_gives_none(kept):
    assert ncurve.hold_curve(*monostable(kept)) is None


def test_hold_curve_keeps_a_bistable_curve():
    curve = ncurve.hold_curve(*ncurve.read_curve(CASES / "hold" / "hold_q_free.txt"))
    assert 1e3 * curve.svnm == pytest.approx(HOLD["q_free"]["svnm"], abs=MV)


def test_hold_curve_with_one_falling_crossing_fails():
    voltage, current = monostable(0.9)
    with pytest.raises(ncurve.NcurveError, match="1 zero crossings"):
        ncurve.hold_curve(voltage, -current)


@pytest.mark.parametrize("name", ["two_crossings.txt", "four_crossings.txt"])
def test_hold_curve_with_wrong_count_fails(name):
    with pytest.raises(ncurve.NcurveError, match="zero crossings"):
        ncurve.hold_curve(*ncurve.read_curve(CASES / "ncurve" / name))


# QB held is monostable in this case, so the held figures and the totals are zero while the
# free figures stay those of the bistable curves.
def test_hold_figures_with_a_monostable_sweep():
    notes = []
    figures = ncurve.hold_figures(CASES / "hold_monostable", notes)
    assert figures["svnm_mv"] == 0.0 and figures["sinm_ua"] == 0.0
    assert figures["svnm_held_mv"] == 0.0 and figures["sinm_held_ua"] == 0.0
    assert figures["svnm_free_mv"] == pytest.approx(782.0, abs=MV)
    assert figures["sinm_free_ua"] == pytest.approx(30.093, rel=UA)
    assert len(notes) == 1 and "hold_qb_held.txt" in notes[0]


def test_hold_cli_with_a_monostable_sweep():
    result = run_cli("hold", str(CASES / "hold_monostable"))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["svnm_mv"] == 0.0 and figures["sinm_ua"] == 0.0
    assert "hold_qb_held.txt" in result.stderr and "one state left" in result.stderr


@pytest.mark.parametrize("name", ["empty.txt", "words.txt", "ragged.txt", "nan.txt"])
def test_hold_cli_fails_on_a_garbled_sweep_beside_a_monostable_one(tmp_path, name):
    renames = {f"hold_{n}.txt": f"hold_{n}.txt" for n in ("q_free", "q_held", "qb_held")}
    copy_renamed(CASES / "hold_monostable", tmp_path / "run", renames)
    shutil.copy(CASES / "garbled" / name, tmp_path / "run" / "hold_qb_free.txt")
    result = run_cli("hold", str(tmp_path / "run"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "hold_qb_free.txt" in result.stderr


def test_five_crossings_take_the_smaller_margin_of_each():
    voltage, current = ncurve.read_curve(CASES / "ncurve" / "five_crossings.txt")
    curve = ncurve.analyse(voltage, current, "five")
    assert 1e3 * curve.svnm == pytest.approx(630.0 - 150.0, abs=2 * MV)
    assert 1e3 * curve.wtv == pytest.approx(1620.0 - 880.0, abs=2 * MV)
    assert curve.peak == pytest.approx(current[(voltage > 0.15) & (voltage < 0.63)].max())
    assert curve.trough == pytest.approx(current[(voltage > 0.88) & (voltage < 1.62)].min())


def test_five_crossings_with_the_sign_flipped_fail_on_direction():
    voltage, current = ncurve.read_curve(CASES / "ncurve" / "five_crossings.txt")
    with pytest.raises(ncurve.NcurveError, match="up, down, up"):
        ncurve.analyse(voltage, -current, "five")


# The write bench sweeps on a 40 mV grid and fills in 5 mV points around the crossings, the
# trough and low currents, one block after the other (tests/cases/write_refined/make.py).
REFINED = CASES / "write_refined"
STEP = 0.005


def full_grid(node):
    sys.path.insert(0, str(REFINED))
    try:
        import make
    finally:
        sys.path.remove(str(REFINED))
    voltage = np.round(np.arange(-0.1, 1.9 + STEP / 2, STEP), 6)
    return voltage, make.current(voltage, *make.CURVES[node])


@pytest.mark.parametrize("node, wtv, wti", [("q", 895.0, 10.304), ("qb", 755.0, 15.048)])
def test_refined_curve(node, wtv, wti):
    voltage, current = ncurve.read_refined(REFINED / f"write_{node}.txt")
    assert np.all(np.diff(voltage) > 0)
    trip_v, trip_i = ncurve.write_trip(voltage, current, step=STEP)
    assert 1e3 * trip_v == pytest.approx(wtv, abs=0.05)
    assert 1e6 * trip_i == pytest.approx(wti, rel=UA)


@pytest.mark.parametrize("node", ["q", "qb"])
def test_refined_curve_matches_the_full_grid(node):
    refined = ncurve.write_trip(*ncurve.read_refined(REFINED / f"write_{node}.txt"), step=STEP)
    full = ncurve.write_trip(*full_grid(node), step=STEP)
    assert refined == pytest.approx(full, rel=1e-12)


def test_refined_rows_in_any_order(tmp_path):
    rows = wrdata.read(REFINED / "write_q.txt", columns=2)
    shuffled = rows[np.random.default_rng(7).permutation(len(rows))]
    np.savetxt(tmp_path / "write_q.txt", shuffled, fmt="%.10e")
    assert ncurve.write_trip(*ncurve.read_refined(tmp_path / "write_q.txt"), step=STEP) == \
        ncurve.write_trip(*ncurve.read_refined(REFINED / "write_q.txt"), step=STEP)


# WTV is worst on QB and WTI on Q, so each pick is made in both orders by renaming.
@pytest.mark.parametrize("swap_nodes", [False, True])
def test_refined_worst_picks(tmp_path, swap_nodes):
    names = {"write_q.txt": "write_qb.txt", "write_qb.txt": "write_q.txt"} if swap_nodes else \
        {"write_q.txt": "write_q.txt", "write_qb.txt": "write_qb.txt"}
    copy_renamed(REFINED, tmp_path / "run", names)
    figures = ncurve.write_figures(tmp_path / "run", step=STEP)
    assert figures["wtv_mv"] == pytest.approx(755.0, abs=0.05)
    assert figures["wti_ua"] == pytest.approx(10.304, rel=UA)


def coarse_only(path, keep):
    """The refined Q curve with the 5 mV points dropped wherever keep(voltage) is false."""
    rows = wrdata.read(REFINED / "write_q.txt", columns=2)
    on_coarse = np.isclose(np.round((rows[:, 0] + 0.1) / 0.04), (rows[:, 0] + 0.1) / 0.04)
    np.savetxt(path, rows[on_coarse | keep(rows[:, 0])], fmt="%.10e")
    return ncurve.read_refined(path)


def test_crossing_between_coarse_points_fails(tmp_path):
    voltage, current = coarse_only(tmp_path / "write_q.txt", lambda v: np.abs(v - 0.853) > 0.05)
    with pytest.raises(ncurve.NcurveError, match="at 0.85.. V lies between points 40.0 mV apart"):
        ncurve.write_trip(voltage, current, step=STEP)
    assert ncurve.write_trip(voltage, current)[0] == pytest.approx(0.895, abs=0.01)


def test_trough_between_coarse_points_fails(tmp_path):
    voltage, current = coarse_only(tmp_path / "write_q.txt", lambda v: (v < 1.2) | (v > 1.5))
    with pytest.raises(ncurve.NcurveError, match="lowest point .* no neighbours within 5 mV"):
        ncurve.write_trip(voltage, current, step=STEP)


def test_refined_duplicate_point_fails(tmp_path):
    rows = wrdata.read(REFINED / "write_q.txt", columns=2)
    np.savetxt(tmp_path / "write_q.txt", np.vstack([rows, rows[60:61]]), fmt="%.10e")
    with pytest.raises(ncurve.NcurveError, match="not strictly increasing"):
        ncurve.write_trip(*ncurve.read_refined(tmp_path / "write_q.txt"), step=STEP)


def test_write_cli_with_step():
    result = run_cli("write", str(REFINED), "--step", "0.005")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["wtv_mv"] == pytest.approx(755.0, abs=0.05)
    assert figures["wti_ua"] == pytest.approx(10.304, rel=UA)


def test_write_cli_fails_on_a_coarse_crossing(tmp_path):
    copy_renamed(REFINED, tmp_path / "run", {"write_qb.txt": "write_qb.txt"})
    coarse_only(tmp_path / "run" / "write_q.txt", lambda v: np.abs(v - 1.748) > 0.05)
    result = run_cli("write", str(tmp_path / "run"), "--step", "0.005")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "mV apart" in result.stderr


@pytest.mark.parametrize("step", ["0", "-0.005", "five"])
def test_write_cli_rejects_a_bad_step(step):
    result = run_cli("write", str(REFINED), "--step", step)
    assert result.returncode != 0
    assert result.stdout == ""
