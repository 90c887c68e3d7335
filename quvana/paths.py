"""Project paths."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("QUVANA_BUILD", ROOT / "build"))
MODELS = ROOT / "models"
SIGNOFF = ROOT / "signoff"
DECKS = Path(__file__).resolve().parent / "decks"


def shown(path):
    """A path relative to the project root where it lies under it, as messages and reports name it."""
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
