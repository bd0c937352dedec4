import math
import os
import stat
import sys

# A stand-in for ngspice, for the command benches that run the hold bench's array deck. In pipe
# mode it answers the commands that bocrin.hold sends, with the array's current at zero gmin
# 3 pA exp((centre - V) / 80 mV) and the footer's 3 pA exp((V - centre) / 80 mV), so that the
# settled level is centre; gmin adds gmin times junctions (1000) times V out of the array and,
# with bend set, gmin squared times 1e17 more. A cell at column 3, row 5 flips at the levels
# listed in flip, or at every level, and every cell's low node sits at -0.5 V at the levels listed
# in split. Every command is echoed as ngspice does. In batch mode it
# records the deck's .param lines in NAME_params.json, copies the files named in copies into the
# run folder, prints batch_log and exits with status.
SCRIPT = """#!{python}
import json, math, re, shutil, sys
from pathlib import Path
config = {config!r}
deck = Path(sys.argv[-1])
if sys.argv[1] == "-b":
    params = dict(re.findall(r"^\\.param (\\w+)=(\\S+)$", deck.read_text(), re.M))
    Path(f"{{deck.stem}}_params.json").write_text(json.dumps(params))
    for target, source in config["copies"].items():
        shutil.copy(source, target)
    print(config["batch_log"])
    sys.exit(config["status"])
gmin, level, count = 1e-12, 0.0, 0
vdd = config["vdd"]
centre = config["centre"]
for line in sys.stdin:
    line = line.strip()
    count += 1
    print(f"ngspice {{count}} -> {{line}}", flush=True)
    if line.startswith("echo "):
        print(line[5:], flush=True)
    elif line.startswith("option gmin="):
        gmin = float(line.split("=")[1])
    elif line.startswith("alter vhold dc="):
        level = float(line.split("=")[1])
    elif line == "op":
        print(config["log"], flush=True)
        if config["exit_at_op"]:
            sys.exit(1)
    elif line == "print all":
        array = 3e-12 * math.exp((centre - level) / 0.08) - gmin * config["junctions"] * level
        if config["bend"]:
            array -= gmin ** 2 * 1e17
        footer = config["scale"] * 3e-12 * math.exp((level - centre) / 0.08)
        print(f"vfooter#branch = {{footer:.10e}}")
        print(f"vhold#branch = {{array - footer:.10e}}")
        flipped = config["flip"] == "all" or any(abs(level - v) < 1e-9 for v in config["flip"])
        for column in range(16):
            for row in range(16):
                if column < 15:
                    path = f"xcol{{column}}.xcell{{row}}"
                else:
                    path = "xswept" if row == 15 else f"xrow{{row}}"
                high = (column + row) % 2 == 1
                if column == 3 and row == 5 and flipped:
                    high = not high
                if path in config["missing"]:
                    continue
                low = -0.5 if any(abs(level - v) < 1e-9 for v in config["split"]) else level
                print(f"{{path}}.q = {{vdd - 0.1 if high else low:.10e}}")
                print(f"{{path}}.qb = {{low if high else vdd - 0.1:.10e}}")
        sys.stdout.flush()
    elif line == "quit":
        sys.exit(0)
"""


def install(tmp_path, monkeypatch, vdd=1.62, netlist="* cells\n", log="No. of Data Rows : 1",
            status=0, bend=False, flip=(), scale=1.0, missing=(), exit_at_op=False, centre=0.4,
            junctions=1000, copies=None, batch_log="", split=()):
    """Put the fake on the PATH and set up a command bench's environment; returns the run
    folder."""
    config = dict(vdd=vdd, log=log, status=status, bend=bend,
                  flip=flip if flip == "all" else list(flip), scale=scale, missing=list(missing),
                  exit_at_op=exit_at_op, centre=centre, junctions=junctions,
                  copies={target: str(source) for target, source in (copies or {}).items()},
                  batch_log=batch_log, split=list(split))
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(SCRIPT.format(python=sys.executable, config=config))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* header\n")
    (run / "cells.spice").write_text(netlist)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return run


def root(gmin, centre=0.4, junctions=1000):
    """Level where the fake's net current at gmin falls through zero, by bisection."""
    low, high = centre - 0.1, centre + 0.1
    for _ in range(60):
        middle = (low + high) / 2
        net = (3e-12 * (math.exp((centre - middle) / 0.08) - math.exp((middle - centre) / 0.08))
               - gmin * junctions * middle)
        low, high = (middle, high) if net > 0 else (low, middle)
    return low


def printed(text):
    """The figures that a command bench printed, by name."""
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}
