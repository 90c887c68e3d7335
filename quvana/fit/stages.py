"""Staged fit of the VS model"""

from dataclasses import dataclass, field

import math

import lmfit
import numpy as np

from quvana.fit import errors, identify, split, threshold_voltage
from quvana.fit.sweeps import INTRINSIC, KIT, LEVEL_MATCH, bias_table, levels
from quvana.model import parameters

# Early stages see every fourth fit point of each current group
EARLY_STRIDE = 4

# Trust-region settings, the same for every stage
# Scaling by the Jacobian's columns cut a 12-parameter channel stage of nmos_rvt from 1,719
# evaluations to 991, at the same cost.
SOLVER = {"ftol": 1e-8, "xtol": 1e-8, "gtol": 1e-8, "x_scale": "jac"}

# The joint refinement stops on the parameter step alone, at the solver's xtol. Stopped on a cost change of
# 1e-4 of itself, a refit of TT/pmos_rvt from currents scaled by 1 + 1e-12 moved 7 of its parameters by more
# than 1%. Stopped on the step, its cost fell from 0.00682 to 0.00610 over 4393 evaluations and the same refit
# moved none but nd, which the multiplier rule now fixes at zero.
JOINT_FTOL = None

# The channel stages stop once an iteration lowers their cost by less than this share of it. They only start
# the joint refinement, and at 1e-8 the low-V_ds stage of pmos_rvt at TT crept past 1500 evaluations with
# ud and lambda trading along a shallow valley.
CHANNEL_FTOL = 1e-6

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
# A sign group holds pairs of neighbouring fit points on each forward curve where BSIM-CMG's current changes
# by more than SIGN_SHARE of the curve's largest step, rising or falling. Its residual grows as the model's
# step, taken in the sense of BSIM-CMG's, falls below SIGN_MARGIN of BSIM-CMG's, and is a smooth hinge of
# width SIGN_WIDTH so that the trust region keeps a continuous Jacobian. A fit then cannot trade the sense of
# a step for accuracy elsewhere. The falling steps lie above V_gs = 1.09 V at -40 and 0 C on the n cards, and
# the model follows them through ua, eu and ptwg together.
SIGN_SHARE = 0.01
SIGN_MARGIN = 0.1
SIGN_WIDTH = 0.1
SIGN_WEIGHT = 1.0

