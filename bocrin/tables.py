"""Sizing tables of sky130 nfet_01v8, pfet_01v8 and pfet_01v8_hvt at the five corners."""

import argparse
import csv
import os
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bocrin import wrdata
from bocrin.access import crossings


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = [
    Corner("tt", "tt", 1.80, 27),
    Corner("ss_cold", "ss", 1.62, -40),
    Corner("ff_hot", "ff", 1.98, 125),
    Corner("fs_hot", "fs", 1.62, 125),
    Corner("sf_hot", "sf", 1.62, 125),
]

GMID_LENGTHS = ["0.15", "0.25", "0.5", "1.0"]
DEVICES = ["nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"]
GMID_DEVICES = [(device, length) for device in DEVICES for length in GMID_LENGTHS]
SWEEP_WIDTH = 1.0
SWEEP_STEP = 0.005

# Off current per um depends on width in this kit's binned models, so two widths are kept.
OFF_WIDTHS = ["0.42", "1"]
OFF_DEVICES = [
    (device, width, length)
    for device in DEVICES
    for length in GMID_LENGTHS
    for width in OFF_WIDTHS
]
SUMMARY_WIDTH = "0.42"

# The default gmin of 1e-12 S puts about 2 pA on every drain at VDD, more than a cold off
# current, so we cut it far below the smallest current we report.
GMIN = 1e-18

# gm/ID rows start above this ID/W, where the current is no longer numerical noise
GMID_FLOOR = 1e-11

MAX_RUNS = 2

# FO4 chains by name, with the pull-up of their inverters
FO4_CHAINS = {"inverter": "pfet_01v8", "inverter_hvt": "pfet_01v8_hvt"}


class TablesError(RuntimeError):
    pass


def diffusion(width):
    """ad/as and pd/ps of a single-finger device, in um units."""
    area = f"{width * 0.29:.4g}"
    perimeter = f"{2 * (width + 0.29):.4g}"
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def mos(name, drain, gate, source, body, device, width, length):
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} "
            f"w={width} l={length} {diffusion(float(width))}")


def device_vector(instance, device, quantity):
    return f"@m.{instance}.msky130_fd_pr__{device}[{quantity}]"


def polarity(device):
    return device.split("_")[0]


