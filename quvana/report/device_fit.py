"""Device fit report"""

import argparse
import shlex
import sys
from pathlib import Path

from quvana import cli, files, paths, spice
from quvana.fit import benchmark, errors, gate, safe, sensitivity, split, stages
from quvana.fit.__main__ import run_log_path
from quvana.fit.sweeps import INTRINSIC, KIT, KIT_INSTANCE, PROCESSES, TEMPERATURES, TOLERANCES, SweepError, bias_table

GENERATOR = "python -m quvana.report.device_fit"
OUTPUT = paths.ROOT / "doc" / "device_fit.rst"


class ReportError(RuntimeError):
    """A card whose fitted file or sweep cannot be read."""


# RST pieces
def table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def heading(text: str, mark: str) -> list[str]:
    return [text, mark * len(text), ""]


def percent(value: float) -> str:
    return f"{value * 100:.2f}%"


def signed(value: float) -> str:
    return f"{value * 100:+.2f}%"


# Card data
def read_card(models: Path, process: str, card: str, jobs: int) -> dict:
    """Fitted values, fit record, unseen errors, device gate and what-if figures of one card."""
    fitted_path = models / process / f"{card}.json"
    try:
        values, meta = gate.read_card(fitted_path)
        temperatures, vdd = meta["temperatures"], float(meta["vdd"])
        kit = gate.sweep_of(process, card, temperatures, vdd, jobs)
        intrinsic = gate.sweep_of(process, card, temperatures, vdd, jobs, INTRINSIC)
        print(f"{card}: errors on the unseen points of its sweeps at {process}", flush=True)
        figures = errors.unseen_errors(kit, values, card)
        sets = {KIT: gate.evaluate(kit, values, card),
                INTRINSIC: gate.evaluate(intrinsic, stages.model_values_of(values, INTRINSIC), f"{card} {INTRINSIC}")}
        comparison = gate.safe_operation(kit, values, card)
        print(f"{card}: I_on response and gate current at V_gs = {sensitivity.REACH_GATE:g} V", flush=True)
        polarity = int(kit["polarity"])
        changes = sensitivity.on_current_changes(process, card, values, vdd, jobs)
        mobility = sensitivity.mobility(process, card, values)
        reach = {"model": sensitivity.model_gate_current(values, polarity),
                 "kit": sensitivity.kit_gate_current(process, card, jobs=jobs)}
    except (gate.GateError, SweepError) as error:
        raise ReportError(str(error)) from error
    return {"card": card, "path": fitted_path, "values": values, "meta": meta, "figures": figures, "gate": sets[KIT],
            "sets": sets, "safe": comparison, "changes": changes, "mobility": mobility, "reach": reach}


# Sections
def section_runs(entries: list[dict], process: str, report_run: dict) -> list[str]:
    lines = heading("What was run", "-")
    temperatures = sorted({t for entry in entries for t in entry["meta"]["temperatures"]})
    others = [name for name in PROCESSES if name != process]
    lines.append(
        f"Cards {', '.join(entry['card'] for entry in entries)} of process {process}, each swept with BSIM-CMG as the kit"
        " gives it and as an intrinsic copy with ``rdsw``, ``rdswmin`` and ``lrdsw`` at zero,"
        f" at {', '.join(f'{t:g}' for t in temperatures)} C by ``quvana.fit.sweeps``"
        f" ({', '.join(f'{name} {value:g}' for name, value in TOLERANCES.items())}, instance {KIT_INSTANCE})."
        f" The release sweeps {min(TEMPERATURES):g} to {max(TEMPERATURES):g} C and the processes"
        f" {' and '.join(others)} as well; those temperatures and processes were not run for this page."
    )
    lines.append("")
    rows = [[f"fit of {entry['card']}", f"``{entry['meta']['run']['command']}``"] for entry in entries]
    rows.append(["this page", f"``{report_run['command']}``"])
    lines += table(["run", "command"], rows)
    logs = " and ".join(f"``{paths.shown(run_log_path(process, entry['card']))}``" for entry in entries)
    lines.append(
        "The cards fit in parallel, one process a card. The fit prints its date, the cores it used and its"
        f" timings as it runs and writes them to {logs}; this page and the cards leave them out, so that"
        " they change only when a result does."
    )
    lines.append("")
    return lines


