"""Staged fit of the VS model"""

from dataclasses import dataclass, field

import lmfit
import numpy as np

from quvana.fit import errors, split
from quvana.fit.sweeps import INTRINSIC, KIT, bias_table
from quvana.model import parameters

# Early stages see every fourth fit point of each current group
EARLY_STRIDE = 4

# Trust-region settings, the same for every stage
# Scaling by the Jacobian's columns cut a 12-parameter channel stage of nmos_rvt from 1,719
# evaluations to 991, at the same cost.
SOLVER = {"ftol": 1e-8, "xtol": 1e-8, "gtol": 1e-8, "x_scale": "jac"}

# The joint refinement stops once an iteration lowers its cost by less than this share of it. Over five
# temperatures pmos_slvt at TT crept from a cost of 0.01969 to 0.01951 between evaluations 1000 and 4000,
# under 1e-4 of itself an iteration, and ran out of its budget at 1e-6.
JOINT_FTOL = 1e-4

# Stages before the temperature laws see only the kit cards' tnom
NOMINAL_TEMPERATURE = 25.0

# lmfit refuses Python keywords such as lambda as parameter names, so every name carries this prefix
PREFIX = "vs_"

# The kit cards' series resistance is symmetric (rdsmod = 0), so rd follows rs. A free rd fitted
# to V_ds >= 0 points alone ran to 2.5 ohm against 439 ohm for rs and missed the reversed points
# of nmos_rvt by 3 to 7%.
FOLLOWERS = {"rd": "rs"}

# The model meets the intrinsic sweep with rs = rd = 0
RESISTANCES = ("rs", "rd")

# Points past split.FULL_WEIGHT_REACH enter the fit at this weight, so that the fit sees where the curves
# go past the supply without trading accuracy inside it for them
PAST_SUPPLY_WEIGHT = 0.25

# Conductance signs
# A sign group holds pairs of neighbouring fit points on each forward curve where BSIM-CMG's current rises
# by more than SIGN_SHARE of the curve's largest step. Its residual grows as the model's step falls below
# SIGN_MARGIN of BSIM-CMG's, and is a smooth hinge of width SIGN_WIDTH so that the trust region keeps a
# continuous Jacobian. A fit then cannot trade a rising current for accuracy elsewhere.
# Leave out the steps where BSIM-CMG's current falls, from V_gs = 1.09 V at -40 and 0 C on the n cards at FF
# and the lvt and slvt n cards at TT. The fitted VS current keeps rising there, and a group that held those
# steps drove nmos_slvt at TT to an 81% median error and left nmos_rvt at FF unconverged after 4000
# evaluations. The safe-operation comparison still counts them.
SIGN_SHARE = 0.01
SIGN_MARGIN = 0.1
SIGN_WIDTH = 0.1
SIGN_WEIGHT = 1.0

# Leakage groups weigh this much in the joint refinement, where the gate current's dependence on the
# channel charge would otherwise let a misfit gate current pull the channel parameters
LEAKAGE_WEIGHT = 0.1

# Leakage residuals are asinh(I/SIGNED_SCALE) differences: a log ratio above the current floor that
# keeps its slope where the model's sign differs from BSIM-CMG's, as edge tunnelling does near V_gd = 0.
# A log ratio clipped at such points left the edge stage of nmos_rvt at a cost of 19.8.
SIGNED_SCALE = 0.1 * split.CURRENT_FLOOR

# Long stages print a line every so many evaluations
PROGRESS_EVERY = 250

# Evaluation budgets by count
# Over -40 to 125 C the 18 kit cards took at most 130 evaluations of cv_zero's 400, 154 of channel_low's 500,
# 99 of channel_high's 500, 72 of partition's 200, 158 of gidl's 400, 63 of gate's 200, 145 of edge's 300,
# 16 of resistance's 200, 314 of temperature's 700 and 1408 of joint's 3000, each budget at least twice the
# larger count. quvana.fit.benchmark fails budgets that could not be spent within the refit allotment at the
# measured speed.
BUDGETS = {
    "cv_zero": 400,
    "channel_low": 500,
    "channel_high": 500,
    "partition": 200,
    "gidl": 400,
    "gate": 200,
    "edge": 300,
    "resistance": 200,
    "temperature": 700,
    "joint": 3000,
}