def deck(corner, pdk_root):
    vdd = corner.vdd
    lines = [
        f"* Bocrin sizing tables at {corner.name}",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}",
        f".temp {corner.temp}",
        f".option gmin={GMIN:g}",
        "",
        "* gm/ID devices at Vds = VDD/2, the pfet with source and body at 0",
        "vgn gn 0 0",
        "vgp gp 0 0",
    ]
    for k, (device, length) in enumerate(GMID_DEVICES, start=1):
        gate, drain = ("gn", vdd / 2) if polarity(device) == "nfet" else ("gp", -vdd / 2)
        lines += [
            f"vdg{k} dg{k} 0 {drain:g}",
            mos(f"xg{k}", f"dg{k}", gate, "0", "0", device, SWEEP_WIDTH, length),
        ]

    lines += ["", "* off-current devices at Vds = VDD, gates on the same sweeps"]
    for k, (device, width, length) in enumerate(OFF_DEVICES, start=1):
        gate, drain = ("gn", vdd) if polarity(device) == "nfet" else ("gp", -vdd)
        lines += [
            f"vdv{k} dv{k} 0 {drain:g}",
            mos(f"xv{k}", f"dv{k}", gate, "0", "0", device, width, length),
        ]

    lines += [
        "",
        "* FO4 chains, stage b1 is measured, one with pfet_01v8 and one with pfet_01v8_hvt",
        f"vsupply supply 0 {vdd:g}",
        "rsupply supply vdd 2",
        f"vin in_drive 0 pulse(0 {vdd:g} 100p 150p 150p 1.2n 4n)",
        "rin in_drive in 1k",
    ]
    for chain, pull_up in FO4_CHAINS.items():
        lines += [
            f".subckt {chain} in out vdd",
            "* minimum nfet, pfet at twice its width",
            mos("xn", "out", "in", "0", "0", "nfet_01v8", 0.42, 0.15),
            mos("xp", "out", "in", "vdd", "vdd", pull_up, 0.84, 0.15),
            ".ends",
            f"x{chain}_a in {chain}_a vdd {chain}",
        ]
        lines += [f"x{chain}_b{k} {chain}_a {chain}_b{k} vdd {chain}" for k in range(1, 5)]
        lines += [f"x{chain}_c{k} {chain}_b1 {chain}_c{k} vdd {chain}" for k in range(1, 5)]
        lines += [f"x{chain}_d{k} {chain}_c1 {chain}_d{k} vdd {chain}" for k in range(1, 5)]

    lines += [
        "",
        "* two-high nfet stack discharging one BRL (26 fF) from VDD",
        f"vstack gs_drive 0 pulse(0 {vdd:g} 100p 150p 150p 5n 10n)",
        "rstack gs_drive gs 1k",
        mos("xs1", "x", "gs", "mid", "0", "nfet_01v8", 0.84, 0.15),
        mos("xs2", "mid", "gs", "0", "0", "nfet_01v8", 0.84, 0.15),
        "cx x 0 26f",
        f".ic v(x)={vdd:g}",
    ]

    vectors = {"nfet": [], "pfet": []}
    for k, (device, _) in enumerate(GMID_DEVICES, start=1):
        vectors[polarity(device)] += [f"i(vdg{k})"] + [
            device_vector(f"xg{k}", device, quantity) for quantity in ("gm", "gds")]
    for k, (device, _, _) in enumerate(OFF_DEVICES, start=1):
        vectors[polarity(device)].append(f"i(vdv{k})")
    transient = [f"v({chain}_{stage})" for chain in FO4_CHAINS for stage in ("a", "b1")]
    transient += ["v(gs)", "v(x)"]

    lines += [
        "",
        ".control",
        "save " + " ".join(vectors["nfet"] + vectors["pfet"] + transient),
        f"dc vgn 0 {vdd:g} {SWEEP_STEP:g}",
        "wrdata nfet.txt " + " ".join(vectors["nfet"]),
        f"dc vgp 0 {-vdd:g} {-SWEEP_STEP:g}",
        "wrdata pfet.txt " + " ".join(vectors["pfet"]),
        "tran 1p 3n",
        "wrdata tran.txt " + " ".join(transient),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_corner(corner, out, pdk_root):
    folder = out / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("nfet.txt", "pfet.txt", "tran.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(deck(corner, pdk_root))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode:
        raise TablesError(f"{corner.name}: ngspice exited with {result.returncode}, "
                          f"see {folder / 'run.log'}")
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if line.lower().lstrip().startswith("error"):
            raise TablesError(f"{corner.name}: {line.strip()} (see {folder / 'run.log'})")
    return folder


def gm_id_table(vgs, current, gm, gds, width=SWEEP_WIDTH):
    """Rows of (Vgs, gm/ID, ID/W, gm/gds) from the peak of gm/ID up to the end of the sweep."""
    vgs, current, gm, gds = (np.asarray(column, dtype=float) for column in (vgs, current, gm, gds))
    current = np.abs(current)
    keep = current / width >= GMID_FLOOR
    vgs, current, gm, gds = vgs[keep], current[keep], gm[keep], gds[keep]
    if len(current) < 10:
        raise TablesError(f"{len(current)} sweep points above {GMID_FLOOR:g} A/um, "
                          "10 or more needed")
    gm_id = gm / current
    first = int(np.argmax(gm_id))
    rows = np.column_stack([np.abs(vgs), gm_id, current / width, gm / gds])[first:]
    if len(rows) < 10 or not np.all(np.isfinite(rows)) or np.any(rows[:, 1:] <= 0):
        raise TablesError("gm/ID sweep gave too few or non-positive values")
    return rows


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value
                             for value in row])


def delay(time, trigger, trigger_direction, target, target_direction, level, name):
    start = [t for t, d in crossings(time, trigger, level) if d == trigger_direction]
    if not start:
        raise TablesError(f"{name}: no input edge")
    stop = [t for t, d in crossings(time, target, level, start=start[0]) if d == target_direction]
    if not stop:
        raise TablesError(f"{name}: no output edge")
    return stop[0] - start[0]


