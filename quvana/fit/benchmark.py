"""Model evaluation benchmark for the fit budgets"""

import argparse
import sys
import time

import numpy as np

from quvana import cli
from quvana.fit import split, stages
from quvana.fit.sweeps import FigureError, SweepError, levels, load_sweep, sweep_path
from quvana.model import parameters

# Timed evaluations a stage; the median is kept
REPEATS = 5

# A refit of two cards is allotted 15 minutes of CI time, one process a card, so each card has 900 s of one core.
# The rest of make check took about 20 minutes on two cores in the CI run of commit d925235, so a refit that spent
# every budget would still end CI within its hour. The fit set over five temperatures is five times that at 25 C,
# for which 6 minutes were set.
ALLOTMENT = 900.0


class BenchmarkError(RuntimeError):
    """Budgets that cannot be spent within the allotment at the measured speed."""


def time_call(function, repeats: int = REPEATS) -> float:
    """Median wall time of one call, after one untimed call."""
    function()
    times = []
    for _ in range(repeats):
        start = time.perf_counter()
        function()
        times.append(time.perf_counter() - start)
    return float(np.median(times))


def measure(sweeps: dict, card: str, repeats: int = REPEATS) -> dict:
    """Seconds a model evaluation over the whole fit set of both sweeps and over each stage's points, at the table's defaults."""
    targets = stages.CardTargets(sweeps, card)
    values = parameters.defaults()
    drains = tuple(levels(targets.sweeps[stages.INTRINSIC].capacitance["cv_vds"]))
    every = stages.Stage(
        "fit_set", "every fit point", (),
        (stages.Group("cv", drains=drains),
         stages.Group("ids", stages.CURRENT_SWEEPS),
         stages.Group("ids", stages.CURRENT_SWEEPS, source=stages.KIT)),
        stride=1, all_temperatures=True,
    )
    whole = stages.Residual(targets, every, targets.temperatures)
    figures = {"fit_set": {"points": whole.points, "seconds": time_call(lambda: whole(values), repeats)}}

    # Time each stage's residual
    for stage in stages.stage_plan(targets.vdd):
        if stages.skipped(stage, targets):
            continue
        temperatures = targets.temperatures if stage.all_temperatures else (stages.NOMINAL_TEMPERATURE,)
        residual = stages.Residual(targets, stage, temperatures)
        figures[stage.name] = {"points": residual.points, "seconds": time_call(lambda: residual(values), repeats)}
    return figures


def worst_case(budgets: dict, figures: dict) -> float:
    """Seconds the fit takes if every stage that runs spends its whole budget."""
    timed = [name for name in figures if name != "fit_set"]
    missing = sorted(name for name in timed if name not in budgets)
    if missing:
        raise BenchmarkError(f"no budget for stage(s) {', '.join(missing)}")
    return float(sum(budgets[name] * figures[name]["seconds"] for name in timed))


def check(budgets: dict, figures: dict, allotment: float = ALLOTMENT) -> float:
    """Worst-case seconds of the budgets, which must fit the allotment."""
    seconds = worst_case(budgets, figures)
    if seconds > allotment:
        raise BenchmarkError(
            f"budgets take up to {seconds:.0f} s at the measured speed, over the {allotment:.0f} s allotment"
        )
    return seconds


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m quvana.fit.benchmark",
                                     description="Time one VS model evaluation over each fit stage's points.")
    parser.add_argument("--process", required=True)
    parser.add_argument("--card", required=True, action="append")
    parser.add_argument("--repeats", type=int, default=REPEATS)
    arguments = parser.parse_args(argv)

    failed = False
    for card in arguments.card:
        try:
            sweeps = {variant: load_sweep(sweep_path(arguments.process, card, variant))
                      for variant in (stages.KIT, stages.INTRINSIC)}
        except SweepError as error:
            print(f"benchmark: {error}", file=sys.stderr)
            return 1

        # Time each stage
        print(f"{card}: timing {arguments.repeats} evaluations a stage", flush=True)
        try:
            figures = measure(sweeps, card, arguments.repeats)
        except (stages.StageError, FigureError, split.SplitError) as error:
            print(f"benchmark: {error}", file=sys.stderr)
            return 1
        for name, figure in figures.items():
            budget = stages.BUDGETS.get(name)
            shown = f", budget {budget}, up to {budget * figure['seconds']:.0f} s" if name != "fit_set" else ""
            print(f"{card}: {name}: {figure['points']} points, {figure['seconds'] * 1e3:.1f} ms an evaluation{shown}")

        # Hold budgets to the allotment
        try:
            seconds = check(stages.BUDGETS, figures)
            print(f"{card}: budgets take up to {seconds:.0f} s of the {ALLOTMENT:.0f} s allotment")
        except BenchmarkError as error:
            print(f"{card}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(cli.run("benchmark", main))