class StageError(RuntimeError):
    """A stage that failed or did not converge within its budget."""


@dataclass(frozen=True)
class Group:
    """One residual group: a kind of data over a selection of fit points of one sweep."""

    kind: str
    sweeps: tuple[str, ...] = ()
    drains: tuple[float, ...] = ()
    region: str = "all"
    weight: float = 1.0
    source: str = INTRINSIC


@dataclass(frozen=True)
class Stage:
    name: str
    title: str
    names: tuple[str, ...]
    groups: tuple[Group, ...]
    stride: int = EARLY_STRIDE
    all_temperatures: bool = False
    ftol: float = SOLVER["ftol"]


@dataclass
class StageRecord:
    name: str
    parameters: list[str]
    points: int
    budget: int
    evaluations: int = 0
    cost_start: float = float("nan")
    cost_end: float = float("nan")
    message: str = ""
    skipped: bool = False

    def as_dict(self) -> dict:
        return dict(self.__dict__)


@dataclass
class FitResult:
    values: dict
    records: list[StageRecord] = field(default_factory=list)


# Sweeps and parameter sets of the stages
CURRENT_SWEEPS = ("idvg_low", "idvg_high", "idvd")
IDVG = ("idvg_low", "idvg_high")
CHARGE = ("cins", "cq", "vt0", "n0", "cgso", "cgdo", "cdsb")
LOW = ("vt0", "n0", "lambda", "ua", "eu")
HIGH = ("eta0", "nd", "vth", "vsat0", "beta1", "beta2")
RESISTANCE = ("rs",)
GIDL = ("agidl", "bgidl", "egidl")
PARTITION = ("theta", "thetasat", "thetabt")
GATE = ("aigc", "bigc", "cigc", "pigcd")
EDGE = ("aigsd", "bigsd", "cigsd", "vfbsd")
TEMPERATURE = ("dvtt", "vtht", "ute", "vsatt", "beta2t", "tgidl", "igt")


def above(sweeps, weight: float = 1.0, source: str = INTRINSIC) -> tuple[Group, ...]:
    """One above-threshold channel group a sweep, so that the short Id-Vg low sweep counts as much as Id-Vd."""
    return tuple(Group("ids", (name,), region="above", weight=weight, source=source) for name in sweeps)


def stage_plan(vdd: float) -> tuple[Stage, ...]:
    """The stages in order; C-V groups keep every fit point, being 26 a drain bias at one temperature.

    Every stage before the resistance stage fits the intrinsic sweep with rs = rd = 0, the resistance
    stage fits rs alone on the kit card's sweep, and the joint refinement fits both sweeps at once. BSIM-CMG's
    charges move with its internal series resistance too, by up to 40% in C_dg of nmos_rvt at TT, so the
    joint refinement fits the C-V of both sweeps.
    """
    half = round(vdd / 2, 9)
    every_cv = (0.0, half, vdd)
    below = Group("ids", CURRENT_SWEEPS, region="below")
    kit_below = Group("ids", CURRENT_SWEEPS, region="below", source=KIT)

    # GISL shares agidl, bgidl and egidl with GIDL, and BSIM-CMG's igisl is zero at every V_ds >= 0 point,
    # so only igidl enters the fit
    leakage = tuple(Group(name, CURRENT_SWEEPS, weight=LEAKAGE_WEIGHT) for name in ("igidl", "igcs", "igcd", "igs", "igd"))
    return (
        Stage("cv_zero", "C-V at V_ds = 0", CHARGE, (Group("cv", drains=(0.0,)),), stride=1),
        Stage("channel_low", "subthreshold and low V_ds", LOW,
              (Group("ids", IDVG, region="below"),) + above(("idvg_low",))),
        Stage("channel_high", "high V_ds and output", HIGH + ("vt0", "n0"),
              (below,) + above(("idvg_high", "idvd"))),
        Stage("partition", "charge partition", PARTITION, (Group("cv", drains=(half, vdd)),), stride=1),
        Stage("gidl", "GIDL", GIDL, (Group("igidl", CURRENT_SWEEPS),)),
        Stage("gate", "gate tunnelling", GATE, (Group("igcs", CURRENT_SWEEPS), Group("igcd", CURRENT_SWEEPS))),
        Stage("edge", "edge tunnelling", EDGE, (Group("igs", CURRENT_SWEEPS), Group("igd", CURRENT_SWEEPS))),
        Stage("resistance", "series resistance on the kit card", RESISTANCE, above(CURRENT_SWEEPS, source=KIT)),
        Stage("temperature", "temperature laws of eq. 12", TEMPERATURE,
              (below,) + above(CURRENT_SWEEPS) + leakage[:2], all_temperatures=True),
        Stage("joint", "joint refinement of both sweeps", (),
              (Group("cv", drains=every_cv), below) + above(CURRENT_SWEEPS) + leakage
              + (Group("cv", drains=every_cv, source=KIT), kit_below) + above(CURRENT_SWEEPS, source=KIT)
              + (Group("sign", CURRENT_SWEEPS, weight=SIGN_WEIGHT, source=KIT),),
              stride=1, all_temperatures=True, ftol=JOINT_FTOL),
    )