def off_key(device, width, length):
    return f"ioff {device} W={width} L={length}"


def fo4_key(chain):
    """fo4 for the pfet_01v8 chain, fo4_hvt for the pfet_01v8_hvt one."""
    return "fo4" + chain.removeprefix("inverter")


def extract(corner, folder):
    """Write the corner's CSV tables and return (figures, gm/ID rows by device and length)."""
    vdd = corner.vdd
    figures = {}
    sweeps = {}
    for side in ("nfet", "pfet"):
        pairs = wrdata.read_pairs(folder / f"{side}.txt")
        swept = [entry for entry in GMID_DEVICES if polarity(entry[0]) == side]
        devices = [entry for entry in OFF_DEVICES if polarity(entry[0]) == side]
        expected = 3 * len(swept) + len(devices)
        if len(pairs) != expected:
            raise TablesError(f"{corner.name}: {side}.txt holds {len(pairs)} vectors, "
                              f"expected {expected}")
        vgs = np.abs(pairs[0][0])
        if len(vgs) < 2 or abs(vgs[0]) > 1e-9 or abs(vgs[-1] - vdd) > 1e-3:
            raise TablesError(f"{corner.name}: {side} sweep does not run from 0 to VDD")

        for k, (device, length) in enumerate(swept):
            current, gm, gds = (pairs[3 * k + j][1] for j in range(3))
            try:
                rows = gm_id_table(vgs, current, gm, gds)
            except TablesError as error:
                raise TablesError(f"{corner.name}: {device} L={length}: {error}") from None
            sweeps[device, length] = rows
            write_csv(folder / f"{device}_l{length}.csv",
                      ["vgs_v", "gm_id_per_v", "id_w_a_per_um", "gm_gds"], rows.tolist())

        for (device, width, length), (_, current) in zip(devices, pairs[3 * len(swept):]):
            figures[off_key(device, width, length)] = abs(current[0]) / float(width)
            if length == "0.15" and width == SUMMARY_WIDTH:
                figures[f"idsat {device}"] = abs(current[-1]) / float(width)

    waves = wrdata.read_pairs(folder / "tran.txt", count=2 * len(FO4_CHAINS) + 2)
    time = waves[0][0]
    half = vdd / 2
    chains = {}
    for k, chain in enumerate(FO4_CHAINS):
        a, b1 = waves[2 * k][1], waves[2 * k + 1][1]
        rise = delay(time, a, -1, b1, 1, half, f"{corner.name} {chain} FO4 rise")
        fall = delay(time, a, 1, b1, -1, half, f"{corner.name} {chain} FO4 fall")
        chains[chain] = (rise, fall)
        figures[fo4_key(chain)] = (rise + fall) / 2
    gate, node = waves[-2][1], waves[-1][1]
    figures["stack"] = delay(time, gate, 1, node, -1, half, f"{corner.name} stack discharge")

    for key, value in figures.items():
        if not np.isfinite(value) or value <= 0:
            raise TablesError(f"{corner.name}: {key} is {value}")

    write_csv(folder / "off_current.csv", ["device", "w_um", "l_um", "ioff_a_per_um"],
              [(d, w, l, figures[off_key(d, w, l)]) for d, w, l in OFF_DEVICES])
    write_csv(folder / "idsat.csv", ["device", "w_um", "l_um", "idsat_a_per_um"],
              [(device, SUMMARY_WIDTH, "0.15", figures[f"idsat {device}"]) for device in DEVICES])
    rows = []
    for chain, (rise, fall) in chains.items():
        name = fo4_key(chain)
        rows += [(name, 1e12 * figures[name]), (f"{name}_rise", 1e12 * rise),
                 (f"{name}_fall", 1e12 * fall)]
    rows.append(("stack_discharge", 1e12 * figures["stack"]))
    write_csv(folder / "delay.csv", ["name", "ps"], rows)
    return figures, sweeps


