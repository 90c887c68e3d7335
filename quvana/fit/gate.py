"""Device gate on the unseen points"""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quvana import cli, config, spice
from quvana.fit import errors, safe, split, threshold_voltage
from quvana.fit.sweeps import (KIT, LEVEL_MATCH, TEMPERATURES, FigureError, SweepError, load_sweep, sweep_card,
                               sweep_path)
from quvana.kit import KitError, asap7
from quvana.model import cards

# A card passes when the median channel-current error in strong inversion of every unseen set is at most this
MEDIAN_LIMIT = 0.05

PROG = "python -m quvana.fit.gate"

# A card that is not committed stands in the pending list as a row of this name and PROCESS/CARD
CARD_ROW = "quvana:card:"

# A card's pending row gives its reason in at least this many words
REASON_WORDS = 3


class GateError(RuntimeError):
    """A card or an unseen set that cannot be evaluated."""


@dataclass(frozen=True)
class SetResult:
    """Channel-current error in strong inversion of one unseen set, or the reason the sweep holds none of its points."""

    name: str
    points: int = 0
    median: float | None = None
    p95: float | None = None
    reason: str = ""

    @property
    def held(self) -> bool:
        return self.median is not None

    @property
    def passed(self) -> bool:
        return self.held and self.median <= MEDIAN_LIMIT

    def line(self, card: str) -> str:
        if not self.held:
            return f"{card} {self.name}: no points: {self.reason}"
        verdict = "pass" if self.passed else f"MISS (limit {MEDIAN_LIMIT:.0%})"
        return (f"{card} {self.name}: {self.points} points, median {self.median:.2%},"
                f" 95th percentile {self.p95:.2%}: {verdict}")


# Unseen sets
def set_masks(sweep: dict, source: str) -> dict[str, np.ndarray]:
    """Unseen points between fit points and at reversed V_ds at the fit temperatures, the half-supply curves, and every point at 75 C.

    Each set holds the points inside the fit's full-weight reach.
    """
    _, unseen = split.current_masks(sweep, source)
    unseen = unseen & split.within_full_weight(sweep["vgs"], sweep["vds"])
    names = np.asarray(sweep["sweep"])
    curves = np.isin(names, split.HALF_SUPPLY_SWEEPS)
    reverse = names == split.REVERSED_SWEEP
    odd = np.asarray(sweep["index"]) % 2 == 1
    hot = np.asarray(sweep["temperature"]) == split.UNSEEN_TEMPERATURE
    return {
        "between": unseen & ~curves & ~reverse & odd & ~hot,
        "curves": unseen & curves,
        "temperature": unseen & hot,
        "reversed": unseen & reverse & ~hot,
    }


def channel_current(values: dict, sweep: dict) -> np.ndarray:
    """Model channel current at every current point of a sweep, in the sweep's terms."""
    empty = np.zeros(0)
    currents, _ = errors.model_values(values, (sweep["vgs"], sweep["vds"], sweep["temperature"]),
                                      (empty, empty, empty), int(sweep["polarity"]))
    return currents["ids"]


def evaluate(sweep: dict, values: dict, source: str) -> list[SetResult]:
    """Gate figures of a card on each unseen set; a set that cannot be evaluated raises GateError."""
    try:
        lines = threshold_voltage.threshold_lines(sweep, source)
        masks = set_masks(sweep, source)
        model_ids = channel_current(values, sweep)
    except (FigureError, split.SplitError) as error:
        raise GateError(str(error)) from error
    swept = sorted(float(value) for value in np.unique(sweep["temperature"]))

    results = []
    for name, mask in masks.items():
        # Name why a set is empty; only an unswept 75 C leaves one empty
        if not mask.any():
            if name != "temperature":
                raise GateError(f"{source}: the sweep holds no {name} points, which every sweep of the bias table has")
            shown = ", ".join(f"{value:g}" for value in swept)
            results.append(SetResult(name, reason=f"the card was swept at {shown} C only,"
                                                  f" so there is no {split.UNSEEN_TEMPERATURE:g} C point"))
            continue

        try:
            overall = errors.strong_inversion(sweep, model_ids, mask, lines, f"{source}: {name} set")[0]
        except FigureError as error:
            raise GateError(str(error)) from error
        results.append(SetResult(name, overall["points"], overall["median"], overall["p95"]))
    return results


