"""Staged fit of the VS model"""

from dataclasses import dataclass, field

import lmfit
import numpy as np

from quvana.fit import errors, split
from quvana.model import parameters

# Early stages see every fourth fit point of each current group
EARLY_STRIDE = 4

# Trust-region settings, the same for every stage
# Scaling by the Jacobian's columns cut a 12-parameter channel stage of nmos_rvt from 1,719
# evaluations to 991, at the same cost.
SOLVER = {"ftol": 1e-8, "xtol": 1e-8, "gtol": 1e-8, "x_scale": "jac"}

# Stages before the temperature laws see only the kit cards' tnom
NOMINAL_TEMPERATURE = 25.0

# lmfit refuses Python keywords such as lambda as parameter names, so every name carries this prefix
PREFIX = "vs_"

# The kit cards' series resistance is symmetric (rdsmod = 0), so rd follows rs. A free rd fitted
# to V_ds >= 0 points alone ran to 2.5 ohm against 439 ohm for rs and missed the reversed points
# of nmos_rvt by 3 to 7%.
FOLLOWERS = {"rd": "rs"}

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
# The committed nmos_rvt and pmos_rvt cards, fitted at TT and 25 C, took at most 126 evaluations of
# cv_zero's 400, 182 of channel_low's 500, 160 of channel_high's 500, 88 of partition's 200, 123 of
# gidl's 400, 40 of gate's 200, 70 of edge's 300 and 1578 of joint's 3200, each budget at least twice
# the larger count. Those cards were swept at 25 C only, so the temperature stage did not run and its
# 1200 is not yet measured. quvana.fit.benchmark fails budgets that the stages which run could not
# spend within the refit allotment at the measured speed.
BUDGETS = {
    "cv_zero": 400,
    "channel_low": 500,
    "channel_high": 500,
    "partition": 200,
    "gidl": 400,
    "gate": 200,
    "edge": 300,
    "temperature": 1200,
    "joint": 3200,
}


class StageError(RuntimeError):
    """A stage that failed or did not converge within its budget."""


@dataclass(frozen=True)
class Group:
    """One residual group: a kind of data over a selection of fit points."""

    kind: str
    sweeps: tuple[str, ...] = ()
    drains: tuple[float, ...] = ()
    region: str = "all"
    weight: float = 1.0


@dataclass(frozen=True)
class Stage:
    name: str
    title: str
    names: tuple[str, ...]
    groups: tuple[Group, ...]
    stride: int = EARLY_STRIDE
    all_temperatures: bool = False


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
HIGH = ("eta0", "nd", "vth", "vsat0", "beta1", "beta2", "rs")
GIDL = ("agidl", "bgidl", "egidl")
PARTITION = ("theta", "thetasat", "thetabt")
GATE = ("aigc", "bigc", "cigc", "pigcd")
EDGE = ("aigsd", "bigsd", "cigsd", "vfbsd")
TEMPERATURE = ("dvtt", "vtht", "ute", "vsatt", "beta2t", "tgidl", "igt")


def above(sweeps, weight: float = 1.0) -> tuple[Group, ...]:
    """One above-threshold channel group a sweep, so that the short Id-Vg low sweep counts as much as Id-Vd."""
    return tuple(Group("ids", (name,), region="above", weight=weight) for name in sweeps)


def stage_plan(vdd: float) -> tuple[Stage, ...]:
    """The stages in order; C-V groups keep every fit point, being 26 a drain bias at one temperature."""
    half = round(vdd / 2, 9)
    every_cv = (0.0, half, vdd)
    below = Group("ids", CURRENT_SWEEPS, region="below")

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
        Stage("temperature", "temperature laws of eq. 12", TEMPERATURE,
              (below,) + above(CURRENT_SWEEPS) + leakage[:2], all_temperatures=True),
        Stage("joint", "joint refinement", (),
              (Group("cv", drains=every_cv), below) + above(CURRENT_SWEEPS) + leakage,
              stride=1, all_temperatures=True),
    )


# Fit points
class Targets:
    """Fit points of one card in the model's terms, with the reference values and threshold regions."""

    def __init__(self, sweep: dict, source: str):
        self.source = source
        self.polarity = int(sweep["polarity"])
        self.vdd = float(sweep["vdd"])
        fit, _ = split.current_masks(sweep, source)
        cv_fit, _ = split.capacitance_masks(sweep, source)
        self.temperatures = tuple(float(t) for t in np.unique(sweep["temperature"][fit]))
        if NOMINAL_TEMPERATURE not in self.temperatures:
            raise StageError(f"{source}: no fit points at {NOMINAL_TEMPERATURE:g} C, where the first stages fit")
        lines = errors.threshold_lines(sweep, source)

        # Keep the fit points
        self.current = {key: np.asarray(sweep[key])[fit] for key in
                        ("sweep", "index", "temperature", "vgs", "vds", "ids", *errors.CURRENT_NAMES)}
        self.current["overdrive"] = errors.overdrive(lines, self.current["temperature"], self.current["vgs"], self.current["vds"])
        self.capacitance = {key: np.asarray(sweep[key])[cv_fit] for key in
                            ("cv_index", "cv_temperature", "cv_vgs", "cv_vds", *errors.CAPACITANCES)}

    def current_rows(self, group: Group, stride: int) -> np.ndarray:
        """Row numbers of a current group's points, every stride-th one."""
        chosen = np.isin(self.current["sweep"], group.sweeps) & split.above_floor(self.current[group.kind])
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