SUMMARY_COLUMNS = [
    ("fo4_ps", "fo4", 1e12, ".1f"),
    ("fo4_hvt_ps", "fo4_hvt", 1e12, ".1f"),
    ("stack_ps", "stack", 1e12, ".1f"),
    ("idsat_n_ua_um", "idsat nfet_01v8", 1e6, ".0f"),
    ("idsat_p_ua_um", "idsat pfet_01v8", 1e6, ".0f"),
    ("idsat_phvt_ua_um", "idsat pfet_01v8_hvt", 1e6, ".0f"),
    ("ioff_n_l0.15_pa_um", off_key("nfet_01v8", SUMMARY_WIDTH, "0.15"), 1e12, ".3g"),
    ("ioff_n_l0.5_pa_um", off_key("nfet_01v8", SUMMARY_WIDTH, "0.5"), 1e12, ".3g"),
    ("ioff_p_l0.15_pa_um", off_key("pfet_01v8", SUMMARY_WIDTH, "0.15"), 1e12, ".3g"),
    ("ioff_p_l0.5_pa_um", off_key("pfet_01v8", SUMMARY_WIDTH, "0.5"), 1e12, ".3g"),
    ("ioff_phvt_l0.15_pa_um", off_key("pfet_01v8_hvt", SUMMARY_WIDTH, "0.15"), 1e12, ".3g"),
    ("ioff_phvt_l0.5_pa_um", off_key("pfet_01v8_hvt", SUMMARY_WIDTH, "0.5"), 1e12, ".3g"),
]


def summary(results):
    table = [["corner", "process", "vdd", "temp"] + [title for title, *_ in SUMMARY_COLUMNS]]
    for corner, figures in results:
        table.append([corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}"] +
                     [format(figures[key] * scale, spec)
                      for _, key, scale, spec in SUMMARY_COLUMNS])
    widths = [max(len(row[k]) for row in table) for k in range(len(table[0]))]
    lines = ["  ".join(cell.ljust(width) if k < 2 else cell.rjust(width)
                       for k, (cell, width) in enumerate(zip(row, widths))).rstrip()
             for row in table]
    floor = GMIN * max(corner.vdd for corner, _ in results) / float(SUMMARY_WIDTH)
    notes = [f"# Idsat and off current per um at W = {SUMMARY_WIDTH} um and Vds = VDD, "
             "FO4 the mean of rise and fall, _hvt with pfet_01v8_hvt pull-ups",
             f"# gmin = {GMIN:g} S leaves a floor of {floor * 1e12:.1g} pA/um under the off "
             "currents"]
    return "\n".join(notes + lines) + "\n"


def plot(sweeps, corner, path, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for length in GMID_LENGTHS:
        rows = sweeps["nfet_01v8", length]
        axes.semilogy(rows[:, 1], rows[:, 2] * 1e6, label=f"L = {length} um")
    axes.set_xlabel("gm/ID (1/V)")
    axes.set_ylabel("ID/W (uA/um)")
    axes.set_title(f"nfet_01v8 at {corner.name}, Vds = {corner.vdd / 2:.2f} V", fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"made by {command}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.tables",
                                     description="gm/ID, off-current and delay tables")
    parser.add_argument("--out", type=Path, default=Path("build/tables"))
    parser.add_argument("--plot", type=Path, help="PNG of ID/W against gm/ID, nfet at tt")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    started = time.monotonic()
    try:
        if shutil.which("ngspice") is None:
            raise TablesError("ngspice is not on PATH")
        library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
        if not library.is_file():
            raise TablesError(f"{library}: no such file (set PDK_ROOT)")
        args.out.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
            folders = list(pool.map(lambda corner: run_corner(corner, args.out, pdk_root),
                                    CORNERS))
        results, tt_sweeps = [], None
        for corner, folder in zip(CORNERS, folders):
            figures, sweeps = extract(corner, folder)
            results.append((corner, figures))
            if corner.name == "tt":
                tt_sweeps = sweeps
    except (TablesError, wrdata.WrdataError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    table = summary(results)
    (args.out / "summary.txt").write_text(table)
    print(table, end="")
    if args.plot:
        command = (f"python -m bocrin.tables --out {args.out.as_posix()} "
                   f"--plot {args.plot.as_posix()}")
        plot(tt_sweeps, CORNERS[0], args.plot, command)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tables: {len(CORNERS)} corners written to {args.out}, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of ngspice CPU, "
          f"{time.monotonic() - started:.0f} s elapsed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