# Safe operation
def safe_operation(sweep: dict, values: dict, source: str) -> safe.Comparison:
    """Signs of g_m and g_ds of the card against BSIM-CMG's on the sweep's forward curves."""
    try:
        return safe.compare(sweep, channel_current(values, sweep), source)
    except (safe.SafeError, FigureError) as error:
        raise GateError(str(error)) from error


def safe_line(card: str, comparison: safe.Comparison) -> str:
    if comparison.passed:
        return (f"{card} safe operation: g_m and g_ds take BSIM-CMG's sign on all {comparison.compared}"
                " compared intervals: pass")
    first = safe.describe(comparison.mismatches[0])
    return (f"{card} safe operation: {len(comparison.mismatches)} of {comparison.compared} compared intervals"
            f" differ in sign from BSIM-CMG, first {first}: MISS")


def worst(results: list[SetResult]) -> SetResult:
    """The held set with the greatest median."""
    held = [result for result in results if result.held]
    if not held:
        raise GateError("no unseen set holds a point")
    return max(held, key=lambda result: result.median)


def passes(results: list[SetResult]) -> bool:
    return worst(results).median <= MEDIAN_LIMIT


def medians(results: list[SetResult]) -> str:
    return ", ".join(f"{result.name} {result.median:.2%}" for result in results if result.held)


# Committed cards
def find_cards(models: Path) -> list[Path]:
    """Every PROCESS/CARD.json under a models folder; a missing or empty folder fails."""
    if not models.is_dir():
        raise GateError(f"models folder {models} not found")
    found = sorted(path for path in models.glob("*/*.json") if cards.CARD_FILE.match(path.name))
    if not found:
        raise GateError(f"{models}: no PROCESS/CARD.json")
    return found


def read_card(path: Path) -> tuple[dict, dict]:
    """Fitted values and fit record of a committed card; a garbled file fails naming it."""
    try:
        values = cards.read_fitted(path)
    except cards.CardError as error:
        raise GateError(str(error)) from error
    meta = json.loads(path.read_text()).get("meta")
    if not isinstance(meta, dict):
        raise GateError(f"{path}: no 'meta' object")

    # Check the sweep record
    temperatures = meta.get("temperatures")
    if (not isinstance(temperatures, list) or not temperatures
            or not all(isinstance(value, (int, float)) for value in temperatures)):
        raise GateError(f"{path}: meta records no temperatures")
    if not isinstance(meta.get("vdd"), (int, float)):
        raise GateError(f"{path}: meta records no vdd")
    if meta.get("process") != path.parent.name or meta.get("card") != path.stem:
        raise GateError(f"{path}: meta names {meta.get('process')}/{meta.get('card')}")
    return values, meta


def fits_card(sweep: dict, card: str, temperatures, vdd: float, variant: str = KIT) -> bool:
    """The sweep is of this card, or of its copy, at these temperatures and this supply."""
    return (str(sweep["model_name"]) == card
            and str(sweep["variant"]) == variant
            and int(sweep["polarity"]) == cards.polarity(card)
            and abs(float(sweep["vdd"]) - vdd) < LEVEL_MATCH
            and set(np.unique(sweep["temperature"]).tolist()) == {float(value) for value in temperatures})


def sweep_of(process: str, card: str, temperatures, vdd: float, jobs: int, variant: str = KIT) -> dict:
    """The BSIM-CMG sweep of the card, or of its copy, at its fitted temperatures and supply.

    The sweep is made every time, mostly from the run cache, rather than read from build/sweeps,
    so that a changed kit card is never judged by an older sweep.
    """
    shown = ", ".join(f"{value:g}" for value in temperatures)
    print(f"{process}/{card}: sweeping the {variant} card at {shown} C", flush=True)
    try:
        sweep = load_sweep(sweep_card(process, card, temperatures, vdd, jobs, variant))
    except (SweepError, spice.SpiceError) as error:
        raise GateError(f"{process}/{card}: no sweep of the {variant} card at {shown} C can be made: {error}") from error
    if not fits_card(sweep, card, temperatures, vdd, variant):
        raise GateError(f"{process}/{card}: sweep {sweep_path(process, card, variant)} is not of the {variant} card"
                        f" at {shown} C and VDD {vdd:g} V")
    return sweep


