"""Project paths."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("QUVANA_BUILD", ROOT / "build"))
MODELS = ROOT / "models"
SIGNOFF = ROOT / "signoff"
DECKS = Path(__file__).resolve().parent / "decks"
