"""Fit VS cards to BSIM-CMG sweeps"""

import argparse
import os
import shlex
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from quvana.fit import benchmark, split, stages
from quvana.fit.sweeps import SweepError, load_sweep, sweep_card
from quvana.kit import asap7
from quvana.model import cards, parameters
from quvana.spice import SpiceError

GENERATOR = "make fit / quvana.fit"

# A refit matches the committed card when every fitted parameter is within this fraction of it
COMPARE_TOLERANCE = 0.01


class FitError(RuntimeError):
    """A card that cannot be swept, fitted, written or compared."""


def utc_date() -> str:
    completed = subprocess.run(["date", "-u"], capture_output=True, text=True, check=True)
    return completed.stdout.strip()


def supply_of(process: str) -> float:
    """VDD of the locked corner that runs this process."""
    matches = [corner for corner in asap7.corners().values() if corner.process == process]
    if not matches:
        raise FitError(f"no corner of signoff/asap7.limits.toml runs process {process}")
    return matches[0].vdd


def read_sweep(path: Path, card: str) -> dict:
    """A card's sweep file; a missing or unreadable file, or one of another card, fails naming it."""
    try:
        sweep = load_sweep(path)
    except SweepError as error:
        raise FitError(f"{card}: {error}") from error
    if str(sweep["model_name"]) != card:
        raise FitError(f"{card}: sweep file {path} holds {sweep['model_name']}, not {card}")
    if int(sweep["polarity"]) != cards.polarity(card):
        raise FitError(f"{card}: sweep file {path} has polarity {int(sweep['polarity'])}")
    return sweep


def snap_to_bounds(values: dict) -> dict:
    """Write a value that the trust region left a hair inside a bound as the bound itself.

    The trust-region method keeps every iterate strictly inside the bounds, so a parameter that the
    data push against a bound ends some 1e-30 away from it, which a relative compare would read as a
    change.
    """
    snapped = dict(values)
    for name, value in values.items():
        entry = parameters.parameter(name)
        margin = 1e-9 * (entry.upper - entry.lower)
        if abs(value - entry.lower) < margin:
            snapped[name] = entry.lower
        elif abs(value - entry.upper) < margin:
            snapped[name] = entry.upper
    return snapped


def at_bounds(values: dict) -> list[str]:
    names = []
    for name in parameters.fitted_names():
        entry = parameters.parameter(name)
        if values[name] in (entry.lower, entry.upper):
            names.append(name)
    return names


def fit_one(job: dict) -> dict:
    """Sweep, benchmark, fit and write one card; runs in its own process."""
    card = job["card"]
    process = job["process"]
    start = time.perf_counter()

    def log(line):
        print(line, flush=True)

    # Sweep the kit card, from the run cache where it is unchanged
    if job.get("sweep_file"):
        path = Path(job["sweep_file"])
    else:
        log(f"{card}: sweeping {process} at {', '.join(f'{t:g}' for t in job['temperatures'])} C")
        try:
            path = sweep_card(process, card, job["temperatures"], job["vdd"], job["jobs"])
        except (SweepError, SpiceError) as error:
            raise FitError(f"{card}: sweep failed: {error}") from error
    sweep = read_sweep(path, card)

    # Time the model on the fit set
    figures = benchmark.measure(sweep, card)
    worst = benchmark.worst_case(stages.BUDGETS, figures)
    log(f"{card}: {figures['fit_set']['seconds'] * 1e3:.1f} ms an evaluation over {figures['fit_set']['points']}"
        f" fit points; the budgets take up to {worst:.0f} s")

    # Fit every stage
    try:
        result = stages.fit_card(sweep, card, log=log)
    except stages.StageError as error:
        raise FitError(str(error)) from error
    values = snap_to_bounds(result.values)
    seconds = time.perf_counter() - start

    # Write the fitted card
    target = Path(job["out"]) / process / f"{card}.json"
    meta = {
        "generator": GENERATOR,
        "process": process,
        "card": card,
        "polarity": cards.polarity(card),
        "temperatures": list(job["temperatures"]),
        "vdd": job["vdd"],
        "split": [list(row) for row in split.describe()],
        "stages": [record.as_dict() for record in result.records],
        "budgets": dict(stages.BUDGETS),
        "tied": dict(stages.FOLLOWERS),
        "at_bounds": at_bounds(values),
        "benchmark": {"figures": figures, "worst_case_seconds": worst, "allotment_seconds": benchmark.ALLOTMENT},
        "run": {"command": job["command"], "date": job["date"], "cores": os.cpu_count(), "fit_seconds": seconds},
    }
    cards.write_fitted(target, values, meta)
    log(f"{card}: wrote {target} after {seconds:.0f} s")
    return {"card": card, "path": str(target), "values": values, "seconds": seconds}