# Fit points
class Targets:
    """Fit points of one sweep in the model's terms, with the reference values and threshold regions.

    The V_T lines that sort points by region come from the fit points alone, so that no unseen point
    changes the fit.
    """

    def __init__(self, sweep: dict, source: str):
        self.source = source
        self.polarity = int(sweep["polarity"])
        self.vdd = float(sweep["vdd"])
        fit, _ = split.current_masks(sweep, source)
        cv_fit, _ = split.capacitance_masks(sweep, source)
        self.temperatures = tuple(float(t) for t in np.unique(sweep["temperature"][fit]))
        if NOMINAL_TEMPERATURE not in self.temperatures:
            raise StageError(f"{source}: no fit points at {NOMINAL_TEMPERATURE:g} C, where the first stages fit")

        # Keep the fit points
        self.current = {key: np.asarray(sweep[key])[fit] for key in
                        ("sweep", "index", "temperature", "vgs", "vds", "ids", *errors.CURRENT_NAMES)}
        lines = errors.threshold_lines(self.current, source)
        self.lines = lines
        self.current["overdrive"] = errors.overdrive(lines, self.current["temperature"], self.current["vgs"], self.current["vds"])
        self.capacitance = {key: np.asarray(sweep[key])[cv_fit] for key in
                            ("cv_index", "cv_temperature", "cv_vgs", "cv_vds", *errors.CAPACITANCES)}

    def current_rows(self, group: Group, stride: int) -> np.ndarray:
        """Row numbers of a current group's points, every stride-th one."""
        chosen = np.isin(self.current["sweep"], group.sweeps) & split.above_floor(self.current[group.kind], group.kind)
        chosen &= self.current["vds"] > 0
        if group.region == "below":
            chosen &= self.current["overdrive"] <= 0
        elif group.region == "above":
            chosen &= self.current["overdrive"] > 0
        return np.nonzero(chosen)[0][::stride]

    def capacitance_rows(self, group: Group, stride: int) -> np.ndarray:
        chosen = np.zeros(len(self.capacitance["cv_vds"]), dtype=bool)
        for drain in group.drains:
            chosen |= np.abs(self.capacitance["cv_vds"] - drain) < errors.MATCH
        return np.nonzero(chosen)[0][::stride]

    def sign_pairs(self, group: Group) -> tuple[np.ndarray, np.ndarray]:
        """Row numbers of neighbouring fit points on each forward curve whose reference step counts."""
        current = self.current
        axes = {sweep.name: sweep.axis for sweep in bias_table(self.vdd)}
        first, second = [], []
        for name in group.sweeps:
            axis = axes[name]
            held = "vgs" if axis == "vds" else "vds"
            on_sweep = (current["sweep"] == name) & (current["vds"] >= 0)
            for temperature in np.unique(current["temperature"][on_sweep]):
                for level in errors.levels(current[held][on_sweep & (current["temperature"] == temperature)]):
                    curve = np.nonzero(on_sweep & (current["temperature"] == temperature)
                                       & (np.abs(current[held] - level) < errors.MATCH))[0]
                    curve = curve[np.argsort(current[axis][curve])]
                    steps = np.diff(current["ids"][curve])
                    if len(steps) == 0:
                        continue
                    counted = steps > SIGN_SHARE * np.max(np.abs(steps))
                    first.extend(curve[:-1][counted])
                    second.extend(curve[1:][counted])
        return np.array(first, dtype=int), np.array(second, dtype=int)

    def current_weights(self, rows: np.ndarray) -> np.ndarray:
        """Weight of each current point: PAST_SUPPLY_WEIGHT past the full-weight reach, 1 inside it."""
        inside = split.within_full_weight(self.current["vgs"][rows], self.current["vds"][rows])
        return np.where(inside, 1.0, PAST_SUPPLY_WEIGHT)


