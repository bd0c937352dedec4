import math
import shutil
from concurrent.futures import Future
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from bocrin import modelbench, ber, model

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "ber"

SUPPLIES = np.array([1.4, 1.5, 1.6, 1.7, 1.8])
BRL = np.linspace(0.0, 1.8, 91)
C_BRL = 40e-15

# one sense device whose shift moves the trip point, and with it every margin, by 20 mV
SENSE = [model.Shift("sense", 0.01, trip=0.02)]


def path(knee=1.05, t_wrl=None):
    """RPH at 0.4 ns, WRL 0.1 ns later and the sense instant 1.0 ns after RPH at every supply,
    all before the bounce edges start at 2 ns. The read current is g (S - knee) above 0.1 V
    of BRL, with g such that BRL falls 2 (S - knee) in the 0.9 ns from WRL to the sense
    instant, and the trip point is S / 2. A read of 1 under the rising edge, which senses at
    S = 1.8 V - 2 a, then has a margin of 1.5 S - 2 knee: 0.6 V - 3 a for a knee of 1.05 V."""
    g = 2 * C_BRL / 0.9e-9
    current = g * (SUPPLIES[:, None] - knee) * np.minimum(BRL / 0.1, 1.0)[None, :]
    return model.ReadPath(
        vdd=1.8, supplies=SUPPLIES, brl=BRL, i_one=current, i_zero=np.zeros_like(current),
        trip=0.5 * SUPPLIES, c_brl=C_BRL,
        t_phase=np.full(5, 0.4e-9), t_wrl=np.full(5, 0.1e-9) if t_wrl is None else t_wrl,
        t_timer=np.full(5, 1.0e-9), t_q_rise=np.full(5, 0.3e-9), t_q_fall=np.full(5, 0.2e-9))


# sweep

@pytest.fixture(scope="module")
def swept():
    return ber.sweep(path(), SENSE)


def test_sweep_ends_at_the_first_rate_over_the_limit(swept):
    result = swept
    assert result.end == "rate"
    # the read of 1 under the falling edge, 0.6 - 3.2 a, is below 3 sigma (60 mV) from 170 mV
    assert [round(1e3 * point.amplitude) for point in result.points] == list(range(0, 180, 10))
    assert result.first_over().amplitude == pytest.approx(0.17)
    last, before = result.points[-1], result.points[-2]
    assert last.margin == pytest.approx(0.056, abs=1e-6)
    assert last.sigma == pytest.approx(0.02, rel=1e-6)
    assert last.error_log10 == pytest.approx(model.tail(2.8), abs=1e-3)
    assert before.error_log10 == pytest.approx(model.tail(4.4), abs=1e-3)
    assert last.margin_read == "1 falling" and last.error_read == "1 falling"


def test_margin_falls_faster_than_the_bounce(swept):
    points = swept.points
    assert points[0].margin == pytest.approx(0.6, abs=1e-6)
    assert points[10].margin == pytest.approx(0.28, abs=1e-6)
    assert all(a.margin > b.margin for a, b in zip(points, points[1:]))


def test_sweep_that_runs_out_of_supplies_ends_without_a_rate():
    # a knee of 0.98 V leaves 100 mV of margin at 200 mV, 5 sigma
    result = ber.sweep(path(knee=0.98), SENSE)
    assert result.end == "supplies"
    assert len(result.points) == 21
    assert result.points[-1].amplitude == pytest.approx(0.2)
    assert result.points[-1].margin == pytest.approx(0.1, abs=1e-6)
    assert result.first_over() is None
    assert "210 mV" in result.detail and "1.40 V" in result.detail


def test_sweep_ends_where_the_model_fails(monkeypatch):
    original = modelbench.read_figures

    def failing(read_path, shifts, amplitude):
        if amplitude > 0.155:
            raise model.ModelError("WRL rises after the sense instant")
        return original(read_path, shifts, amplitude)

    monkeypatch.setattr(modelbench, "read_figures", failing)
    result = ber.sweep(path(knee=0.98), SENSE)
    assert result.end == "model"
    assert len(result.points) == 16
    assert "160 mV" in result.detail and "sense instant" in result.detail


def test_amplitudes_stop_at_the_lowest_supply():
    listed, beyond = ber.amplitudes(path(), 0.05)
    assert listed == pytest.approx([0.0, 0.05, 0.1, 0.15, 0.2])
    assert beyond == pytest.approx(0.25)
    with pytest.raises(ber.BerError):
        ber.amplitudes(path(), 0.0)