def gate_card(path: Path, jobs: int) -> tuple[list[SetResult], safe.Comparison]:
    values, meta = read_card(path)
    sweep = sweep_of(path.parent.name, path.stem, meta["temperatures"], float(meta["vdd"]), jobs)
    source = f"{path.parent.name}/{path.stem}"
    return evaluate(sweep, values, source), safe_operation(sweep, values, source)


# Pending list and configuration
def read_pending(path: Path) -> dict[str, str]:
    """Cards that stand in the pending list by name, each with its reason; a garbled card row fails naming its line.

    A row of PROCESS/CARD/ITEM lists one figure of a card, such as its temperature laws, and does not
    stand for the card.
    """
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise GateError(f"pending list {path}: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise GateError(f"pending list {path}: not UTF-8 text: {error}") from error

    known = asap7.kit_cards()
    listed = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split(None, 1)
        if not words or not words[0].startswith(CARD_ROW):
            continue
        key, where = words[0], f"{path} line {number}"

        # Check card and reason
        parts = key.removeprefix(CARD_ROW).split("/")
        card = "/".join(parts[:2])
        if len(parts) not in (2, 3) or not all(parts) or card not in known:
            raise GateError(f"{where}: {key} names no kit card; a card row is {CARD_ROW}PROCESS/CARD with a process"
                            f" of {', '.join(asap7.PROCESSES)} and a card of {', '.join(asap7.model_names())}")
        reason = words[1].strip() if len(words) > 1 else ""
        if len(reason.split()) < REASON_WORDS:
            raise GateError(f"{where}: {key} needs its reason, in {REASON_WORDS} words or more, on the same line")
        if len(parts) == 3:
            continue
        if card in listed:
            raise GateError(f"{where}: {key} is listed twice")
        listed[card] = reason
    return listed


def configured_cards(path: Path) -> dict[str, list[str]]:
    """Every card that a cell built by the configuration uses at its corner, with those cells and corners."""
    try:
        facts = config.build_facts(path)
    except config.ConfigError as error:
        raise GateError(str(error)) from error

    # Map corners and flavours
    used = {}
    try:
        for corner, cell in facts["builds"]:
            process = asap7.corner_of(corner).process
            found = asap7.card(asap7.flavour(cell), corner)
            for name in (found.nmos, found.pmos):
                used.setdefault(f"{process}/{name}", []).append(f"{cell} at {corner}")
    except KitError as error:
        raise GateError(f"{path}: {error}") from error
    return used


# Card verdicts
@dataclass(frozen=True)
class Verdict:
    card: str
    passed: bool
    text: str

    def line(self) -> str:
        return f"{self.card}: {self.text}: {'pass' if self.passed else 'FAIL'}"


def committed_verdict(card: str, passed: bool, figures: str, listed: bool, pending: Path) -> Verdict:
    """A committed card passes on its own figures; a missed gate never stands in the pending list."""
    if not passed:
        excuse = f"; the pending row {CARD_ROW}{card} cannot excuse it" if listed else ""
        return Verdict(card, False, f"committed, {figures}{excuse}")
    if listed:
        return Verdict(card, False, f"committed and {figures}, but {pending} still lists {CARD_ROW}{card};"
                                    " remove the row")
    return Verdict(card, True, f"committed and {figures}")


def uncommitted_verdict(card: str, listed: bool, used: list[str], models: Path, pending: Path,
                        configuration: Path) -> Verdict:
    """A card without a fitted file passes only while it stands in the pending list and no configured cell uses it."""
    if not listed:
        return Verdict(card, False, f"neither committed under {models} nor listed in {pending} as {CARD_ROW}{card}")
    if used:
        return Verdict(card, False, f"not committed and pending, but {configuration} configures {', '.join(used)}"
                                    " on it")
    return Verdict(card, True, f"not committed, pending, and no cell of {configuration} uses it")


def judge_committed(path: Path, jobs: int) -> tuple[bool, str]:
    """Whether a committed card is within the gate and the safe-operation comparison, with its figures or fault."""
    card = f"{path.parent.name}/{path.stem}"
    try:
        results, comparison = gate_card(path, jobs)
        highest = worst(results)
    except GateError as error:
        print(f"{card}: FAIL: {error}", file=sys.stderr, flush=True)
        return False, f"cannot be judged: {cli.describe(error)}"
    for result in results:
        print(result.line(card), flush=True)
    print(safe_line(card, comparison), flush=True)
    if not passes(results):
        return False, f"misses the gate with medians {medians(results)}"
    if not comparison.passed:
        return False, f"{len(comparison.mismatches)} of {comparison.compared} intervals differ in sign from BSIM-CMG"
    return True, f"within the gate, worst median {highest.median:.2%} on the {highest.name} set"


def sweep_kit_card(card: str, jobs: int) -> int:
    """Sweep a kit card that has no fitted file at every temperature of the sweep table; the count of current points."""
    process, name = card.split("/")
    try:
        vdd = asap7.supply(process)
    except KitError as error:
        raise GateError(f"{card}: {error}") from error
    return len(sweep_of(process, name, TEMPERATURES, vdd, jobs)["ids"])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=PROG, description="Hold every kit card to the device gate or the pending list.")
    parser.add_argument("--models", required=True, type=Path, help="folder of process folders of CARD.json")
    parser.add_argument("--pending", required=True, type=Path, help="pending list, such as signoff/pending")
    parser.add_argument("--config", required=True, type=Path, help="configuration that make builds")
    parser.add_argument("-j", "--jobs", type=cli.positive_count,
                        help="ngspice workers for the sweeps; default QUVANA_JOBS or the usable cores")
    arguments = parser.parse_args(argv)

    try:
        jobs = spice.default_jobs() if arguments.jobs is None else arguments.jobs
        found = find_cards(arguments.models)
        listed = read_pending(arguments.pending)
        used = configured_cards(arguments.config)
    except (GateError, spice.SpiceError) as error:
        print(f"gate: failed: {error}", file=sys.stderr)
        return 1

    # Evaluate each committed card
    known = asap7.kit_cards()
    committed = {f"{path.parent.name}/{path.stem}": path for path in found}
    verdicts = {}
    for card, path in committed.items():
        if card not in known:
            verdicts[card] = Verdict(card, False, f"{path} is not a card of the kit")
            continue
        passed, figures = judge_committed(path, jobs)
        verdicts[card] = committed_verdict(card, passed, figures, card in listed, arguments.pending)

    # Sweep and list uncommitted cards
    for card in known:
        if card in committed:
            continue
        try:
            points = sweep_kit_card(card, jobs)
        except GateError as error:
            verdicts[card] = Verdict(card, False, f"not committed, and the kit card cannot be swept: {error}")
            continue
        print(f"{card}: swept {points} current points of the kit card", flush=True)
        verdicts[card] = uncommitted_verdict(card, card in listed, used.get(card, []), arguments.models,
                                             arguments.pending, arguments.config)

    # Print cards in kit order
    ordered = [verdicts[card] for card in known] + [verdicts[card] for card in committed if card not in known]
    for verdict in ordered:
        print(verdict.line(), flush=True)
    failed = [verdict.card for verdict in ordered if not verdict.passed]
    held = sum(1 for verdict in ordered if verdict.passed and verdict.card in committed)
    print(f"gate: {len(ordered) - len(failed)} of {len(ordered)} cards pass: {held} committed within a median of"
          f" {MEDIAN_LIMIT:.0%} on every unseen set with BSIM-CMG's signs of g_m and g_ds,"
          f" {len(ordered) - len(failed) - held} pending with no cell of {arguments.config}"
          + (f"; failed: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(cli.run("gate", main))