class CardTargets:
    """Fit points of a card's two sweeps: the kit card and its intrinsic copy."""

    def __init__(self, sweeps: dict[str, dict], card: str):
        missing = [name for name in (INTRINSIC, KIT) if name not in sweeps]
        if missing:
            raise StageError(f"{card}: no {' or '.join(missing)} sweep to fit")
        self.card = card
        self.sweeps = {name: Targets(sweeps[name], f"{card} {name} sweep") for name in (INTRINSIC, KIT)}
        first, second = self.sweeps[INTRINSIC], self.sweeps[KIT]
        if (first.polarity, first.vdd, first.temperatures) != (second.polarity, second.vdd, second.temperatures):
            raise StageError(f"{card}: the intrinsic and kit sweeps differ in polarity, supply or temperatures")
        self.polarity = first.polarity
        self.vdd = first.vdd
        self.temperatures = first.temperatures


def model_values_of(values: dict, source: str) -> dict:
    """The values a sweep is met with: rs = rd = 0 on the intrinsic sweep."""
    if source == INTRINSIC:
        return dict(values, **{name: 0.0 for name in RESISTANCES})
    return values


class Residual:
    """Weighted residual vector of a stage over its fixed selection of points."""

    def __init__(self, targets: CardTargets, stage: Stage, temperatures: tuple[float, ...]):
        self.targets = targets
        self.groups = []
        self.pairs = {}
        stride = stage.stride
        for group in stage.groups:
            sweep = targets.sweeps[group.source]
            if group.kind == "cv":
                rows = sweep.capacitance_rows(group, stride)
                rows = rows[np.isin(sweep.capacitance["cv_temperature"][rows], temperatures)]
            elif group.kind == "sign":
                first, second = sweep.sign_pairs(group)
                kept = np.isin(sweep.current["temperature"][first], temperatures)
                self.pairs[id(group)] = (first[kept], second[kept])
                rows = np.unique(np.concatenate([first[kept], second[kept]]))
            else:
                rows = sweep.current_rows(group, stride)
                rows = rows[np.isin(sweep.current["temperature"][rows], temperatures)]
            if len(rows) == 0:
                raise StageError(f"{sweep.source}: stage {stage.name} has no {group.kind} points ({group.region})")
            self.groups.append((group, rows))

        # Evaluate each bias point of a sweep once, however many groups hold it
        self.current_rows = {}
        self.cv_rows = {}
        for source in targets.sweeps:
            current_rows = [rows for group, rows in self.groups if group.kind != "cv" and group.source == source]
            cv_rows = [rows for group, rows in self.groups if group.kind == "cv" and group.source == source]
            if current_rows or cv_rows:
                self.current_rows[source] = np.unique(np.concatenate(current_rows)) if current_rows else np.array([], dtype=int)
                self.cv_rows[source] = np.unique(np.concatenate(cv_rows)) if cv_rows else np.array([], dtype=int)
        self.points = sum(len(rows) for rows in self.current_rows.values()) + sum(len(rows) for rows in self.cv_rows.values())

    def model(self, values: dict, source: str) -> tuple[dict, dict]:
        sweep = self.targets.sweeps[source]
        current_rows = self.current_rows[source]
        cv_rows = self.cv_rows[source]
        current = tuple(sweep.current[key][current_rows] for key in ("vgs", "vds", "temperature"))
        capacitance = tuple(sweep.capacitance[key][cv_rows] for key in ("cv_vgs", "cv_vds", "cv_temperature"))
        return errors.model_values(model_values_of(values, source), current, capacitance, sweep.polarity)

    def __call__(self, values: dict) -> np.ndarray:
        modelled = {source: self.model(values, source) for source in self.current_rows}
        pieces = []
        for group, rows in self.groups:
            sweep = self.targets.sweeps[group.source]
            currents, capacitances = modelled[group.source]
            if group.kind == "cv":
                position = np.searchsorted(self.cv_rows[group.source], rows)
                parts = [
                    errors.relative(capacitances[name][position], sweep.capacitance[name][rows])
                    for name in errors.CAPACITANCES
                ]
                piece = np.concatenate(parts)
            elif group.kind == "sign":
                first, second = self.pairs[id(group)]
                model_step = (currents["ids"][np.searchsorted(self.current_rows[group.source], second)]
                              - currents["ids"][np.searchsorted(self.current_rows[group.source], first)])
                reference_step = sweep.current["ids"][second] - sweep.current["ids"][first]
                agreement = np.sign(reference_step) * model_step / np.abs(reference_step)
                shortfall = (SIGN_MARGIN - agreement) / SIGN_WIDTH
                hinge = SIGN_WIDTH * (np.maximum(shortfall, 0.0) + np.log1p(np.exp(-np.abs(shortfall))))
                pieces.append(group.weight * hinge)
                continue
            else:
                position = np.searchsorted(self.current_rows[group.source], rows)
                if group.kind != "ids":
                    form = "signed"
                elif group.region == "below":
                    form = "log"
                else:
                    form = "relative"
                piece = current_residual(currents[group.kind][position], sweep.current[group.kind][rows], form)
                piece = piece * sweep.current_weights(rows)

            # Weight each group by its size, so that a group's mean square counts
            pieces.append(piece * group.weight / np.sqrt(len(piece)))
        return np.concatenate(pieces)