def test_edges_at_the_sense_instant():
    # The edges run from 0.4 to 1.4 ns. Falling, BRL ends at 0.3 + 2.2 a against a trip of
    # 0.9 - a; rising, at 0.3 - 0.2 a against 0.9 V. A read of 0 keeps the precharge level.
    margins = ber.read_margins(path(), 0.0)
    assert margins == pytest.approx([0.6, 0.6, 0.9, 0.9], abs=1e-6)
    margins = ber.read_margins(path(), 0.1)
    assert margins == pytest.approx([0.28, 0.62, 1.0, 0.7], abs=1e-5)


def test_figures_with_edges_at_the_sense_instant():
    values = modelbench.read_figures(path(), SENSE, 0.17)
    assert values["margin"] == pytest.approx(0.6 - 3.2 * 0.17, abs=1e-5)
    assert values["error_sigma"] == pytest.approx(0.02, rel=1e-6)
    assert values["error_log10"] == pytest.approx(model.tail(0.056 / 0.02), abs=1e-3)
    assert values["margin_read"] == values["error_read"] == "1 falling"
    point, _ = ber.evaluate(path(), SENSE, 0.17, "sense")
    assert point.error_log10 > ber.RATE_LIMIT
    point, _ = ber.evaluate(path(), SENSE, 0.05, "sense")
    assert point.error_log10 < ber.RATE_LIMIT
    with pytest.raises(ber.BerError):
        ber.evaluate(path(), SENSE, 0.17, "late")


def test_a_read_that_never_senses_is_an_error_for_certain():
    slow = replace(path(), t_timer=np.full(len(SUPPLIES), 9.7e-9))
    point, _ = ber.evaluate(slow, SENSE, 0.0)
    assert point.error_log10 == 0.0 and point.error_read == "no strobe"
    assert ber.read_margins(slow, 0.0) == [None, None, None, None]


class Pool:
    def __init__(self):
        self.submitted = []

    def submit(self, function, *args):
        self.submitted.append(args[-1])
        return Future()


def finished(value):
    future = Future()
    if isinstance(value, Exception):
        future.set_exception(value)
    else:
        future.set_result(value)
    return future


def test_runner_takes_outcomes_in_order_of_amplitude():
    read_path = path()
    points = {k: ber.evaluate(read_path, SENSE, amplitude)
              for k, amplitude in enumerate([0.0, 0.01, 0.02])}
    runner = ber.Runner(Path("unused"), jobs=2)
    runner.pool = Pool()
    key = ("ss_cold", "sense")
    runner.records["ss_cold"]["sweeps"] = {}
    runner.sweeps[key] = ber.Sweep()
    runner.state[key] = {"path": read_path, "shifts": SENSE,
                         "amplitudes": [0.0, 0.01, 0.02, 0.03], "beyond": 0.04,
                         "next": 2, "settled": 0, "outcomes": {}, "cpu": 0.0}

    # the second amplitude comes back first and waits for the first
    runner.point(key, 1, finished(points[1]))
    assert runner.sweeps[key].points == []
    runner.point(key, 0, finished(points[0]))
    assert [p.amplitude for p in runner.sweeps[key].points] == [0.0, 0.01]
    assert runner.pool.submitted == ["sense", "sense"]

    # a model error at the third ends the sweep there, and the fourth is dropped
    runner.point(key, 2, finished(model.ModelError("WRL rises late")))
    sweep = runner.sweeps[key]
    assert sweep.end == "model" and "20 mV" in sweep.detail
    runner.point(key, 3, finished(points[2]))
    assert len(sweep.points) == 2
    record = runner.records["ss_cold"]
    assert record["sweeps"]["sense"]["end"] == "model"
    assert any("ended before the rate" in failure for failure in record["failures"])


def test_runner_runs_out_after_the_last_amplitude():
    read_path = path(knee=0.98)
    runner = ber.Runner(Path("unused"), jobs=2)
    runner.pool = Pool()
    key = ("sf_hot", "sense")
    runner.records["sf_hot"]["sweeps"] = {}
    runner.sweeps[key] = ber.Sweep()
    runner.state[key] = {"path": read_path, "shifts": SENSE, "amplitudes": [0.0],
                         "beyond": 0.2, "next": 1, "settled": 0, "outcomes": {}, "cpu": 0.0}
    runner.point(key, 0, finished(ber.evaluate(read_path, SENSE, 0.0, "sense")))
    assert runner.sweeps[key].end == "supplies"
    assert runner.records["sf_hot"]["sweeps"]["sense"]["end"] == "supplies"
    assert runner.records["sf_hot"]["failures"]