def section_split() -> list[str]:
    lines = heading("Split", "-")
    lines.append("The split is fixed in ``quvana/fit/split.py``. Every figure below is taken on the unseen set.")
    lines.append("")
    return lines + table(["set", "rule"], [[name, rule] for name, rule in split.describe()])


def section_threshold(entries: list[dict]) -> list[str]:
    lines = heading("Threshold voltage", "-")
    lines.append(
        f"You find V_T on the BSIM-CMG curves themselves: on each Id-Vg curve (V_ds = 0.05, 0.63, 0.7"
        f" and 0.77 V) V_T is the gate voltage at which the channel current reaches"
        f" {errors.CRITICAL_CURRENT * 1e9:g} nA times W/L ({errors.critical_current() * 1e9:.1f} nA for one fin,"
        f" W = 2·hfin + tfin = 70.5 nm, L = 20 nm), interpolated in log current. A straight line through"
        f" those four values gives V_T at any V_ds. Strong inversion means V_gs - V_T above"
        f" {errors.STRONG_INVERSION:g} V at the point's own V_ds; on a reversed point both are taken from the"
        f" lower-potential terminal, which is the source the device sees. The fit sorts its own points by"
        " lines built the same way from its fit points alone, so that no unseen point moves a fitted parameter."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for temperature, (intercept, slope) in entry["figures"]["thresholds"].items():
            rows.append([entry["card"], temperature, f"{intercept:.4f}", f"{-slope * 1e3:.1f}"])
    return lines + table(["card", "temperature (C)", "V_T at V_ds = 0 (V)", "DIBL (mV/V)"], rows)


def reversed_reach(vdd: float) -> tuple[float, float]:
    """Highest gate voltage above the lower terminal on a reversed point, and on any fit point."""
    table = {sweep.name: sweep for sweep in bias_table(vdd)}
    reverse = table["reversed"]
    return reverse.grid.stop - min(reverse.fixed), table["idvg_high"].grid.stop


def gate_rows(entry: dict) -> list[list[str]]:
    """One row an unseen set of the device gate."""
    rows = []
    for found in entry["gate"]:
        if not found.held:
            rows.append([entry["card"], found.name, "0", "-", "-", f"no points: {found.reason}"])
            continue
        verdict = "pass" if found.passed else "MISS"
        rows.append([entry["card"], found.name, str(found.points), percent(found.median), percent(found.p95), verdict])
    return rows


def section_strong(entries: list[dict]) -> list[str]:
    lines = heading("Channel current in strong inversion", "-")
    reach, fitted = reversed_reach(entries[0]["meta"]["vdd"])
    lines.append(
        "The error is (VS - BSIM-CMG)/|BSIM-CMG| of the channel current alone (``ids``), GIDL and gate current"
        f" left out. The reversed points take the gate up to {reach:.2f} V above the lower terminal, and the"
        f" fitted curves reach {fitted:g} V. The device gate, ``python -m quvana.fit.gate``, holds each card to a"
        f" median of at most {gate.MEDIAN_LIMIT:.0%} on each unseen set of the kit card's sweep: between (odd grid"
        " indices of the fitted curves), curves (Id-Vg at V_ds = VDD/2 and Id-Vd at V_gs = VDD/2), reversed"
        f" (every reversed point) and temperature (every point at {split.UNSEEN_TEMPERATURE:g} C), each counting"
        f" the points with the gate at most {split.FULL_WEIGHT_REACH:g} V above the lower terminal and |V_ds| at"
        f" most {split.FULL_WEIGHT_REACH:g} V, where the fit weighs them fully. The fit writes no card that misses"
        " it. Past that reach the kit card's series resistance, which BSIM-CMG applies as 1 + G_ch·R_ds, and the"
        " VS card's external rs and rd part ways, and the row past the reach gives the error there."
    )
    lines.append("")
    rows = []
    for entry in entries:
        figures = entry["figures"]["strong_inversion"]

        # Drop the per-temperature row that repeats the overall one
        if len(figures) == 2:
            figures = figures[:1]
        for row in figures:
            name = "every unseen point inside the reach" if row["temperature"] is None else f"unseen at {row['temperature']:g} C"
            rows.append([entry["card"], name, str(row["points"]), percent(row["median"]), percent(row["p95"]), "-"])
        past = entry["figures"]["past_supply"]
        rows.append([entry["card"], "unseen past the full-weight reach", str(past["points"]), percent(past["median"]),
                     percent(past["p95"]), "not gated"])
        rows += gate_rows(entry)
    lines += table(["card", "set", "points", "median", "95th percentile", "gate"], rows)

    lines.append(
        "The intrinsic copy's sweep is met by the same card with rs = rd = 0. Its errors say how well the"
        " intrinsic parameters describe BSIM-CMG without its series resistance. They are reported, and the"
        " device gate does not apply to them."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for found in entry["sets"][INTRINSIC]:
            if found.held:
                rows.append([entry["card"], found.name, str(found.points), percent(found.median), percent(found.p95)])
    return lines + table(["card", "set of the intrinsic sweep", "points", "median", "95th percentile"], rows)


def section_resistance(entries: list[dict]) -> list[str]:
    lines = heading("Series resistance", "-")
    lines.append(
        "The kit cards hold their series resistance inside BSIM-CMG (``rdsmod = 0``), which divides the current by"
        " 1 + G_ch·R_ds, so no single external resistor reproduces it. For each strong-inversion fit point at"
        f" {stages.NOMINAL_TEMPERATURE:g} C with V_ds from {stages.RESISTANCE_LEAST_DRAIN:g} V to VDD and"
        " V_gs up to VDD, ``quvana.fit.resistance`` finds the resistance a side that brings the intrinsic"
        " copy's current down to the kit card's. The range of those values bounds rs, and rd follows rs."
        " I_on is the channel current at V_gs = V_ds = VDD, and the share lost is 1 - I_on/I_on without the"
        " resistance, on the VS card with rs = rd = 0 and on BSIM-CMG's intrinsic copy."
    )
    lines.append("")
    rows = []
    for entry in entries:
        measured = entry["meta"]["resistance"]
        removed = next(row for row in entry["changes"] if row["title"] == "series resistance removed")
        rows.append([
            entry["card"],
            f"{measured['lowest']:.0f} at ({measured['lowest_vgs']:g} V, {measured['lowest_vds']:g} V)",
            f"{measured['highest']:.0f} at ({measured['highest_vgs']:g} V, {measured['highest_vds']:g} V)",
            str(measured["count"]),
            f"{entry['values']['rs']:.0f}",
            percent(removed["model"] / (1.0 + removed["model"])),
            percent(removed["kit"] / (1.0 + removed["kit"])),
        ])
    return lines + table(["card", "least (ohm at V_gs, V_ds)", "greatest (ohm at V_gs, V_ds)", "points",
                          "fitted rs (ohm)", "I_on lost, VS", "I_on lost, BSIM-CMG"], rows)


def section_effective(entries: list[dict]) -> list[str]:
    lines = heading("I_eff bias points", "-")
    lines.append(
        "I_H is the channel current at V_gs = VDD, V_ds = VDD/2, I_L at V_gs = VDD/2, V_ds = VDD, and"
        " I_eff = (I_H + I_L)/2. Both points lie on the half-supply curves, which the fit never sees."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for row in entry["figures"]["effective"]:
            rows.append([entry["card"], f"{row['temperature']:g}", "yes" if row["unseen"] else "no",
                         signed(row["high"]), signed(row["low"]), signed(row["effective"])])
    return lines + table(["card", "temperature (C)", "unseen", "I_H", "I_L", "I_eff"], rows)


def section_leakage(entries: list[dict]) -> list[str]:
    lines = heading("GIDL, gate current and off current", "-")
    lines.append(
        f"Leakage errors are relative, on the unseen points with V_ds >= 0 whose BSIM-CMG value is at least"
        f" {split.CURRENT_FLOOR:g} A. A dash means that no such point exists."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for name in errors.CURRENT_NAMES:
            figure = entry["figures"]["leakage"][name]
            if figure is None:
                rows.append([entry["card"], name, "0", "-", "-"])
            else:
                rows.append([entry["card"], name, str(figure["points"]), percent(figure["median"]), percent(figure["p95"])])
    lines += table(["card", "current", "points", "median", "95th percentile"], rows)

    lines.append(
        "The off current is channel plus GIDL at V_ds = VDD. V_gs = 0 lies on an even index and is a fit"
        " point at the fit temperatures; its unseen neighbours at V_gs = -10 and +10 mV are listed with it."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for row in entry["figures"]["off"]:
            rows.append([entry["card"], f"{row['temperature']:g}", f"{row['vgs'] * 1e3:+.0f}", "yes" if row["unseen"] else "no",
                         f"{row['reference'] * 1e12:.2f}", f"{row['gidl_share']:.0%}", signed(row["error"])])
    return lines + table(["card", "temperature (C)", "V_gs (mV)", "unseen", "BSIM-CMG (pA)", "GIDL share", "error"], rows)


def section_capacitance(entries: list[dict]) -> list[str]:
    lines = heading("C-V", "-")
    lines.append(
        "C-V errors are relative, on the unseen C-V points at each V_ds, as median / 95th percentile."
        " C_gd and C_dg carry the gate-drain charge of every switching edge."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for row in entry["figures"]["capacitance"]:
            cells = [f"{percent(row[name]['median'])} / {percent(row[name]['p95'])}" for name in errors.CAPACITANCES]
            rows.append([entry["card"], f"{row['vds']:g}", str(row["points"]), *cells])
    return lines + table(["card", "V_ds (V)", "points", "C_gg", "C_gd", "C_dg", "C_dd"], rows)


def section_reach(entries: list[dict]) -> list[str]:
    lines = heading("Gate current far from the supply", "-")
    lines.append(
        f"Gate current of one fin at V_gs = {sensitivity.REACH_GATE:g} V in the device's own terms, drain, source"
        f" and body at 0 and {sensitivity.ON_TEMPERATURE:g} C, the sum of the channel and edge tunnelling currents"
        " (``igcs``, ``igcd``, ``igs`` and ``igd``). The tunnelling exponents of the VS model continue linearly"
        " past a fixed bias, so that no current can overflow."
    )
    lines.append("")
    rows = [[entry["card"], f"{entry['reach']['model'] * 1e6:.3g}", f"{entry['reach']['kit'] * 1e6:.3g}"]
            for entry in entries]
    return lines + table(["card", "VS (uA)", "BSIM-CMG (uA)"], rows)


def section_safe(entries: list[dict]) -> list[str]:
    lines = heading("Safe operation", "-")
    lines.append(
        "On every forward curve of the kit card's sweep, up to V_gs = VDD + 0.45 V and V_ds = VDD + 0.1 V,"
        " ``quvana.fit.safe`` compares the sign of g_m and of g_ds between neighbouring grid points with"
        " BSIM-CMG's, wherever BSIM-CMG's conductance exceeds 1% of the largest on that curve. BSIM-CMG itself"
        " has negative g_m in places, so the rule is a comparison. A card that breaks it fails its fit and the"
        " device gate."
    )
    lines.append("")
    rows = []
    for entry in entries:
        comparison = entry["safe"]
        first = "-" if comparison.passed else safe.describe(comparison.mismatches[0])
        rows.append([entry["card"], str(comparison.compared), str(len(comparison.mismatches)), first])
    return lines + table(["card", "intervals compared", "sign differs", "first difference"], rows)


def section_whatif(entries: list[dict]) -> list[str]:
    lines = heading("What-if response", "-")
    lines.append(
        "A fitted parameter must mean what its name says, because you change it to ask what a cell does. Each row"
        f" changes the VS card and BSIM-CMG's card alike and gives the relative change of I_on (V_gs = V_ds = VDD,"
        f" {sensitivity.ON_TEMPERATURE:g} C). The VS thermal velocity also sets the low-field mobility through"
        " eq. 12c, so its counterpart is BSIM-CMG's ``u0`` and ``vsat`` together. These are figures, not a gate."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for row in entry["changes"]:
            rows.append([entry["card"], row["title"], row["model_terms"], signed(row["model"]), row["kit_terms"],
                         signed(row["kit"])])
    lines += table(["card", "change", "VS", "VS I_on", "BSIM-CMG", "BSIM-CMG I_on"], rows)

    lines.append(
        f"Low-field mobility at {sensitivity.ON_TEMPERATURE:g} C, from eq. 12c of the VS card and ``u0`` of the kit card:"
    )
    lines.append("")
    rows = [[entry["card"], f"{entry['mobility']['model'] * 1e4:.0f}", f"{entry['mobility']['kit'] * 1e4:.0f}"]
            for entry in entries]
    return lines + table(["card", "VS mu_0 (cm^2/Vs)", "BSIM-CMG u0 (cm^2/Vs)"], rows)


def section_fit(entries: list[dict]) -> list[str]:
    lines = heading("Stages, budgets and benchmark", "-")
    lines.append(
        "Each stage is an lmfit ``Minimizer`` with the trust-region method ``least_squares`` and an"
        " evaluation budget by count (``max_nfev``); a stage that ends without converging within its budget"
        " fails the card. Stages before the joint refinement see every fourth fit point of each current group;"
        " C-V groups keep every fit point. Channel current residuals are relative above V_T and log ratios"
        f" below it; leakage residuals are differences of asinh(I/{stages.SIGNED_SCALE:g} A), which equal log"
        " ratios above the current floor and keep a slope where the model's sign differs from BSIM-CMG's."
        " Every fit starts from the table's defaults."
    )
    lines.append("")
    for entry in entries:
        rows = []
        for record in entry["meta"]["stages"]:
            if record["skipped"]:
                rows.append([record["name"], ", ".join(record["parameters"]), "-", str(record["budget"]),
                             "not run: one temperature swept, parameters held at the table's defaults", "-"])
                continue
            rows.append([record["name"], ", ".join(record["parameters"]), str(record["points"]), str(record["budget"]),
                         str(record["evaluations"]), f"{record['cost_start']:.3g} to {record['cost_end']:.3g}"])
        lines += [f"{entry['card']}:", ""]
        lines += table(["stage", "free parameters", "points", "budget", "evaluations", "cost"], rows)

    lines.append(
        "The budgets are counts, at least twice what each stage took on these cards. The fit times one model"
        " evaluation (the median of five, after one untimed call) over each stage's points at the table's"
        " defaults, as ``python -m quvana.fit.benchmark`` does, and prints the worst case, the time a card"
        " would take if every stage spent its whole budget at the measured speed, and writes it to its run log."
        " A refit of two cards is allotted 6 minutes of CI time, one process a card, so each card's worst case"
        f" is set against {benchmark.ALLOTMENT:.0f} s; ``python -m quvana.fit.benchmark`` exits 1 past it."
        " An evaluation costs mostly its fixed per-call time, so every fourth point saves less than its share."
    )
    lines.append("")
    rows = []
    for entry in entries:
        bench = entry["meta"]["benchmark"]
        run = [record for record in entry["meta"]["stages"] if not record["skipped"]]
        rows.append([entry["card"], str(bench["figures"]["fit_set"]["points"]),
                     str(sum(record["budget"] for record in run)), str(sum(record["evaluations"] for record in run)),
                     f"{bench['allotment_seconds']:.0f}"])
    return lines + table(["card", "fit points", "budget of the stages run (evaluations)", "evaluations used",
                          "allotment (s)"], rows)


def section_held(entries: list[dict]) -> list[str]:
    lines = heading("Parameters held or tied", "-")
    single = all(len(entry["meta"]["temperatures"]) == 1 for entry in entries)
    lines += [
        "- The length terms of eqs. 3 and 4 of the reference paper (dvt0, dn0, deta, dnd) stay at zero, their"
        " long-channel values, because every kit device has L = 20 nm: V_T0, n0, eta0 and nd carry the one"
        " length.",
        "- The band-tail term of eq. 2c is inactive (phitail = 0) from -40 to 125 C.",
        "- The temperature laws of eq. 12 (dvtt, vtht, ute, vsatt, beta2t) and the leakage temperature"
        " terms (tgidl, igt) stay at their table defaults when a single temperature is swept"
        + (", as here." if single else "."),
        "- rd follows rs, because the kit cards' series resistance is symmetric (rdsmod = 0).",
        "- Every stage before the resistance stage fits the intrinsic sweep with rs = rd = 0; the resistance stage"
        " fits rs alone on the kit card's sweep, and the joint refinement fits both sweeps with every intrinsic"
        " parameter shared.",
        "- GISL shares agidl, bgidl and egidl with GIDL, and is fitted through GIDL only: BSIM-CMG's igisl is"
        " zero at every V_ds >= 0 point.",
        "",
    ]
    lines.append(
        f"Every fitted parameter within {stages.NEAR_BOUND:.0%} of its range from a bound, rs against its measured"
        " range. A parameter on its bound is stepped 1% of its range inward and one inside it is moved halfway to"
        " the bound; the change of the joint cost says whether the bound holds the data back."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for near in entry["meta"]["near_bounds"]:
            if near["on_bound"]:
                verdict = "holds it back" if stages.holds_back(near) else "holds nothing back"
                where = "on"
            else:
                verdict = "pulls it toward the bound" if stages.holds_back(near) else "minimum inside"
                where = percent(near["share"])
            rows.append([entry["card"], near["name"], f"{near['value']:.4g}", f"{near['side']} {near['bound']:.4g}",
                         where, f"{near['cost']:.6g} to {near['cost_trial']:.6g}", verdict])
    if not rows:
        return lines + ["No fitted parameter lies within 1% of its range from a bound.", ""]
    return lines + table(["card", "parameter", "value", "bound", "distance", "joint cost", "verdict"], rows)


def render(entries: list[dict], process: str, report_run: dict) -> str:
    lines = [f".. Generated file: written by {GENERATOR} (make fit). Do not edit.", ""]
    lines += heading("Device fit", "=")
    lines.append(
        "This page gives the errors of the fitted VS cards on bias points that the fit did not see, against"
        " the kit's BSIM-CMG cards. You regenerate it with ``make fit`` followed by"
        f" ``{GENERATOR} --process {process}"
        + "".join(f" --card {entry['card']}" for entry in entries) + " --models models/asap7``."
    )
    lines.append("")
    for section in (section_runs(entries, process, report_run), section_split(), section_threshold(entries),
                    section_strong(entries), section_resistance(entries), section_effective(entries),
                    section_leakage(entries), section_reach(entries), section_capacitance(entries),
                    section_safe(entries), section_whatif(entries), section_fit(entries), section_held(entries)):
        lines += section
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the device fit report.")
    parser.add_argument("--process", required=True)
    parser.add_argument("--card", required=True, action="append")
    parser.add_argument("--models", type=Path, default=paths.MODELS / "asap7")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("-j", "--jobs", type=cli.positive_count,
                        help="ngspice workers for the sweeps; default QUVANA_JOBS or the usable cores")
    arguments = parser.parse_args(argv)

    # Name the command without -j, which sets only how fast the sweeps run
    words = ["--process", arguments.process]
    for card in arguments.card:
        words += ["--card", card]
    words += ["--models", str(paths.shown(arguments.models)), "--out", str(paths.shown(arguments.out))]
    report_run = {"command": f"{GENERATOR} " + " ".join(shlex.quote(word) for word in words)}
    try:
        jobs = spice.default_jobs() if arguments.jobs is None else arguments.jobs
        entries = [read_card(arguments.models, arguments.process, card, jobs) for card in arguments.card]
        text = render(entries, arguments.process, report_run)
    except (ReportError, spice.SpiceError, SweepError, errors.ErrorsError, split.SplitError, stages.StageError) as error:
        print(f"device_fit: {error}", file=sys.stderr)
        return 1

    files.write_text(arguments.out, text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("device_fit", main))