def current_residual(model, reference, form: str) -> np.ndarray:
    """Relative error, log ratio, or a signed log for leakage currents that change sign across the sweep."""
    model = np.asarray(model)
    reference = np.asarray(reference)
    if form == "relative":
        return model / reference - 1.0
    if form == "log":
        return np.log(np.maximum(model / reference, 1e-30))
    if form == "signed":
        return np.arcsinh(model / SIGNED_SCALE) - np.arcsinh(reference / SIGNED_SCALE)
    raise ValueError(f"unknown residual form {form!r}")


# Parameter scaling
def scale_of(name: str) -> float:
    """Typical size of a parameter: its default, or its largest bound where the default is zero."""
    entry = parameters.parameter(name)
    if entry.default != 0.0:
        return abs(entry.default)
    return max(abs(entry.lower), abs(entry.upper))


def to_lmfit(values: dict, names, limits: dict | None = None) -> lmfit.Parameters:
    """Free parameters as multiples of their typical size, bounded by the table or by tighter limits."""
    limits = limits or {}
    result = lmfit.Parameters()
    for name in names:
        lower, upper = limits.get(name, parameters.bounds(name))
        scale = scale_of(name)
        result.add(PREFIX + name, value=values[name] / scale, min=lower / scale, max=upper / scale)
    return result


def from_lmfit(values: dict, fitted: lmfit.Parameters, names, limits: dict | None = None) -> dict:
    limits = limits or {}
    updated = dict(values)
    for name in names:
        lower, upper = limits.get(name, parameters.bounds(name))
        value = fitted[PREFIX + name].value * scale_of(name)
        updated[name] = float(min(max(value, lower), upper))
    for follower, leader in FOLLOWERS.items():
        updated[follower] = updated[leader]
    return updated