# supply grid

def test_wide_supplies_step_down_from_the_corner_supply():
    assert ber.wide_supplies(1.8, 0.6) == pytest.approx(np.linspace(0.6, 1.8, 13))
    assert ber.wide_supplies(1.62, 0.92) == pytest.approx(
        [0.92, 1.02, 1.12, 1.22, 1.32, 1.42, 1.52, 1.62])
    assert ber.wide_supplies(1.62, 0.92)[-1] == 1.62
    for lowest in (0.0, 1.7):
        with pytest.raises(ber.BerError):
            ber.wide_supplies(1.62, lowest)


# sign-off outputs

def test_model_figures_from_the_command_log():
    figures = ber.model_figures(CASES / "model_run", "tt")
    assert figures["brl_margin_mv"] == pytest.approx(736.5404)
    assert figures["ber_log10"] == pytest.approx(-270.5095)
    assert figures["margin_sigma_mv"] == pytest.approx(21.8417)
    assert ber.header_vdd(CASES / "model_run" / "spec" / "model" / "tt" / "header.spice") == 1.8


@pytest.mark.parametrize("case", ["model_missing", "model_garbled", "model_twice", "model_nan",
                                  "no_such_run"])
def test_missing_or_garbled_model_figures_fail(case):
    with pytest.raises(ber.BerError):
        ber.model_figures(CASES / case, "tt")


@pytest.mark.parametrize("case", ["header_two.spice", "header_garbled.spice", "no_such.spice"])
def test_missing_or_garbled_header_fails(case):
    with pytest.raises(ber.BerError):
        ber.header_vdd(CASES / case)


def test_margin_windows_of_the_column_bench():
    windows = ber.margin_windows(ROOT / "signoff" / "column.toml")
    assert [window.values for window in windows] == ["1", "1", "0", "0"]
    assert windows[1].start == pytest.approx(69e-9)


def test_margin_windows_in_another_order_fail(tmp_path):
    text = (ROOT / "signoff" / "column.toml").read_text()
    swapped = text.replace("--read 69n:89n:1 --read 109n:129n:0",
                           "--read 109n:129n:0 --read 69n:89n:1")
    assert swapped != text
    (tmp_path / "column.toml").write_text(swapped)
    with pytest.raises(ber.BerError):
        ber.margin_windows(tmp_path / "column.toml")
    (tmp_path / "garbled.toml").write_text("[[bench]\nname = ")
    with pytest.raises(ber.BerError):
        ber.margin_windows(tmp_path / "garbled.toml")


def windows():
    return ber.margin_windows(ROOT / "signoff" / "column.toml")


def test_column_figures_and_each_read():
    found, problems = ber.column_figures(CASES / "column_run", "tt", 0.15, windows())
    assert problems == []
    assert found["brl_margin_mv"] == pytest.approx(500.0)
    assert found["reads_correct"] == 5
    assert found["sense_delay_ns"] == pytest.approx(1.43593)
    # trip 0.85 V at 1.8 V; BRL 0.35, 0.25, 1.75 and 1.65 V at the four sense instants
    assert [found["reads"][name] for name in ber.BOUNCED_READS] == pytest.approx(
        [0.5, 0.6, 0.9, 0.8], abs=1e-6)


def test_column_read_without_strobe_is_a_problem():
    found, problems = ber.column_figures(CASES / "column_run", "tt", 0.4, windows())
    assert found["reads"]["1 rising"] is None
    assert found["reads"]["0 rising"] == pytest.approx(0.8, abs=1e-6)
    assert found["reads_correct"] == 4
    assert "brl_margin_mv" not in found
    assert any("no figure brl_margin_mv" in problem for problem in problems)
    assert any("read of 1 rising" in problem for problem in problems)


def test_column_without_its_run_folder_or_files_fails(tmp_path):
    with pytest.raises(ber.BerError):
        ber.column_figures(CASES / "column_run", "tt", 0.35, windows())
    copy = tmp_path / "column_run"
    shutil.copytree(CASES / "column_run", copy)
    folder = copy / "spec" / "column_bounce" / "tt_bounce_0.15"
    (folder / "trip.txt").unlink()
    (folder / "run.log").write_text("reads_correct = 7.000000e+00\n")
    found, problems = ber.column_figures(copy, "tt", 0.15, windows())
    assert all(value is None for value in found["reads"].values())
    assert any("trip.txt" in problem for problem in problems)
    assert any("no figure sense_delay_ns" in problem for problem in problems)
    assert any("reads_correct = 7" in problem for problem in problems)