# Switching current
# The joint refinement fits the kit card's Id-Vg curves at high V_ds from threshold up to VDD a second time, at
# this weight, because a cell switches there on the kit card's own resistance. The intrinsic copy pulls the shared
# parameters the other way, since no external rs and rd divide the current as BSIM-CMG's internal resistance does,
# and without this group TT/nmos_slvt ended 4% to 5% below BSIM-CMG from V_gs = 0.25 to 0.45 V at V_ds = 0.7 V.
SWITCHING_WEIGHT = 2.0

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
# In make fit at 21:15 UTC on 2026-12-20 the 18 kit cards took at most 105 evaluations of cv_zero, 1119 of
# channel_low, 675 of channel_high, 82 of partition, 87 of gidl, 58 of gate, 130 of edge, 14 of resistance and
# 356 of temperature, and each of those budgets is at least twice that count. A joint refinement, stopped on the
# parameter step, took at most 11017 of its 25000 (FF/pmos_rvt). A joint refinement that runs again after fixing
# a multiplier at zero gets the budget again. quvana.fit.benchmark fails budgets that could not be spent within
# the refit allotment at the measured speed.
BUDGETS = {
    "cv_zero": 400,
    "channel_low": 2400,
    "channel_high": 1500,
    "partition": 200,
    "gidl": 400,
    "gate": 200,
    "edge": 300,
    "resistance": 200,
    "temperature": 900,
    "joint": 25000,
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
    ftol: float | None = SOLVER["ftol"]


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
    fixed: list[str] = field(default_factory=list)

    def as_dict(self) -> dict:
        return dict(self.__dict__)


@dataclass
class FitResult:
    values: dict
    records: list[StageRecord] = field(default_factory=list)
    fixed: tuple[str, ...] = ()
    identified: identify.Identified | None = None


# Sweeps and parameter sets of the stages
CURRENT_SWEEPS = ("idvg_low", "idvg_high", "idvd")
IDVG = ("idvg_low", "idvg_high")
CHARGE = ("cq", "vt0", "n0", "cgso", "cgdo", "cdsb")
LOW = ("vt0", "n0", "lambda", "ua", "eu", "ud", "ucs")
HIGH = ("eta0", "nd", "vth", "vsat0", "beta1", "beta2", "ptwg")
RESISTANCE = ("rs",)
GIDL = ("agidl", "bgidl", "egidl")
PARTITION = ("theta", "thetasat", "thetabt")
GATE_TUNNELLING = ("aigc", "bigc", "cigc", "pigcd")
EDGE_TUNNELLING = ("aigsd", "bigsd", "cigsd", "vfbsd")
TEMPERATURE = ("dvtt", "vtht", "ute", "vsatt", "ptwgt", "tgidl", "igt")


def above(sweeps, weight: float = 1.0, source: str = INTRINSIC) -> tuple[Group, ...]:
    """One above-threshold channel group a sweep, so that the short Id-Vg low sweep counts as much as Id-Vd."""
    return tuple(Group("ids", (name,), region="above", weight=weight, source=source) for name in sweeps)


def stage_plan(vdd: float) -> tuple[Stage, ...]:
    """The stages in order; C-V groups keep every fit point, being 26 a drain bias at one temperature.

    The GIDL stage keeps every fit point too: BSIM-CMG's GIDL of the p cards passes the 1e-15 A floor on
    only 7 to 9 points at 25 C, and every fourth of them left pmos_slvt at SS fitting three parameters to two.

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
              (Group("ids", IDVG, region="below"),) + above(("idvg_low",)), ftol=CHANNEL_FTOL),
        Stage("channel_high", "high V_ds and output", HIGH + ("vt0", "n0"),
              (below,) + above(("idvg_high", "idvd")), ftol=CHANNEL_FTOL),
        Stage("partition", "charge partition", PARTITION, (Group("cv", drains=(half, vdd)),), stride=1),
        Stage("gidl", "GIDL", GIDL, (Group("igidl", CURRENT_SWEEPS),), stride=1),
        Stage("gate", "gate tunnelling", GATE_TUNNELLING, (Group("igcs", CURRENT_SWEEPS), Group("igcd", CURRENT_SWEEPS))),
        Stage("edge", "edge tunnelling", EDGE_TUNNELLING, (Group("igs", CURRENT_SWEEPS), Group("igd", CURRENT_SWEEPS))),
        Stage("resistance", "series resistance on the kit card", RESISTANCE, above(CURRENT_SWEEPS, source=KIT)),
        Stage("temperature", "temperature laws of eq. 12", TEMPERATURE,
              (below,) + above(CURRENT_SWEEPS) + leakage[:2], all_temperatures=True),
        Stage("joint", "joint refinement of both sweeps", (),
              (Group("cv", drains=every_cv), below) + above(CURRENT_SWEEPS) + leakage
              + (Group("cv", drains=every_cv, source=KIT), kit_below) + above(CURRENT_SWEEPS, source=KIT)
              + (Group("ids", ("idvg_high",), region="switching", weight=SWITCHING_WEIGHT, source=KIT),
                 Group("sign", CURRENT_SWEEPS, weight=SIGN_WEIGHT, source=KIT)),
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
        lines = threshold_voltage.threshold_lines(self.current, source)
        self.lines = lines
        self.current["overdrive"] = threshold_voltage.overdrive(lines, self.current["temperature"], self.current["vgs"], self.current["vds"])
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
        elif group.region == "switching":
            chosen &= (self.current["overdrive"] > 0) & (self.current["vgs"] <= self.vdd + LEVEL_MATCH)
        return np.nonzero(chosen)[0][::stride]

    def capacitance_rows(self, group: Group, stride: int) -> np.ndarray:
        chosen = np.zeros(len(self.capacitance["cv_vds"]), dtype=bool)
        for drain in group.drains:
            chosen |= np.abs(self.capacitance["cv_vds"] - drain) < LEVEL_MATCH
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
                for level in levels(current[held][on_sweep & (current["temperature"] == temperature)]):
                    curve = np.nonzero(on_sweep & (current["temperature"] == temperature)
                                       & (np.abs(current[held] - level) < LEVEL_MATCH))[0]
                    curve = curve[np.argsort(current[axis][curve])]
                    steps = np.diff(current["ids"][curve])
                    if len(steps) == 0:
                        continue
                    counted = np.abs(steps) > SIGN_SHARE * np.max(np.abs(steps))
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


# Fit variables
# The fit varies mu0's temperature exponent m = vtht + ute - 1 in place of ute and writes ute back. mu0
# sees only that sum, so ute and vtht correlated at -0.99 when both were free. A logarithmic parameter is
# varied as its natural logarithm.
def logarithmic(name: str) -> bool:
    return name != "ute" and parameters.parameter(name).logarithmic


def variable_value(values: dict, name: str) -> float:
    """The value the fit varies for a table parameter."""
    if name == "ute":
        return parameters.mobility_exponent(values)
    return math.log(values[name]) if logarithmic(name) else values[name]


def variable_bounds(name: str) -> tuple[float, float]:
    if name == "ute":
        return parameters.MOBILITY_EXPONENT
    lower, upper = parameters.bounds(name)
    return (math.log(lower), math.log(upper)) if logarithmic(name) else (lower, upper)


def with_variables(values: dict, variables: dict) -> dict:
    """Values with the fit variables set, ute written back from mu0's exponent, and the followers tied."""
    updated = dict(values)
    for name, value in variables.items():
        if name != "ute":
            updated[name] = math.exp(value) if logarithmic(name) else float(value)
    if "ute" in variables:
        updated["ute"] = parameters.ute_of(float(variables["ute"]), updated["vtht"])
    for follower, leader in FOLLOWERS.items():
        updated[follower] = updated[leader]
    return updated


# Parameter scaling
def scale_of(name: str) -> float:
    """Typical size of a fit variable: the table default, or the largest bound where that is zero."""
    lower, upper = variable_bounds(name)
    typical = variable_value(parameters.defaults(), name)
    if typical != 0.0:
        return abs(typical)
    return max(abs(lower), abs(upper))


def to_lmfit(values: dict, names) -> lmfit.Parameters:
    """Free parameters as multiples of their typical size, bounded by the table."""
    result = lmfit.Parameters()
    for name in names:
        lower, upper = variable_bounds(name)
        scale = scale_of(name)
        result.add(PREFIX + name, value=variable_value(values, name) / scale, min=lower / scale, max=upper / scale)
    return result


def from_lmfit(values: dict, fitted: lmfit.Parameters, names) -> dict:
    variables = {}
    for name in names:
        lower, upper = variable_bounds(name)
        value = fitted[PREFIX + name].value * scale_of(name)
        variables[name] = min(max(value, lower), upper)
    updated = with_variables(values, variables)

    # Hold exponentials inside the table's bounds, which the last bit of exp(log(x)) may cross
    for name in names:
        if logarithmic(name):
            lower, upper = parameters.bounds(name)
            updated[name] = min(max(updated[name], lower), upper)
    return updated


# Stages
def run_stage(stage: Stage, values: dict, targets: CardTargets, budget: int, card: str,
              log=print) -> tuple[dict, StageRecord]:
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
        return residual(from_lmfit(values, fitted, names))

    def progress(fitted, evaluation, residual_vector):
        if evaluation % PROGRESS_EVERY == 0:
            log(f"{card}: stage {stage.name}: {evaluation} evaluations, cost {0.5 * np.sum(residual_vector**2):.4g}")

    minimizer = lmfit.Minimizer(objective, to_lmfit(values, names), max_nfev=budget, nan_policy="raise",
                                iter_cb=progress)
    try:
        # Switch off the cost and gradient tests together, so that only the step stops the stage
        settings = dict(SOLVER, ftol=stage.ftol) if stage.ftol is not None else dict(SOLVER, ftol=None, gtol=None)
        outcome = minimizer.minimize(method="least_squares", **settings)
    except ValueError as error:
        raise StageError(f"{card}: stage {stage.name} failed: {error}") from error

    # Fail a stage that ran out of its budget
    record.evaluations = int(outcome.nfev)
    record.message = str(outcome.message)
    if outcome.aborted or not outcome.success or getattr(outcome, "status", 0) <= 0:
        raise StageError(
            f"{card}: stage {stage.name} did not converge within {budget} evaluations ({outcome.message})"
        )
    fitted_values = from_lmfit(values, outcome.params, names)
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


def joint_names(skipped_stages: set[str], fixed_multipliers=()) -> tuple[str, ...]:
    """Every fitted parameter except those of skipped stages, multipliers held at zero and what acts through them."""
    held = set(fixed_multipliers) | set(parameters.silenced(fixed_multipliers))
    if "temperature" in skipped_stages:
        held.update(TEMPERATURE)
    return tuple(name for name in parameters.fitted_names() if name not in held and name not in FOLLOWERS)


# A value within this share of its range from a bound lies on it
ON_BOUND = 1e-9

# Multipliers at zero
# A multiplier within this share of its range from zero is fixed at zero, with every parameter that acts only
# through it fixed at its table default, and the joint refinement runs again. Such a parameter has a zero
# Jacobian column, and a multiplier 1e-9 off zero in one run and on it in the next would change the fitted set.
# The lone terms marked vanishing in the table are held the same way. In refits from currents scaled by
# 1 + 1e-12, nd of TT/pmos_rvt at 0.4% of its range moved by 1.45% at the same joint cost to seven digits,
# and thetasat of TT/nmos_rvt at 0.24% by 1.07%.
VANISHING_SHARE = 0.01

# Hold ua to the snap of a value on its bound instead. Its term ua*x^eu has x = q/(0.0259 V*C_eff) past 30
# at full drive, so on the n cards ua = 0.031 with eu = 1.45, 0.6% of its range, moves the channel current
# by up to 13%. Fixed at zero by the 1% rule, it raised the joint cost of TT/nmos_rvt from 0.0056 to 0.0101
# and left nmos_slvt no term with which to follow BSIM-CMG's falling current at -40 C.
VANISHING_SHARES = {"ua": ON_BOUND}


def vanishing(values: dict, names) -> tuple[str, ...]:
    """The free multipliers and vanishing terms within VANISHING_SHARE of their range from zero."""
    found = []
    for name in parameters.vanishable():
        if name not in names:
            continue
        lower, upper = variable_bounds(name)
        if abs(values[name]) <= VANISHING_SHARES.get(name, VANISHING_SHARE) * (upper - lower):
            found.append(name)
    return tuple(found)


def hold_multipliers(values: dict, fixed_multipliers) -> dict:
    """Values with the multipliers at zero and what acts only through them at the table's defaults."""
    defaults = parameters.defaults()
    held = dict(values, **{name: 0.0 for name in fixed_multipliers})
    held.update({name: defaults[name] for name in parameters.silenced(fixed_multipliers)})
    return held


def refine(stage: Stage, values: dict, targets: CardTargets, budget: int, card: str, log,
           skipped_stages: set[str]) -> tuple[dict, list[StageRecord], tuple[str, ...]]:
    """The joint refinement, run again with each multiplier that ends near zero fixed there."""
    fixed = ()
    records = []
    while True:
        names = joint_names(skipped_stages, fixed)
        joint = Stage(stage.name, stage.title, names, stage.groups, stage.stride, stage.all_temperatures, stage.ftol)
        values, record = run_stage(joint, values, targets, budget, card, log)
        record.fixed = list(fixed)
        records.append(record)

        # Fix the multipliers that ended near zero
        found = vanishing(values, names)
        if not found:
            return values, records, fixed
        fixed = fixed + found
        silenced = parameters.silenced(fixed)
        log(f"{card}: {', '.join(found)} within {VANISHING_SHARE:.0%} of the range from zero; fixing"
            f" {', '.join(fixed)} at zero and {', '.join(silenced) or 'nothing'} at the table defaults")
        values = hold_multipliers(values, fixed)


def skipped(stage: Stage, targets: CardTargets) -> bool:
    """The temperature laws need more than one temperature."""
    return stage.name == "temperature" and len(targets.temperatures) < 2


def start_values(geometry: dict, card: str) -> dict:
    """The table's defaults with the kit card's geometry, which every card must give whole."""
    missing = [name for name in parameters.GEOMETRY if name not in geometry]
    stray = sorted(set(geometry) - set(parameters.GEOMETRY))
    if missing or stray:
        raise StageError(f"{card}: card geometry lacks {', '.join(missing) or 'nothing'} and has stray"
                         f" {', '.join(stray) or 'nothing'}")
    try:
        return parameters.check(geometry, f"{card} geometry")
    except parameters.ParameterError as error:
        raise StageError(str(error)) from error


def fit_card(sweeps: dict[str, dict], card: str, resistance: float, geometry: dict, budgets: dict | None = None,
             log=print) -> FitResult:
    """Fit one card through every stage from the table's defaults and the card's geometry, then judge its Jacobian.

    The resistance stage starts from the kit card's own resistance a side.
    """
    budgets = dict(BUDGETS if budgets is None else budgets)
    targets = CardTargets(sweeps, card)
    values = start_values(geometry, card)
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

        # Start the series resistance at the kit card's own
        if stage.name == "resistance":
            values = dict(values, **{name: resistance for name in RESISTANCES})

        if stage.name == "joint":
            values, records, result.fixed = refine(stage, values, targets, budget, card, log, held)
            result.records.extend(records)
            names = joint_names(held, result.fixed)
            result.identified = identified(values, targets, stage, names)
            log(f"{card}: {describe_identified(result.identified)}")
            if not result.identified.passed:
                raise StageError(f"{card}: the sweeps do not determine every free parameter:"
                                 f" {'; '.join(result.identified.problems)}")
            for line in result.identified.wide + result.identified.correlated:
                log(f"{card}: {line}")
            continue
        values, record = run_stage(stage, values, targets, budget, card, log)
        result.records.append(record)

    result.values = values
    return result


# Free parameters determined by the data
def identified(values: dict, targets: CardTargets, joint: Stage, names) -> identify.Identified:
    """Standard errors and correlations of the free fit variables from the joint refinement's Jacobian."""
    residual = Residual(targets, joint, targets.temperatures)
    bounds = [variable_bounds(name) for name in names]
    start = np.array([variable_value(values, name) for name in names])

    def of(variables):
        return residual(with_variables(values, dict(zip(names, variables))))

    try:
        return identify.identify(of, names, start, np.array([bound[0] for bound in bounds]),
                                 np.array([bound[1] for bound in bounds]))
    except identify.IdentifyError as error:
        raise StageError(f"{targets.card}: the Jacobian of the joint refinement cannot be judged: {error}") from error


def share_of_range(result: identify.Identified, name: str) -> float:
    lower, upper = variable_bounds(name)
    return result.standard_errors[name] / (upper - lower)


def describe_identified(result: identify.Identified) -> str:
    if not result.passed:
        return f"{len(result.problems)} free parameter fault(s): {'; '.join(result.problems)}"
    widest = max(result.names, key=lambda name: share_of_range(result, name))
    strongest = max(result.names, key=lambda name: abs(result.strongest[name][1]))
    partner, correlation = result.strongest[strongest]
    return (f"{len(result.names)} free parameters, {len(result.wide)} with a standard error above"
            f" {identify.STANDARD_ERROR_SHARE:.0%} of the range and {len(result.correlated)} pairs correlated beyond"
            f" ±{identify.CORRELATION_LIMIT:g}; widest {widest} {result.standard_errors[widest]:.3g}"
            f" ({share_of_range(result, widest):.2%} of its range), strongest correlation {strongest}"
            f" with {partner} at {correlation:+.3f}")


# Parameters near a bound
# A parameter within this share of its range from a bound is listed. One on its bound is stepped inward by
# the same share of its range, and one inside it is moved halfway to the bound; the joint cost's change
# says whether the bound holds the data back.
NEAR_BOUND = 0.01


def variable_label(name: str) -> str:
    """How the report names the variable the fit varies for a table parameter."""
    if name == "ute":
        return "vtht + ute - 1"
    return f"ln {name}" if logarithmic(name) else name


def near_bounds(sweeps: dict[str, dict], card: str, values: dict, records: list[StageRecord]) -> list[dict]:
    """Every fit variable within 1% of its range from a bound, with the joint cost's change under a trial step."""
    targets = CardTargets(sweeps, card)
    held = {record.name for record in records if record.skipped}
    fixed = next((tuple(record.fixed) for record in reversed(records) if record.name == "joint"), ())
    joint = next(stage for stage in stage_plan(targets.vdd) if stage.name == "joint")
    residual = Residual(targets, joint, targets.temperatures)

    def cost(trial):
        return float(0.5 * np.sum(residual(trial) ** 2))

    base = cost(with_variables(values, {}))
    found = []
    for name in joint_names(held, fixed):
        lower, upper = variable_bounds(name)
        span = upper - lower
        value = variable_value(values, name)
        for side, bound, inward in (("lower", lower, 1.0), ("upper", upper, -1.0)):
            distance = abs(value - bound)
            if distance > NEAR_BOUND * span:
                continue
            on_bound = distance <= ON_BOUND * span
            trial = value + inward * NEAR_BOUND * span if on_bound else value - inward * 0.5 * distance
            found.append({"name": name, "variable": variable_label(name), "side": side, "value": value,
                          "bound": bound, "share": distance / span, "on_bound": on_bound, "trial": trial,
                          "cost": base, "cost_trial": cost(with_variables(values, {name: trial}))})
    return found


def holds_back(entry: dict) -> bool:
    """The data push the parameter against its bound."""
    change = entry["cost_trial"] - entry["cost"]
    return change > 0 if entry["on_bound"] else change < 0


def describe_near(entry: dict) -> str:
    cost = f"changes the joint cost from {entry['cost']:.6g} to {entry['cost_trial']:.6g}"
    if entry["on_bound"]:
        where = f"{entry['variable']} = {entry['value']:.4g} is on its {entry['side']} bound"
        trial = f"a step of {NEAR_BOUND:.0%} of the range inward {cost}"
        verdict = "the bound holds it back" if holds_back(entry) else "the bound holds nothing back"
    else:
        where = (f"{entry['variable']} = {entry['value']:.4g} is {entry['share']:.2%} of its range inside its"
                 f" {entry['side']} bound {entry['bound']:.4g}")
        trial = f"halving that distance {cost}"
        verdict = "the data pull it toward the bound" if holds_back(entry) else "it sits at a minimum inside the bound"
    return f"{where}; {trial}, so {verdict}"
