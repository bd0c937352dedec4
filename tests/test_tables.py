import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bocrin import tables, wrdata

ROOT = Path(__file__).parent.parent
TT = tables.CORNERS[0]
THERMAL = 0.02585
SLOPE = 1.5


def ekv(vgs, width=1.0, vth=0.45):
    """EKV-style drain current and its exact gm."""
    x = (vgs - vth) / (2 * SLOPE * THERMAL)
    soft = np.log1p(np.exp(x))
    current = 2e-6 * width * soft ** 2
    gm = 2e-6 * width * 2 * soft / (1 + np.exp(-x)) / (2 * SLOPE * THERMAL)
    return current, gm


@pytest.mark.parametrize("corner", tables.CORNERS, ids=lambda corner: corner.name)
def test_deck(corner):
    text = tables.deck(corner, "/opt/pdk")
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert f".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}" in lines
    assert f".temp {corner.temp}" in lines
    devices = [line for line in lines if re.match(r"x\S+ .*sky130_fd_pr__", line)]
    assert len(devices) == (len(tables.GMID_DEVICES) + len(tables.OFF_DEVICES)
                            + 2 * len(tables.FO4_CHAINS) + 2)
    for line in devices:
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            assert re.search(rf" {key}=[0-9.]+", line), line
        assert " m=" not in line
    assert f"dc vgn 0 {corner.vdd:g} " in text
    assert f"dc vgp 0 {-corner.vdd:g} " in text
    assert re.search(r"^xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt ", text, re.M)


def test_diffusion():
    assert tables.diffusion(1.0) == "ad=0.29 as=0.29 pd=2.58 ps=2.58"
    assert tables.diffusion(0.42) == "ad=0.1218 as=0.1218 pd=1.42 ps=1.42"


def test_gm_id_table_follows_the_device():
    vgs = np.linspace(0.0, 1.8, 361)
    current, gm = ekv(vgs, width=2.0)
    gds = gm / 40.0
    rows = tables.gm_id_table(vgs, current, gm, gds, width=2.0)
    kept = current / 2.0 >= tables.GMID_FLOOR
    assert len(rows) == np.count_nonzero(kept)
    assert rows[:, 0] == pytest.approx(vgs[kept])
    assert rows[:, 1] == pytest.approx(gm[kept] / current[kept], rel=1e-9)
    assert rows[:, 2] == pytest.approx(current[kept] / 2.0, rel=1e-9)
    assert rows[:, 3] == pytest.approx(40.0)
    # weak inversion gives 1 / (n UT), strong inversion far less
    assert rows[0, 1] == pytest.approx(1 / (SLOPE * THERMAL), rel=0.02)
    assert rows[-1, 1] < 5


def test_gm_id_table_starts_at_its_peak():
    vgs = np.linspace(0.0, 1.8, 361)
    current, gm = ekv(vgs)
    current = current + 1e-8
    rows = tables.gm_id_table(vgs, current, gm, gm / 40.0, width=1.0)
    ratio = gm / current
    assert rows[0, 0] == pytest.approx(vgs[np.argmax(ratio)])
    assert rows[0, 1] == pytest.approx(ratio.max())
    assert len(rows) == len(vgs) - np.argmax(ratio)


def test_gm_id_table_rejects_bad_sweeps():
    vgs = np.linspace(0.0, 1.8, 361)
    current, gm = ekv(vgs)
    with pytest.raises(tables.TablesError, match="sweep points above"):
        tables.gm_id_table(vgs, np.full_like(vgs, 1e-15), gm, gm)
    with pytest.raises(tables.TablesError, match="non-positive"):
        tables.gm_id_table(vgs, current, -gm, gm)


def ramp(time, points):
    at, level = zip(*points)
    return np.interp(time, at, level)


