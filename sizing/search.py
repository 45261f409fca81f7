# -----------------------------------------------------------------------------
# search.py      differential evolution over the OTA sizes
# -----------------------------------------------------------------------------

import argparse
import csv
import json
import math
import multiprocessing
import shutil
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from pohl.errors import DesignError
from pohl.render import load_sizes
from sizing import cost as costs
from sizing import space
from sizing.corners import ROOT, load_corners
from sizing.errors import SizingError
from sizing.evaluate import evaluate
from sizing.wiring import read_table
from sizing.workers import start as start_worker, state as _worker

SIZES  = ROOT / "blocks" / "ota" / "sizes.toml"
WIRING = ROOT / "blocks" / "ota" / "wiring.csv"
OUTPUT = ROOT / "build" / "sizing"

# -----------------------------------------------------------------------------
# One evaluation
# -----------------------------------------------------------------------------

def measure(vector, base, corners, folder, wiring):
    """Cost, penalty report and figures of one vector; a failed run costs FAILED."""
    sizes = space.apply(base, vector)
    try:
        results = evaluate(sizes, corners, folder, wiring)
        total, report = costs.cost(results)
        return total, report, results, ""
    except (SizingError, DesignError) as error:
        return costs.FAILED, {}, {}, str(error)


def expand(vector, settings):
    """The whole vector of the space from the values of the searched variables."""
    full = list(settings["start"])
    for index, value in zip(settings["indices"], vector):
        full[index] = value
    return full


def objective(vector):
    settings = _worker
    settings["count"] += 1
    vector = expand(vector, settings)
    folder = settings["folder"] / f"run{settings['count']:05d}"
    total, report, results, error = measure(vector, settings["base"], settings["corners"], folder,
                                            settings["wiring"])
    record(settings["folder"] / "evaluations.csv", vector, total, report, error)
    if not error:
        # keep only the folder of the best vector seen by this worker
        best = settings.get("best", math.inf)
        if total < best:
            settings["best"] = total
            (settings["folder"] / "best.json").write_text(json.dumps(
                {"vector": list(map(float, vector)), "cost": total, "figures": results}))
    # logs of a failed evaluation stay for its error message
    if not error:
        for path in folder.glob("*/run.log"):
            path.unlink()
    return total


def record(path, vector, total, report, error):
    fresh = not path.exists()
    with open(path, "a", newline="") as handle:
        writer = csv.writer(handle)
        if fresh:
            writer.writerow([variable.name for variable in space.VARIABLES] + ["cost"]
                            + [f"{name}_worst" for name in names()] + ["error"])
        writer.writerow([f"{value:.4f}" for value in vector] + [f"{total:.3f}"]
                        + [f"{report[name][1]:.4g}@{report[name][0]}" if name in report else "" for name in names()]
                        + [error])


def names():
    return [penalty.name for penalty in costs.penalties()]


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def initial_population(start, size, seed, bounds=None):
    """The start point and a Latin hypercube of the rest, fixed by the seed."""
    low, high = np.array(bounds or space.bounds()).T
    sample = qmc.LatinHypercube(d=len(low), seed=seed).random(size - 1)
    population = low + sample * (high - low)
    start = np.clip(np.array(start, dtype=float), low, high)
    return np.vstack([start, population])


def plan(evaluations, popsize, dimensions=None):
    """Population size and generations that spend at most the budget."""
    dimensions = dimensions or len(space.VARIABLES)
    size = max(5, popsize * dimensions)
    if evaluations < size:
        raise SizingError(f"a budget of {evaluations} evaluations is below one population of {size}")
    return size, evaluations // size - 1


def chosen_variables(names=None):
    """Indices of the searched variables in the space, all of them by default."""
    known = [variable.name for variable in space.VARIABLES]
    if not names:
        return list(range(len(known)))
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SizingError(f"no sizing variable {', '.join(unknown)}")
    return [known.index(name) for name in names]


