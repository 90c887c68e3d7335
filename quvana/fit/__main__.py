"""Fit VS cards to BSIM-CMG sweeps"""

import argparse
import json
import os
import shlex
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

from quvana import cli, paths, spice
from quvana.fit import benchmark, gate, split, stages, variants
from quvana.fit.sweeps import INTRINSIC, KIT, TEMPERATURES, FigureError, SweepError, load_sweep, sweep_card
from quvana.kit import KitError, asap7
from quvana.model import cards, parameters

GENERATOR = "make fit / quvana.fit"

# Dates, core counts and timings of a fit go to a run log in build/, so that a committed card
# changes only when a result does
RUN_LOGS = paths.BUILD / "fit"

# A refit matches the committed card when every fitted parameter is within this fraction of it
COMPARE_TOLERANCE = 0.01


class FitError(RuntimeError):
    """A card that cannot be swept, fitted, written or compared."""


def utc_date() -> str:
    completed = subprocess.run(["date", "-u"], capture_output=True, text=True, check=True)
    return completed.stdout.strip()


def supply_of(process: str) -> float:
    """VDD of the locked corner that runs this process."""
    try:
        return asap7.supply(process)
    except KitError as error:
        raise FitError(str(error)) from error


def read_sweep(path: Path, card: str, variant: str = KIT) -> dict:
    """A card's sweep file; a missing or unreadable file, or one of another card or variant, fails naming it."""
    try:
        sweep = load_sweep(path)
    except SweepError as error:
        raise FitError(f"{card}: {error}") from error
    if str(sweep["variant"]) != variant:
        raise FitError(f"{card}: sweep file {path} holds the {sweep['variant']} card, not the {variant} card")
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
        lower, upper = parameters.bounds(name)
        margin = 1e-9 * (upper - lower)
        if abs(value - lower) < margin:
            snapped[name] = lower
        elif abs(value - upper) < margin:
            snapped[name] = upper
    return snapped


def result_command(arguments: argparse.Namespace) -> str:
    """The fit's command with the options that set its result; -j sets only how fast it runs."""
    words = ["--process", arguments.process]
    for card in arguments.card:
        words += ["--card", card]
    words += ["--out", str(arguments.out)]
    if arguments.compare is not None:
        words += ["--compare", str(arguments.compare)]
    for temperature in arguments.temperature or ():
        words += ["--temperature", f"{temperature:g}"]
    return "python -m quvana.fit " + " ".join(shlex.quote(word) for word in words)


def run_log_path(process: str, card: str) -> Path:
    return RUN_LOGS / process / f"{card}.run.json"


def fit_one(job: dict) -> dict:
    """Sweep, benchmark, fit and gate one card; runs in its own process and writes nothing."""
    card = job["card"]
    process = job["process"]
    start = time.perf_counter()

    def log(line):
        print(line, flush=True)

    # Sweep kit and intrinsic cards
    sweeps = {}
    for variant in (KIT, INTRINSIC):
        log(f"{card}: sweeping the {variant} card at {process} at {', '.join(f'{t:g}' for t in job['temperatures'])} C")
        try:
            path = sweep_card(process, card, job["temperatures"], job["vdd"], job["jobs"], variant)
        except (SweepError, spice.SpiceError) as error:
            raise FitError(f"{card}: {variant} sweep failed: {error}") from error
        sweeps[variant] = read_sweep(path, card, variant)

    # Read kit geometry and resistance
    try:
        geometry = variants.card_geometry(process, card)
        card_resistance = variants.card_resistance(process, card)
    except SweepError as error:
        raise FitError(f"{card}: {error}") from error
    log(f"{card}: hfin {geometry['hfin'] * 1e9:g} nm, tfin {geometry['tfin'] * 1e9:g} nm, eot {geometry['eot'] * 1e9:g} nm,"
        f" xl {geometry['xl'] * 1e9:g} nm, lint {geometry['lint'] * 1e9:g} nm, dlc {geometry['dlc'] * 1e9:g} nm,"
        f" series resistance {card_resistance:.0f} ohm a side")

    # Time the model
    try:
        figures = benchmark.measure(sweeps, card)
        worst = benchmark.worst_case(stages.BUDGETS, figures)
    except (benchmark.BenchmarkError, stages.StageError, FigureError, split.SplitError) as error:
        raise FitError(f"{card}: benchmark failed: {error}") from error
    log(f"{card}: {figures['fit_set']['seconds'] * 1e3:.1f} ms an evaluation over {figures['fit_set']['points']}"
        f" fit points; the budgets take up to {worst:.0f} s")

    # Fit every stage
    try:
        result = stages.fit_card(sweeps, card, card_resistance, geometry, log=log)
        values = snap_to_bounds(result.values)
        near = stages.near_bounds(sweeps, card, values, result.records)
    except (stages.StageError, FigureError, split.SplitError) as error:
        raise FitError(str(error)) from error
    for entry in near:
        log(f"{card}: {stages.describe_near(entry)}")

    # Check gate and safe operation
    kit_sweep = sweeps[KIT]
    try:
        sets = gate.evaluate(kit_sweep, values, card)
        passed = gate.passes(sets)
        compared = gate.safe_operation(kit_sweep, values, card)
    except gate.GateError as error:
        raise FitError(f"{card}: the device gate cannot be evaluated: {error}") from error
    for found in sets:
        log(found.line(card))
    log(gate.safe_line(card, compared))
    if not passed:
        raise FitError(f"{card}: not written: median channel-current error in strong inversion"
                       f" {gate.medians(sets)}, over the device gate's {gate.MEDIAN_LIMIT:.0%}")
    if compared.mismatches:
        raise FitError(f"{card}: not written: {gate.safe_line(card, compared)}")
    seconds = time.perf_counter() - start
    log(f"{card}: fitted in {seconds:.0f} s on {job['jobs']} ngspice workers")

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
        "fixed": {"multipliers": list(result.fixed), "silenced": list(parameters.silenced(result.fixed))},
        "identified": identified_record(result.identified),
        "resistance": {"card": card_resistance, "fitted": values["rs"]},
        "near_bounds": near,
        "benchmark": {"figures": {name: {"points": figure["points"]} for name, figure in figures.items()},
                      "allotment_seconds": benchmark.ALLOTMENT},
        "run": {"command": job["result_command"]},
    }
    run = {
        "command": job["command"],
        "date": job["date"],
        "cores": job["cores"],
        "ngspice_workers": job["jobs"],
        "fit_seconds": seconds,
        "benchmark": {"figures": figures, "worst_case_seconds": worst, "allotment_seconds": benchmark.ALLOTMENT},
        "gate": [asdict(found) for found in sets],
    }
    return {"card": card, "process": process, "values": values, "meta": meta, "run": run}