# Stages
def run_stage(stage: Stage, values: dict, targets: CardTargets, budget: int, card: str, log=print,
              limits: dict | None = None) -> tuple[dict, StageRecord]:
    """One trust-region least-squares stage; no convergence within the budget raises StageError."""
    names = stage.names
    for name in names:
        if not parameters.parameter(name).fitted:
            raise StageError(f"{card}: stage {stage.name} frees {name}, which the table holds fixed")
    temperatures = targets.temperatures if stage.all_temperatures else (NOMINAL_TEMPERATURE,)
    residual = Residual(targets, stage, temperatures)
    record = StageRecord(stage.name, list(names), residual.points, budget)

    # Start from the values so far
    start = residual(values)
    if not np.all(np.isfinite(start)):
        raise StageError(f"{card}: stage {stage.name} starts from a non-finite residual")
    record.cost_start = float(0.5 * np.sum(start**2))
    log(f"{card}: stage {stage.name} ({stage.title}): {len(names)} parameters, {residual.points} points,"
        f" budget {budget}, cost {record.cost_start:.4g}")

    def objective(fitted):
        return residual(from_lmfit(values, fitted, names, limits))

    def progress(fitted, evaluation, residual_vector):
        if evaluation % PROGRESS_EVERY == 0:
            log(f"{card}: stage {stage.name}: {evaluation} evaluations, cost {0.5 * np.sum(residual_vector**2):.4g}")

    minimizer = lmfit.Minimizer(objective, to_lmfit(values, names, limits), max_nfev=budget, nan_policy="raise",
                                iter_cb=progress)
    try:
        outcome = minimizer.minimize(method="least_squares", **dict(SOLVER, ftol=stage.ftol))
    except ValueError as error:
        raise StageError(f"{card}: stage {stage.name} failed: {error}") from error

    # Fail a stage that ran out of its budget
    record.evaluations = int(outcome.nfev)
    record.message = str(outcome.message)
    if outcome.aborted or not outcome.success or getattr(outcome, "status", 0) <= 0:
        raise StageError(
            f"{card}: stage {stage.name} did not converge within {budget} evaluations ({outcome.message})"
        )
    fitted_values = from_lmfit(values, outcome.params, names, limits)
    final = residual(fitted_values)
    record.cost_end = float(0.5 * np.sum(final**2))
    log(f"{card}: stage {stage.name} converged after {record.evaluations} evaluations, cost {record.cost_end:.4g}")
    return fitted_values, record


def check_plan(plan: tuple[Stage, ...]) -> None:
    """Every fitted parameter of the table is freed by a stage or follows one that is."""
    freed = {name for stage in plan for name in stage.names} | set(FOLLOWERS)
    missing = [name for name in parameters.fitted_names() if name not in freed]
    if missing:
        raise StageError(f"no stage before the joint refinement frees the fitted parameter(s) {', '.join(missing)}")


def joint_names(skipped_stages: set[str]) -> tuple[str, ...]:
    """Every fitted parameter except those of skipped stages."""
    held = set()
    if "temperature" in skipped_stages:
        held.update(TEMPERATURE)
    return tuple(name for name in parameters.fitted_names() if name not in held and name not in FOLLOWERS)


def skipped(stage: Stage, targets: CardTargets) -> bool:
    """The temperature laws need more than one temperature."""
    return stage.name == "temperature" and len(targets.temperatures) < 2


# Series resistance points
# The external-equivalent resistance is measured on the kit sweep's strong-inversion fit points at the
# nominal temperature with V_ds from 0.05 V to VDD and V_gs up to VDD, where the cells work.
RESISTANCE_LEAST_DRAIN = 0.05


def resistance_points(targets: CardTargets) -> dict[str, np.ndarray]:
    """Bias and current of the kit sweep's fit points on which the series resistance is measured."""
    sweep = targets.sweeps[KIT]
    current = sweep.current
    chosen = (
        np.isin(current["sweep"], CURRENT_SWEEPS)
        & (current["temperature"] == NOMINAL_TEMPERATURE)
        & (current["overdrive"] > errors.STRONG_INVERSION)
        & (current["vds"] >= RESISTANCE_LEAST_DRAIN - errors.MATCH)
        & (current["vds"] <= targets.vdd + errors.MATCH)
        & (current["vgs"] <= targets.vdd + errors.MATCH)
        & split.above_floor(current["ids"], "ids")
    )
    if not chosen.any():
        raise StageError(f"{sweep.source}: no strong-inversion fit point at {NOMINAL_TEMPERATURE:g} C"
                         " on which to measure the series resistance")
    return {key: current[key][chosen] for key in ("vgs", "vds", "ids")}


def resistance_limits(resistance: tuple[float, float], card: str) -> dict:
    """rs between the least and greatest external-equivalent resistance measured on the card."""
    lower, upper = resistance
    table_lower, table_upper = parameters.bounds("rs")
    if not (table_lower <= lower < upper <= table_upper):
        raise StageError(f"{card}: measured series resistance {lower:g} to {upper:g} ohm is not a range inside"
                         f" the table's {table_lower:g} to {table_upper:g} ohm")
    return {"rs": (lower, upper)}


