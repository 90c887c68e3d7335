"""Device fit report"""

import argparse
import shlex
import sys
from pathlib import Path

from quvana import cli, files, paths, spice
from quvana.fit import benchmark, errors, gate, split, stages
from quvana.fit.__main__ import run_log_path
from quvana.fit.sweeps import KIT_INSTANCE, PROCESSES, TEMPERATURES, TOLERANCES, bias_table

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
    """Fitted values, fit record, unseen errors and device gate figures of one card."""
    fitted_path = models / process / f"{card}.json"
    try:
        values, meta = gate.read_card(fitted_path)
        sweep = gate.sweep_of(process, card, meta["temperatures"], float(meta["vdd"]), jobs)
        print(f"{card}: errors on the unseen points of its sweep at {process}", flush=True)
        figures = errors.unseen_errors(sweep, values, card)
        sets = gate.evaluate(sweep, values, card)
    except gate.GateError as error:
        raise ReportError(str(error)) from error
    return {"card": card, "path": fitted_path, "values": values, "meta": meta, "figures": figures, "gate": sets}


# Sections
def section_runs(entries: list[dict], process: str, report_run: dict) -> list[str]:
    lines = heading("What was run", "-")
    temperatures = sorted({t for entry in entries for t in entry["meta"]["temperatures"]})
    others = [name for name in PROCESSES if name != process]
    lines.append(
        f"Cards {', '.join(entry['card'] for entry in entries)} of process {process}, swept with BSIM-CMG"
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
        f" lower-potential terminal, which is the source the device sees."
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
        f" left out. The reversed points take the gate up to {reach:.2f} V above the lower terminal, past the"
        f" {fitted:g} V of any fit point. The device gate, ``python -m quvana.fit.gate``, holds each card to a"
        f" median of at most {gate.MEDIAN_LIMIT:.0%} on each unseen set: between (odd grid indices of the forward"
        " sweeps) and reversed (every reversed point), both at the fit temperatures, and temperature (every point"
        f" at {split.UNSEEN_TEMPERATURE:g} C). The fit writes no card that misses it."
    )
    lines.append("")
    rows = []
    for entry in entries:
        figures = entry["figures"]["strong_inversion"]

        # Drop the per-temperature row that repeats the overall one
        if len(figures) == 2:
            figures = figures[:1]
        for row in figures:
            name = "every unseen point" if row["temperature"] is None else f"unseen at {row['temperature']:g} C"
            rows.append([entry["card"], name, str(row["points"]), percent(row["median"]), percent(row["p95"]), "-"])
        rows += gate_rows(entry)
    return lines + table(["card", "set", "points", "median", "95th percentile", "gate"], rows)


def section_effective(entries: list[dict]) -> list[str]:
    lines = heading("I_eff bias points", "-")
    lines.append(
        "I_H is the channel current at V_gs = VDD, V_ds = VDD/2, I_L at V_gs = VDD/2, V_ds = VDD, and"
        " I_eff = (I_H + I_L)/2. The unseen column says whether both lie on odd grid indices."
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
        "- GISL shares agidl, bgidl and egidl with GIDL, and is fitted through GIDL only: BSIM-CMG's igisl is"
        " zero at every V_ds >= 0 point.",
        "",
    ]
    rows = [[entry["card"], ", ".join(entry["meta"]["at_bounds"]) or "none"] for entry in entries]
    lines.append("Fitted parameters that ended on a bound of the table:")
    lines.append("")
    return lines + table(["card", "at a bound"], rows)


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
                    section_strong(entries), section_effective(entries), section_leakage(entries),
                    section_capacitance(entries), section_fit(entries), section_held(entries)):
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
    except (ReportError, spice.SpiceError, errors.ErrorsError, split.SplitError, stages.StageError) as error:
        print(f"device_fit: {error}", file=sys.stderr)
        return 1

    files.write_text(arguments.out, text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("device_fit", main))
