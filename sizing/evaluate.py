# -----------------------------------------------------------------------------
# evaluate.py      the project's benches on a rendered OTA
# -----------------------------------------------------------------------------

import math
import os
import re
import shlex
import subprocess
import tomllib
from pathlib import Path

from pohl.render import load_sizes, render
from sizing.bias import SIZES as BIAS_SIZES, netlists
from sizing.corners import ROOT, header, spiceinit
from sizing.errors import SizingError
from sizing.wiring import annotate

TOPOLOGY = ROOT / "blocks" / "ota" / "ota.spice"
CONFIG   = ROOT / "signoff" / "integrator.toml"
FIGURE   = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")
RUN_LIMIT = 600     # seconds for one bench run, against a hung simulation

# Bench runs of one evaluation; the common-mode loop is judged on the
# bench's 100 fF and on the integrator's 60 fF.
RUNS = (
    ("ac",     {}),
    ("cmloop", {"cload": "100f"}),
    ("cmloop", {"cload": "60f"}),
    ("op",     {}),
    ("swing",  {}),
)


def netlist(sizes, wiring=None, topology=TOPOLOGY):
    text = render(Path(topology).read_text(), sizes)
    return annotate(text, "ota", wiring) if wiring else text


def benches(config=CONFIG):
    """Deck or command of each bench of the sign-off configuration."""
    config = Path(config)
    if not config.is_file():
        raise SizingError(f"configuration {config} is missing")
    table = {}
    for entry in tomllib.loads(config.read_text()).get("bench", []):
        if "deck" in entry:
            table[entry["name"]] = ("deck", entry["deck"])
        elif "command" in entry:
            table[entry["name"]] = ("command", entry["command"])
        else:
            raise SizingError(f"bench {entry.get('name')} has neither deck nor command")
    return table


def parse(output, bench):
    """Figures printed as 'name = number'; each name keeps every value."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SizingError(f"{bench}: figure {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SizingError(f"{bench}: figure {name} is {text}")
        figures.setdefault(name, []).append(value)
    return figures


def deck(path, corner, cells, params):
    text = (ROOT / path).read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
    body = body.rstrip()
    if body.lower().endswith(".end"):
        body = body[:-4]
    return f"{title}\n{header(corner)}.include {cells}\n{body}\n{overrides}.end\n"


def environment(corner, folder, cells, params):
    names = dict(os.environ)
    names.update(OMP_NUM_THREADS="1", PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(cells),
                 SIGNOFF_HEADER=str(folder / "header.sp"), SIGNOFF_CORNER=corner.name,
                 SIGNOFF_PROCESS=corner.process, SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_TEMP=f"{corner.temp:g}",
                 SIGNOFF_SEED="1", ROOT=str(ROOT))
    for name, value in params.items():
        names[f"SIGNOFF_{name.upper()}"] = str(value)
    return names


def run_bench(folder, bench, corner, cells, params=None, table=None):
    """Figures of one bench run in its own folder."""
    params = params or {}
    table = table or benches()
    if bench not in table:
        raise SizingError(f"the configuration has no bench {bench}")
    kind, what = table[bench]
    suffix = "_".join(f"{name}{value}" for name, value in params.items())
    folder = Path(folder) / "_".join(filter(None, (bench, corner.name, suffix)))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "header.sp").write_text(header(corner))
    if kind == "deck":
        (folder / "run.sp").write_text(deck(what, corner, Path(cells).resolve(), params))
        command, where = ["ngspice", "-b", "run.sp"], folder
    else:
        command, where = shlex.split(what), ROOT
    try:
        result = subprocess.run(command, cwd=where, capture_output=True, text=True, timeout=RUN_LIMIT,
                                env=environment(corner, folder, Path(cells).resolve(), params))
    except subprocess.TimeoutExpired:
        raise SizingError(f"{bench} at {corner.name} ran past {RUN_LIMIT} s") from None
    except FileNotFoundError as error:
        raise SizingError(f"{bench}: {error.filename} is not on PATH") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise SizingError(f"{bench} at {corner.name} failed, see {folder}/run.log")
    figures = parse(result.stdout, bench)
    if not figures:
        raise SizingError(f"{bench} at {corner.name} printed no figure, see {folder}/run.log")
    return figures


def evaluate(sizes, corners, folder, wiring=None, runs=RUNS, topology=TOPOLOGY):
    """Figures of every run at every corner: {corner: {'bench.name': [values]}}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "ota.spice"
    cells.write_text(netlist(sizes, wiring, topology))
    return measure_cells(cells, corners, folder, runs)


def with_bias(cells, folder):
    """The OTA netlist and the bias block's schematic in one file, since the
    benches take ibias from the bias block."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    combined = Path(folder) / "cells.spice"
    combined.write_text(Path(cells).read_text() + "\n" + netlists(load_sizes(BIAS_SIZES)))
    return combined


def measure_cells(cells, corners, folder, runs=RUNS):
    """The same runs on a netlist file that holds the ota subcircuit."""
    if not Path(cells).is_file():
        raise SizingError(f"netlist {cells} is missing")
    cells = with_bias(cells, folder)
    table = benches()
    results = {}
    for corner in corners:
        figures = {}
        for bench, params in runs:
            for name, values in run_bench(folder, bench, corner, cells, params, table).items():
                figures.setdefault(f"{bench}.{name}", []).extend(values)
        results[corner.name] = figures
    return results