def fit_card(sweeps: dict[str, dict], card: str, resistance: tuple[float, float], budgets: dict | None = None,
             log=print) -> FitResult:
    """Fit one card through every stage, starting from the table's defaults."""
    budgets = dict(BUDGETS if budgets is None else budgets)
    targets = CardTargets(sweeps, card)
    limits = resistance_limits(resistance, card)
    values = parameters.defaults()
    result = FitResult(values)
    held = set()
    plan = stage_plan(targets.vdd)
    check_plan(plan)

    for stage in plan:
        budget = budgets[stage.name]

        # Skip the temperature laws at a single temperature
        if skipped(stage, targets):
            log(f"{card}: stage {stage.name} skipped: one temperature swept"
                f" ({targets.temperatures[0]:g} C), {', '.join(stage.names)} held at their table defaults")
            held.add(stage.name)
            result.records.append(StageRecord(stage.name, list(stage.names), 0, budget, message="skipped", skipped=True))
            continue

        # Start the series resistance at the middle of its measured range
        if stage.name == "resistance":
            values = dict(values, **{name: 0.5 * sum(resistance) for name in RESISTANCES})

        if stage.name == "joint":
            stage = Stage(stage.name, stage.title, joint_names(held), stage.groups, stage.stride, stage.all_temperatures,
                          stage.ftol)
        values, record = run_stage(stage, values, targets, budget, card, log, limits)
        result.records.append(record)

    result.values = values
    return result


# Parameters near a bound
# A parameter within this share of its range from a bound is listed. One on its bound is stepped inward by
# the same share of its range, and one inside it is moved halfway to the bound; the joint cost's change
# says whether the bound holds the data back.
NEAR_BOUND = 0.01
ON_BOUND = 1e-9


def near_bounds(sweeps: dict[str, dict], card: str, values: dict, limits: dict, records: list[StageRecord]) -> list[dict]:
    """Every fitted parameter within 1% of its range from a bound, with the joint cost's change under a trial step."""
    targets = CardTargets(sweeps, card)
    held = {record.name for record in records if record.skipped}
    joint = next(stage for stage in stage_plan(targets.vdd) if stage.name == "joint")
    residual = Residual(targets, joint, targets.temperatures)

    def cost(trial):
        for follower, leader in FOLLOWERS.items():
            trial[follower] = trial[leader]
        return float(0.5 * np.sum(residual(trial) ** 2))

    base = cost(dict(values))
    found = []
    for name in joint_names(held):
        lower, upper = limits.get(name, parameters.bounds(name))
        span = upper - lower
        value = values[name]
        for side, bound, inward in (("lower", lower, 1.0), ("upper", upper, -1.0)):
            distance = abs(value - bound)
            if distance > NEAR_BOUND * span:
                continue
            on_bound = distance <= ON_BOUND * span
            trial = value + inward * NEAR_BOUND * span if on_bound else value - inward * 0.5 * distance
            found.append({"name": name, "side": side, "value": value, "bound": bound, "share": distance / span,
                          "on_bound": on_bound, "trial": trial, "cost": base,
                          "cost_trial": cost(dict(values, **{name: trial}))})
    return found


def holds_back(entry: dict) -> bool:
    """The data push the parameter against its bound."""
    change = entry["cost_trial"] - entry["cost"]
    return change > 0 if entry["on_bound"] else change < 0


def describe_near(entry: dict) -> str:
    cost = f"changes the joint cost from {entry['cost']:.6g} to {entry['cost_trial']:.6g}"
    if entry["on_bound"]:
        where = f"{entry['name']} = {entry['value']:.4g} is on its {entry['side']} bound"
        trial = f"a step of {NEAR_BOUND:.0%} of the range inward {cost}"
        verdict = "the bound holds it back" if holds_back(entry) else "the bound holds nothing back"
    else:
        where = (f"{entry['name']} = {entry['value']:.4g} is {entry['share']:.2%} of its range inside its"
                 f" {entry['side']} bound {entry['bound']:.4g}")
        trial = f"halving that distance {cost}"
        verdict = "the data pull it toward the bound" if holds_back(entry) else "it sits at a minimum inside the bound"
    return f"{where}; {trial}, so {verdict}"