def search(evaluations, seed, workers, corner_names, name, popsize=1, sizes=SIZES, wiring=WIRING,
           variables=None):
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH, so no bench can run")
    corners = load_corners()
    unknown = [corner for corner in corner_names if corner not in corners]
    if unknown:
        raise SizingError(f"unknown corner {', '.join(unknown)}")
    base = load_sizes(sizes)
    output = OUTPUT / name
    shutil.rmtree(output, ignore_errors=True)
    output.mkdir(parents=True, exist_ok=True)
    indices = chosen_variables(variables)
    start = space.vector_of(base)
    bounds = [space.bounds()[index] for index in indices]
    settings = dict(base=base, corners=[corners[corner] for corner in corner_names],
                    wiring=read_table(wiring), output=str(output), start=start, indices=indices)

    size, generations = plan(evaluations, popsize, len(indices))
    population = initial_population([start[index] for index in indices], size, seed, bounds)
    started = time.time()
    manager = multiprocessing.Manager()
    slots = manager.Queue()
    for index in range(workers):
        slots.put(index)
    with multiprocessing.Pool(workers, initializer=start_worker, initargs=(slots, settings)) as pool:
        result = differential_evolution(objective, bounds, init=population, maxiter=generations,
                                        seed=seed, polish=False, updating="deferred", workers=pool.map,
                                        tol=0, atol=0, mutation=(0.5, 0.9), recombination=0.7)
    wall = time.time() - started

    best = min((json.loads(path.read_text()) for path in output.glob("worker*/best.json")),
               key=lambda item: item["cost"], default=None)
    if best is None:
        raise SizingError(f"no evaluation of the search could be measured; the first failure: {first_error(output)}")
    chosen = space.apply(base, best["vector"])
    (output / "sizes.toml").write_text(space.dump(chosen))
    _, report = costs.cost(best["figures"])
    summary = dict(seed=seed, evaluations=int(result.nfev), population=size, generations=generations,
                   workers=workers, corners=corner_names, wall_s=round(wall, 1), cost_ua=best["cost"],
                   worst={key: list(value) for key, value in report.items()}, figures=best["figures"],
                   vector=best["vector"])
    (output / "report.json").write_text(json.dumps(summary, indent=1))
    merge(output)
    return summary


def first_error(output):
    """The error message of the first failed evaluation that the workers recorded."""
    for path in sorted(output.glob("worker*/evaluations.csv")):
        with open(path, newline="") as handle:
            for row in list(csv.reader(handle))[1:]:
                if row and row[-1]:
                    return row[-1]
    return "none was recorded"


def verdict(report, chosen=None):
    """Names of the penalties whose limit, not its aim, the best point misses."""
    missed = []
    for penalty in chosen if chosen is not None else costs.penalties():
        _, value, _ = report[penalty.name]
        if (penalty.low is not None and value < penalty.low) or (penalty.high is not None and value > penalty.high):
            missed.append(penalty.name)
    return missed


def merge(output):
    rows = []
    for path in sorted(output.glob("worker*/evaluations.csv")):
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            head = next(reader)
            rows += list(reader)
    with open(output / "evaluations.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(head)
        writer.writerows(sorted(rows, key=lambda row: float(row[len(space.VARIABLES)])))


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m sizing.search")
    parser.add_argument("--evaluations", type=int, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--popsize", type=int, default=1)
    parser.add_argument("--corners", default="typical,slow,fast,hot,cold,heavy")
    parser.add_argument("--name", default="ota")
    parser.add_argument("--wiring", default=str(WIRING), help="wiring table of the last extraction")
    parser.add_argument("--variables", default="", help="comma list of the variables to search, all by default")
    parser.add_argument("--verdict", action="store_true", help="fail unless the best point meets every limit")
    parser.add_argument("--write", action="store_true", help="copy the best sizes into blocks/ota/sizes.toml")
    args = parser.parse_args(argv[1:])
    try:
        summary = search(args.evaluations, args.seed, args.workers, args.corners.split(","), args.name,
                         args.popsize, wiring=args.wiring, variables=[name for name in args.variables.split(",") if name])
    except (SizingError, DesignError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"sizing {args.name}: {summary['evaluations']} evaluations in {summary['wall_s']} s, "
          f"cost {summary['cost_ua']:.2f} uA")
    for name, (corner, value, miss) in summary["worst"].items():
        print(f"  {name:16s} {value:10.4g} at {corner:8s} shortfall {miss:.3f}")
    if args.verdict:
        missed = verdict({name: tuple(values) for name, values in summary["worst"].items()})
        if missed:
            print(f"sizing {args.name}: FAIL, the best point misses the limit of {', '.join(missed)}")
            return 1
        print(f"sizing {args.name}: PASS, the best point meets every limit at {', '.join(summary['corners'])}")
    if args.write:
        header = "\n".join(SIZES.read_text().splitlines()[:5])
        origin = (f"# Written by sizing.search, run {args.name}: seed {args.seed}, {summary['evaluations']} "
                  f"evaluations, wiring from {Path(args.wiring).name}.")
        SIZES.write_text(f"{header}\n{origin}\n\n" + (OUTPUT / args.name / "sizes.toml").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