def compare(fitted: dict, committed: dict, tolerance: float = COMPARE_TOLERANCE) -> list[str]:
    """Every fitted parameter that differs from the committed one by more than the tolerance, as lines."""
    differing = []
    for name in parameters.fitted_names():
        new, old = fitted[name], committed[name]
        if abs(new - old) > tolerance * abs(old) or (old == 0.0 and new != 0.0):
            change = f"{(new - old) / abs(old):+.2%}" if old != 0.0 else "from zero"
            differing.append(f"{name}: refit {new:.6g}, committed {old:.6g} ({change})")
    return differing


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m quvana.fit", description="Fit VS cards to BSIM-CMG sweeps.")
    parser.add_argument("--process", required=True, choices=("TT", "FF", "SS"))
    parser.add_argument("--card", required=True, action="append", help="kit model name, repeatable")
    parser.add_argument("--out", required=True, type=Path, help="folder of process folders for CARD.json")
    parser.add_argument("--compare", type=Path, help="folder of committed cards to compare with, within 1%%")
    parser.add_argument("--temperature", type=float, action="append", help="degrees C, repeatable; default 25")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    temperatures = tuple(arguments.temperature or (25.0,))
    command = "python -m quvana.fit " + " ".join(shlex.quote(word) for word in (argv if argv is not None else sys.argv[1:]))
    try:
        vdd = supply_of(arguments.process)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    jobs = [
        {"card": card, "process": arguments.process, "temperatures": temperatures, "vdd": vdd,
         "out": str(arguments.out), "command": command, "date": utc_date(),
         "jobs": max(1, arguments.jobs // len(arguments.card))}
        for card in arguments.card
    ]

    # Fit the cards in parallel, one process a card
    start = time.perf_counter()
    print(f"fitting {', '.join(arguments.card)} at {arguments.process}, {len(jobs)} processes", flush=True)
    results, failures = {}, []
    with ProcessPoolExecutor(max_workers=min(len(jobs), arguments.jobs)) as pool:
        futures = {job["card"]: pool.submit(fit_one, job) for job in jobs}
        for card, future in futures.items():
            try:
                results[card] = future.result()
            except (FitError, cards.CardError) as error:
                failures.append(str(error))
    print(f"fit wall time {time.perf_counter() - start:.0f} s", flush=True)
    if failures:
        for line in failures:
            print(f"fit failed: {line}", file=sys.stderr)
        return 1

    # Compare with the committed cards
    if arguments.compare is None:
        return 0
    differing = 0
    for card, result in results.items():
        committed_path = arguments.compare / arguments.process / f"{card}.json"
        try:
            committed = cards.read_fitted(committed_path)
        except cards.CardError as error:
            print(f"compare failed: {error}", file=sys.stderr)
            return 1
        lines = compare(result["values"], committed)
        differing += len(lines)
        for line in lines:
            print(f"{card}: {line}", file=sys.stderr)
        print(f"{card}: {len(lines)} of {len(parameters.fitted_names())} fitted parameters differ from"
              f" {committed_path} by more than {COMPARE_TOLERANCE:.0%}")
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main())