def write_corner(folder, vdd=1.8):
    """A corner folder as ngspice leaves it, with known answers."""
    vgs = np.round(np.arange(0.0, vdd + 1e-9, 0.005), 6)
    expected = {}
    for side, sign in (("nfet", 1.0), ("pfet", -1.0)):
        columns = []
        swept = [entry for entry in tables.GMID_DEVICES if tables.polarity(entry[0]) == side]
        for k, (device, length) in enumerate(swept):
            current, gm = ekv(vgs, width=tables.SWEEP_WIDTH, vth=0.3 + 0.1 * float(length))
            gds = gm / (30.0 + k)
            columns += [sign * vgs, -sign * current, sign * vgs, gm, sign * vgs, gds]
            expected[device, length] = 30.0 + k
        devices = [entry for entry in tables.OFF_DEVICES if tables.polarity(entry[0]) == side]
        for k, (device, width, length) in enumerate(devices, start=1):
            off, on = k * 1e-12 * float(width), 5e-4 * k * float(width)
            columns += [sign * vgs, -sign * np.linspace(off, on, len(vgs))]
            expected[tables.off_key(device, width, length)] = k * 1e-12
            if length == "0.15" and width == tables.SUMMARY_WIDTH:
                expected[f"idsat {device}"] = 5e-4 * k
        np.savetxt(folder / f"{side}.txt", np.column_stack(columns), fmt="%.9e")

    # A falls through VDD/2 at 0.5 ns and rises at 1.5 ns, B1 follows 70 and 90 ps later, and
    # 110 and 80 ps later in the hvt chain. The stack gate crosses at 0.2 ns and its drain 150 ps
    # later.
    time = np.round(np.arange(0.0, 3e-9 + 1e-15, 1e-12), 15)
    a = ramp(time, [(0, vdd), (0.45e-9, vdd), (0.55e-9, 0), (1.45e-9, 0), (1.55e-9, vdd),
                    (3e-9, vdd)])
    b1 = ramp(time, [(0, 0), (0.52e-9, 0), (0.62e-9, vdd), (1.54e-9, vdd), (1.64e-9, 0),
                     (3e-9, 0)])
    b1_hvt = ramp(time, [(0, 0), (0.56e-9, 0), (0.66e-9, vdd), (1.53e-9, vdd), (1.63e-9, 0),
                         (3e-9, 0)])
    gate = ramp(time, [(0, 0), (0.15e-9, 0), (0.25e-9, vdd), (3e-9, vdd)])
    drain = ramp(time, [(0, vdd), (0.25e-9, vdd), (0.45e-9, 0), (3e-9, 0)])
    np.savetxt(folder / "tran.txt",
               np.column_stack([time, a, time, b1, time, a, time, b1_hvt, time, gate, time, drain]),
               fmt="%.9e")
    return expected


def read_csv(path):
    with open(path) as handle:
        return list(csv.reader(handle))


def test_extract(tmp_path):
    expected = write_corner(tmp_path)
    figures, sweeps = tables.extract(TT, tmp_path)

    assert figures["fo4"] == pytest.approx(80e-12, abs=0.1e-12)
    assert figures["stack"] == pytest.approx(150e-12, abs=0.1e-12)
    for key, value in expected.items():
        if isinstance(key, str):
            assert figures[key] == pytest.approx(value, rel=1e-6), key
    assert figures["idsat nfet_01v8"] == pytest.approx(5e-4, rel=1e-6)

    delays = dict(read_csv(tmp_path / "delay.csv")[1:])
    assert float(delays["fo4_rise"]) == pytest.approx(70, abs=0.1)
    assert float(delays["fo4_fall"]) == pytest.approx(90, abs=0.1)
    off = read_csv(tmp_path / "off_current.csv")
    assert len(off) == 1 + len(tables.OFF_DEVICES)
    for device, length in tables.GMID_DEVICES:
        rows = read_csv(tmp_path / f"{device}_l{length}.csv")
        assert rows[0] == ["vgs_v", "gm_id_per_v", "id_w_a_per_um", "gm_gds"]
        assert len(rows) > 100
        assert float(rows[-1][3]) == pytest.approx(expected[device, length], rel=1e-5)
        assert len(sweeps[device, length]) == len(rows) - 1


