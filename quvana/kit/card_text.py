"""Kit card text"""

import dataclasses
import re
from pathlib import Path

from quvana import spice
from quvana.kit import KitError

MODEL_LINE = re.compile(r"^\.model\s+(\S+)\s+\S+", re.IGNORECASE)
PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+)")


@dataclasses.dataclass(frozen=True, order=True)
class Entry:
    line: int
    start: int
    end: int
    value: float


def card_lines(lines: list[str], card: str, path: Path) -> tuple[int, int]:
    """First and past-last line numbers of a card in a model file's lines."""
    # Find the card's .model line
    starts = [
        index for index, line in enumerate(lines)
        if (match := MODEL_LINE.match(line)) and match.group(1).lower() == card.lower()
    ]
    if not starts:
        raise KitError(f"card {card!r} not found in {path}")
    if len(starts) > 1:
        raise KitError(f"card {card!r} is defined {len(starts)} times in {path}")

    # Take the card's following lines
    end = starts[0] + 1
    while end < len(lines) and (lines[end][:1] in ("+", "*") or not lines[end].strip()):
        end += 1
    return starts[0], end


def read_card(lines: list[str], card: str, path: Path) -> dict[str, Entry]:
    """Every name = value pair of a card, where each value must be a number and each name given once.

    ngspice reads phig = 4.3x2 as 4.3 and says nothing, so every run that loads a kit card reads it here first.
    """
    first, end = card_lines(lines, card, path)
    entries = {}
    for index in range(first, end):
        line = lines[index]
        if index == first:
            offset = MODEL_LINE.match(line).end()
        elif line.startswith("+"):
            offset = 1
        else:
            continue

        # Read every name = value pair; any other text on the line fails
        position = offset
        for match in PARAMETER.finditer(line, offset):
            if line[position:match.start()].strip():
                break
            name, text = match.group(1).lower(), match.group(2)
            where = f"{path} line {index + 1}"
            if not spice.NUMBER.fullmatch(text):
                raise KitError(f"{where}: value {text!r} of {name} in card {card} is not a number")
            if name in entries:
                raise KitError(f"{where}: {name} is given twice in card {card}")
            entries[name] = Entry(index, match.start(2), match.end(2), float(text))
            position = match.end()
        if line[position:].strip():
            raise KitError(f"{path} line {index + 1}: unreadable text {line[position:].strip()!r} in card {card}")
    return entries