def identified_record(result) -> dict:
    """Standard error, its share of the variable's range and the strongest correlation of each free fit variable."""
    record = {}
    for name in result.names:
        partner, correlation = result.strongest[name]
        record[name] = {
            "variable": stages.variable_label(name),
            "standard_error": result.standard_errors[name],
            "share_of_range": stages.share_of_range(result, name),
            "partner": partner,
            "correlation": correlation,
        }
    return record


def write_results(results: list[dict], out: Path) -> dict[str, Path]:
    """Write every fitted card through a partial file, then its run log; a card that cannot be written leaves none."""
    targets = {result["card"]: out / result["process"] / f"{result['card']}.json" for result in results}
    partials = {card: target.with_name(f"{card}.{os.getpid()}.partial.json") for card, target in targets.items()}
    try:
        for result in results:
            cards.write_fitted(partials[result["card"]], result["values"], result["meta"])
    except BaseException:
        for partial in partials.values():
            partial.unlink(missing_ok=True)
        raise

    # Place cards, then log runs
    for card, partial in partials.items():
        os.replace(partial, targets[card])
    for result in results:
        card = result["card"]
        log_path = run_log_path(result["process"], card)
        log_path.parent.mkdir(parents=True, exist_ok=True)
        log_path.write_text(json.dumps(dict(result["run"], out=str(targets[card])), indent=2) + "\n")
        print(f"{card}: wrote {targets[card]}; date, cores and timings in {log_path}", flush=True)
    return targets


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
    parser.add_argument("--process", required=True, choices=asap7.PROCESSES)
    parser.add_argument("--card", required=True, action="append", help="kit model name, repeatable")
    parser.add_argument("--out", required=True, type=Path, help="folder of process folders for CARD.json")
    parser.add_argument("--compare", type=Path, help="folder of committed cards to compare with, within 1%%")
    parser.add_argument("--temperature", type=float, action="append",
                        help="degrees C, repeatable; default every temperature of the sweep table")
    parser.add_argument("-j", "--jobs", type=cli.positive_count,
                        help="cores to use; default QUVANA_JOBS or the usable cores")
    arguments = parser.parse_args(argv)

    temperatures = tuple(arguments.temperature or TEMPERATURES)
    command = "python -m quvana.fit " + " ".join(shlex.quote(word) for word in (argv if argv is not None else sys.argv[1:]))
    try:
        cores = spice.default_jobs() if arguments.jobs is None else arguments.jobs
        vdd = supply_of(arguments.process)
    except (FitError, spice.SpiceError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    processes = min(len(arguments.card), cores)
    jobs = [
        {"card": card, "process": arguments.process, "temperatures": temperatures, "vdd": vdd,
         "command": command, "result_command": result_command(arguments), "date": utc_date(),
         "cores": cores, "jobs": max(1, cores // len(arguments.card))}
        for card in arguments.card
    ]

    # Fit cards in parallel
    start = time.perf_counter()
    print(f"fitting {', '.join(arguments.card)} at {arguments.process} on {cores} cores: {processes} processes,"
          f" {jobs[0]['jobs']} ngspice workers a card", flush=True)
    results, failures = [], []
    with ProcessPoolExecutor(max_workers=processes) as pool:
        futures = [pool.submit(fit_one, job) for job in jobs]
        for future in futures:
            try:
                results.append(future.result())
            except (FitError, cards.CardError) as error:
                failures.append(str(error))
    print(f"fit wall time {time.perf_counter() - start:.0f} s", flush=True)
    for line in failures:
        print(f"fit failed: {line}", file=sys.stderr)
    if not results:
        print(f"fit: wrote nothing to {arguments.out}", file=sys.stderr)
        return 1

    # Write the passed cards
    try:
        written = write_results(results, arguments.out)
    except cards.CardError as error:
        print(f"fit failed: {error}; wrote nothing to {arguments.out}", file=sys.stderr)
        return 1
    if failures:
        print(f"fit: {len(failures)} of {len(arguments.card)} cards not written to {arguments.out}", file=sys.stderr)
        return 1

    # Compare with the committed cards
    if arguments.compare is None:
        return 0
    differing = 0
    for result in results:
        card = result["card"]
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
        print(f"{card}: {len(lines)} of {len(parameters.fitted_names())} fitted parameters of {written[card]} differ"
              f" from {committed_path} by more than {COMPARE_TOLERANCE:.0%}")
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(cli.run("fit", main))