class Residual:
    """Weighted residual vector of a stage over its fixed selection of points."""

    def __init__(self, targets: Targets, stage: Stage, temperatures: tuple[float, ...]):
        self.targets = targets
        self.groups = []
        stride = stage.stride
        for group in stage.groups:
            if group.kind == "cv":
                rows = targets.capacitance_rows(group, stride)
                rows = rows[np.isin(targets.capacitance["cv_temperature"][rows], temperatures)]
            else:
                rows = targets.current_rows(group, stride)
                rows = rows[np.isin(targets.current["temperature"][rows], temperatures)]
            if len(rows) == 0:
                raise StageError(f"{targets.source}: stage {stage.name} has no {group.kind} points ({group.region})")
            self.groups.append((group, rows))

        # Evaluate each bias point once, however many groups hold it
        current_rows = [rows for group, rows in self.groups if group.kind != "cv"]
        self.current_rows = np.unique(np.concatenate(current_rows)) if current_rows else np.array([], dtype=int)
        cv_rows = [rows for group, rows in self.groups if group.kind == "cv"]
        self.cv_rows = np.unique(np.concatenate(cv_rows)) if cv_rows else np.array([], dtype=int)
        self.points = len(self.current_rows) + len(self.cv_rows)

    def model(self, values: dict) -> tuple[dict, dict]:
        targets = self.targets
        current = tuple(targets.current[key][self.current_rows] for key in ("vgs", "vds", "temperature"))
        capacitance = tuple(targets.capacitance[key][self.cv_rows] for key in ("cv_vgs", "cv_vds", "cv_temperature"))
        return errors.model_values(values, current, capacitance, targets.polarity)

    def __call__(self, values: dict) -> np.ndarray:
        currents, capacitances = self.model(values)
        pieces = []
        for group, rows in self.groups:
            if group.kind == "cv":
                position = np.searchsorted(self.cv_rows, rows)
                parts = [
                    errors.relative(capacitances[name][position], self.targets.capacitance[name][rows])
                    for name in errors.CAPACITANCES
                ]
                piece = np.concatenate(parts)
            else:
                position = np.searchsorted(self.current_rows, rows)
                if group.kind != "ids":
                    form = "signed"
                elif group.region == "below":
                    form = "log"
                else:
                    form = "relative"
                piece = current_residual(currents[group.kind][position], self.targets.current[group.kind][rows], form)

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


def to_lmfit(values: dict, names) -> lmfit.Parameters:
    """Free parameters as multiples of their typical size, bounded by the table."""
    result = lmfit.Parameters()
    for name in names:
        entry = parameters.parameter(name)
        scale = scale_of(name)
        result.add(PREFIX + name, value=values[name] / scale, min=entry.lower / scale, max=entry.upper / scale)
    return result


def from_lmfit(values: dict, fitted: lmfit.Parameters, names) -> dict:
    updated = dict(values)
    for name in names:
        entry = parameters.parameter(name)
        value = fitted[PREFIX + name].value * scale_of(name)
        updated[name] = float(min(max(value, entry.lower), entry.upper))
    for follower, leader in FOLLOWERS.items():
        updated[follower] = updated[leader]
    return updated


# Stages
def run_stage(stage: Stage, values: dict, targets: Targets, budget: int, card: str, log=print) -> tuple[dict, StageRecord]:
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
        outcome = minimizer.minimize(method="least_squares", **SOLVER)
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


def joint_names(skipped_stages: set[str]) -> tuple[str, ...]:
    """Every fitted parameter except those of skipped stages."""
    held = set()
    if "temperature" in skipped_stages:
        held.update(TEMPERATURE)
    return tuple(name for name in parameters.fitted_names() if name not in held and name not in FOLLOWERS)


def skipped(stage: Stage, targets: Targets) -> bool:
    """The temperature laws need more than one temperature."""
    return stage.name == "temperature" and len(targets.temperatures) < 2


def fit_card(sweep: dict, card: str, budgets: dict | None = None, log=print) -> FitResult:
    """Fit one card through every stage, starting from the table's defaults."""
    budgets = dict(BUDGETS if budgets is None else budgets)
    targets = Targets(sweep, card)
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

        if stage.name == "joint":
            stage = Stage(stage.name, stage.title, joint_names(held), stage.groups, stage.stride, stage.all_temperatures)
        values, record = run_stage(stage, values, targets, budget, card, log)
        result.records.append(record)

    result.values = values
    return result
