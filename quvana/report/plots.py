"""Error histograms of the device fit report"""

import io
import os
import secrets
import textwrap
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

# Figure size in inches and resolution, fixed so that an unchanged result gives an unchanged file
SIZE = (10.0, 3.6)
DPI = 80

# Equal bins across each panel's error axis
BINS = 40

# Line of each unseen set
STYLES = {
    "between": ("tab:blue", "-"),
    "curves": ("tab:orange", "--"),
    "temperature": ("tab:red", "-."),
    "reversed": ("tab:green", ":"),
}

# Characters of a note line before it wraps
NOTE_WIDTH = 190


class PlotError(ValueError):
    """Errors that cannot be counted or drawn."""


def edges(span: float, bins: int = BINS) -> np.ndarray:
    return np.linspace(-span, span, bins + 1)


def counts(values, span: float, bins: int = BINS) -> np.ndarray:
    """Points in each of bins equal bins from -span to span; values past either end count in the end bin."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{np.count_nonzero(~np.isfinite(values))} non-finite error(s) cannot be counted")
    found, _ = np.histogram(np.clip(values, -span, span), edges(span, bins))
    return found


def beyond(values, span: float) -> int:
    """Points past either end of the axis, which the end bins hold."""
    return int(np.count_nonzero(np.abs(np.asarray(values, dtype=float)) > span))


def write_png(path: Path, data: bytes) -> Path:
    """Write the image through a temporary file in its folder, so no half file is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{secrets.token_hex(6)}")
    try:
        temporary.write_bytes(data)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path


def error_histograms(path: Path, heading: str, panels: list[dict], notes: list[str]) -> Path:
    """One panel a region, one line an unseen set; panels hold title, span and sets of relative errors."""
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, len(panels), squeeze=False)[0]
    for axis, panel in zip(axes, panels):
        span = panel["span"]
        highest = 1
        for name, values in panel["sets"].items():
            color, style = STYLES[name]
            if len(values) == 0:
                axis.plot([], [], color=color, linestyle=style, label=f"{name}: no point")
                continue
            past = beyond(values, span)
            found = counts(values, span)
            highest = max(highest, int(found.max()))
            label = f"{name}: {len(values)}" + (f", {past} past the axis" if past else "")
            # Draw the steps without antialiasing, which would double the file's size
            axis.stairs(found, edges(span) * 100, color=color, linestyle=style, linewidth=1.0,
                        antialiased=False, label=label)
        axis.set_title(panel["title"], fontsize=9)
        axis.set_xlim(-span * 100, span * 100)

        # Leave the top third of the panel to the legend
        axis.set_ylim(0, 1.5 * highest)
        axis.set_xlabel("(VS - BSIM-CMG)/|BSIM-CMG| (%)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6, loc="upper left", frameon=False)
    axes[0].set_ylabel("unseen points a bin", fontsize=8)
    figure.suptitle(heading, fontsize=9)

    # Name the runs under the panels
    lines = [line for note in notes for line in textwrap.wrap(note, NOTE_WIDTH)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, family="monospace", va="bottom")
    figure.subplots_adjust(left=0.06, right=0.99, top=0.84, bottom=0.18 + 0.025 * len(lines), wspace=0.18)

    # Leave the matplotlib version out of the file
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    return write_png(path, buffer.getvalue())