def test_printed_figures_ignore_other_lines_and_check_numbers():
    values = ber.printed("margin: note\nratio = 1.5\nvgnd = 2e-2 at= 3e-8\nbad = x\n")
    assert ber.figure(values, "ratio", "log") == 1.5
    assert "vgnd" not in values
    with pytest.raises(ber.BerError):
        ber.figure(values, "bad", "log")


# sweep file and plot

def test_sweep_file_round_trip(tmp_path, swept):
    result = swept
    ber.write_sweep(tmp_path / "sweep.csv", {("tt", "sense"): result})
    curves = ber.read_sweep(tmp_path / "sweep.csv")
    amplitude, rate = curves[("tt", "sense")]
    assert amplitude == pytest.approx(np.arange(0, 180, 10))
    assert rate[-1] == pytest.approx(result.points[-1].error_log10, abs=1e-4)


def test_read_sweep_of_a_good_file():
    curves = ber.read_sweep(CASES / "sweep_good.csv")
    assert sorted(curves) == [("ss_cold", "sense"), ("tt", "sense")]
    assert curves[("ss_cold", "sense")][1] == pytest.approx([-23.0, -6.5, -1.6])
    assert curves[("tt", "sense")][0] == pytest.approx([0.0, 10.0, 20.0])


@pytest.mark.parametrize("case", ["sweep_header.csv", "sweep_number.csv", "sweep_order.csv",
                                  "sweep_corner.csv", "sweep_edges.csv", "sweep_fields.csv",
                                  "sweep_empty.csv",
                                  "no_such.csv"])
def test_missing_or_garbled_sweep_file_fails(case):
    with pytest.raises(ber.BerError):
        ber.read_sweep(CASES / case)


def test_plot_from_a_run_folder(tmp_path):
    shutil.copy(CASES / "sweep_good.csv", tmp_path / "sweep.csv")
    shutil.copy(CASES / "results.json", tmp_path / "results.json")
    ber.plot(tmp_path, tmp_path / "ber.png")
    assert (tmp_path / "ber.png").read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(ber.BerError):
        ber.plot(tmp_path / "empty", tmp_path / "none.png")
    (tmp_path / "results.json").write_text('{"records": {}}')
    with pytest.raises(ber.BerError):
        ber.plot(tmp_path, tmp_path / "ber.png")
    assert ber.main(["--out", str(tmp_path / "empty"), "--plot", str(tmp_path / "x.png"),
                     "--replot"]) == 1


# report

def test_report_names_the_run_and_lists_the_failures(swept):
    points = [asdict(point) for point in swept.points]
    record = {"corner": "tt", "vdd": 1.8, "failures": [],
              "model": {"cpu_s": 100.0, "figures": {"brl_margin_mv": 736.5, "ber_log10": -270.5}},
              "sweeps": {"sense": {"end": "rate", "detail": "it went over", "cpu_s": 1.0,
                                   "points": points}},
              "model_reads": {"0.180": {"sense": [0.02, None, 1.1, 0.54]}}}
    columns = {"tt": {"cpu_s": 80.0, "amplitudes": {"0.180": {
        "brl_margin_mv": 50.0, "reads_correct": 4.0, "timer_ratio": 1.2,
        "reads": {"1 falling": 0.05, "1 rising": None, "0 falling": 0.9, "0 rising": 0.5}}}}}
    text = ber.report({"tt": record}, columns, ["tt: sweep: it ran out"], "`make ber`",
                      "0123abcd", False, 600.0)
    assert "at commit 0123abcd in" not in text and "at commit 0123abcd," in text
    assert "`make ber`" in text and "uncommitted" not in text
    assert "| tt | 180 | 50.0 | 4 of 5 | 1.20 | 20.0 |" in text
    assert "| tt | 180 | 1 rising | n/a | no strobe |" in text
    assert "| tt | 180 | 1 falling | 50.0 | 20.0 |" in text
    assert "| tt | 170 | rate over 1e-3 |" in text
    assert "- tt: sweep: it ran out" in text
    assert "| ff_hot | not characterised |" in text
    assert "uncommitted" in ber.report({}, {}, [], "`make ber`", "0123abcd", True, 1.0)