def test_extract_hvt(tmp_path):
    expected = write_corner(tmp_path)
    figures, sweeps = tables.extract(TT, tmp_path)

    assert figures["fo4_hvt"] == pytest.approx(95e-12, abs=0.1e-12)
    delays = dict(read_csv(tmp_path / "delay.csv")[1:])
    assert float(delays["fo4_hvt_rise"]) == pytest.approx(110, abs=0.1)
    assert float(delays["fo4_hvt_fall"]) == pytest.approx(80, abs=0.1)
    assert float(delays["fo4_rise"]) == pytest.approx(70, abs=0.1)

    # the hvt device keeps its own columns, not those of pfet_01v8 beside it
    hvt = tables.off_key("pfet_01v8_hvt", tables.SUMMARY_WIDTH, "0.15")
    regular = tables.off_key("pfet_01v8", tables.SUMMARY_WIDTH, "0.15")
    assert figures[hvt] == pytest.approx(expected[hvt], rel=1e-6)
    assert figures[hvt] != pytest.approx(figures[regular], rel=0.1)
    assert figures["idsat pfet_01v8_hvt"] == pytest.approx(
        expected["idsat pfet_01v8_hvt"], rel=1e-6)
    rows = read_csv(tmp_path / "pfet_01v8_hvt_l0.5.csv")
    assert float(rows[-1][3]) == pytest.approx(expected["pfet_01v8_hvt", "0.5"], rel=1e-5)
    assert sweeps["pfet_01v8_hvt", "0.5"][-1, 3] != pytest.approx(
        sweeps["pfet_01v8", "0.5"][-1, 3], rel=0.01)
    idsat = {row[0]: float(row[3]) for row in read_csv(tmp_path / "idsat.csv")[1:]}
    assert set(idsat) == set(tables.DEVICES)


def test_summary_names_each_corner(tmp_path):
    write_corner(tmp_path)
    figures, _ = tables.extract(TT, tmp_path)
    text = tables.summary([(TT, figures)])
    header, row = text.splitlines()[-2:]
    values = dict(zip(header.split(), row.split()))
    assert values["corner"] == "tt"
    assert values["fo4_ps"] == "80.0"
    assert values["fo4_hvt_ps"] == "95.0"
    assert values["stack_ps"] == "150.0"


def test_extract_fails_on_missing_or_empty_output(tmp_path):
    write_corner(tmp_path)
    (tmp_path / "tran.txt").unlink()
    with pytest.raises(wrdata.WrdataError, match="no such file"):
        tables.extract(TT, tmp_path)
    (tmp_path / "tran.txt").write_text("")
    with pytest.raises(wrdata.WrdataError, match="no data"):
        tables.extract(TT, tmp_path)


def test_extract_fails_on_wrong_vector_count(tmp_path):
    write_corner(tmp_path)
    data = wrdata.read(tmp_path / "nfet.txt")
    np.savetxt(tmp_path / "nfet.txt", data[:, :-2])
    with pytest.raises(tables.TablesError, match="vectors"):
        tables.extract(TT, tmp_path)


def test_extract_fails_on_short_sweep(tmp_path):
    write_corner(tmp_path)
    data = wrdata.read(tmp_path / "pfet.txt")
    np.savetxt(tmp_path / "pfet.txt", data[: len(data) // 2])
    with pytest.raises(tables.TablesError, match="0 to VDD"):
        tables.extract(TT, tmp_path)


def run_cli(tmp_path, env):
    return subprocess.run([sys.executable, "-m", "bocrin.tables", "--out",
                           str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **env})


def test_cli_fails_without_ngspice(tmp_path):
    result = run_cli(tmp_path, {"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "ngspice" in result.stderr
    assert result.stdout == ""


def test_cli_fails_without_the_pdk(tmp_path):
    result = run_cli(tmp_path, {"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "out").exists()


def test_extract_fails_without_the_hvt_chain(tmp_path):
    write_corner(tmp_path)
    data = wrdata.read(tmp_path / "tran.txt")
    np.savetxt(tmp_path / "tran.txt", np.delete(data, [4, 5, 6, 7], axis=1))
    with pytest.raises(wrdata.WrdataError, match="vectors"):
        tables.extract(TT, tmp_path)
