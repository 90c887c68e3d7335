"""Build configuration"""

import argparse
import sys
import tomllib
from pathlib import Path

from quvana import kit, paths
from quvana.liberty import merge


class ConfigError(Exception):
    pass


# Reading

def read_table(path, chain=()):
    """One configuration with its includes added up, as signoff reads it."""
    path = shown = Path(path)
    if path in chain:
        raise ConfigError(f"{shown}: includes itself through {' -> '.join(map(str, chain))}")
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise ConfigError(f"{shown}: cannot be read: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise ConfigError(f"{shown}: not UTF-8 text: {error}") from None
    if not text.strip():
        raise ConfigError(f"{shown}: empty configuration")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{shown}: {error}") from None

    # Add up the included files
    merged = {}
    for name in as_list(table.pop("include", []), "include", shown):
        included = read_table(resolve(name), (*chain, path))
        add(merged, included, shown)
    add(merged, table, shown)
    return merged


def resolve(name):
    path = Path(name)
    return path if path.is_absolute() else paths.ROOT / path


def as_list(value, key, source):
    if isinstance(value, str):
        return [value]
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise ConfigError(f"{source}: {key} must be a string or a list of strings")
    return value


def add(merged, table, source):
    """Lists add up and corners join by name; no file overrides a value of another."""
    for key, value in table.items():
        if key not in merged:
            merged[key] = value
        elif key == "corner":
            merged[key] = join_corners(merged[key] + value, source)
        elif isinstance(value, dict) and isinstance(merged[key], dict):
            add(merged[key], value, source)
        elif isinstance(value, list) and isinstance(merged[key], list):
            merged[key] = merged[key] + value
        elif merged[key] != value:
            raise ConfigError(f"{source}: {key} = {value!r} overrides {merged[key]!r} of an included file")


def join_corners(entries, source):
    joined = {}
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise ConfigError(f"{source}: a [[corner]] entry has no name")
        known = joined.setdefault(entry["name"], {})
        add(known, entry, source)
    return list(joined.values())


# Facts for make

def build_facts(path):
    """Kit, cells, flavours, the corners that have a lib, those that have none and the cells built at each."""
    table = read_table(path)

    # Check the kit
    name = table.get("kit")
    if not isinstance(name, str):
        raise ConfigError(f"{path}: no kit, neither in the file nor in its includes")
    try:
        facts = kit.load(name)
    except kit.KitError as error:
        raise ConfigError(f"{path}: {error}") from None

    # Check the cells
    cells = table.get("library", {}).get("cells")
    if not cells or not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise ConfigError(f"{path}: [library] cells lists no cell")
    flavours = []
    for cell in cells:
        try:
            flavour = facts.flavour(cell)
        except kit.KitError as error:
            raise ConfigError(f"{path}: {error}") from None
        if flavour not in flavours:
            flavours.append(flavour)

    # Check the built corners
    corners = []
    unbuilt = []
    for entry in table.get("corner", []):
        if not entry.get("lib"):
            unbuilt.append(entry["name"])
            continue
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise ConfigError(f"{path}: corner {entry['name']} has a lib but no {', '.join(missing)}")
        corners.append(entry["name"])
    if not corners:
        raise ConfigError(f"{path}: no [[corner]] has a lib, so nothing would be built")

    # Build a cell at a corner whose lib lists the merged library of its flavour
    libraries = {entry["name"]: {Path(lib) for lib in as_list(entry["lib"], "lib", path)}
                 for entry in table.get("corner", []) if entry.get("lib")}
    builds = []
    for corner in corners:
        merged = {flavour: Path("build") / "lib" / f"{merge.library_name(name, flavour, corner)}.lib" for flavour in flavours}
        stray = sorted(str(lib) for lib in libraries[corner] - set(merged.values()))
        if stray:
            raise ConfigError(f"{path}: corner {corner} lists {', '.join(stray)}, which is no merged library of a"
                              f" configured flavour at {corner}")
        builds += [(corner, cell) for cell in cells if merged[facts.flavour(cell)] in libraries[corner]]
    return {"kit": name, "cells": cells, "flavours": flavours, "corners": corners, "unbuilt": unbuilt, "builds": builds}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m quvana.config")
    parser.add_argument("config", type=Path)
    options = parser.parse_args(arguments)
    try:
        facts = build_facts(options.config)
    except ConfigError as error:
        print(f"config: {error}", file=sys.stderr, flush=True)
        return 1

    # Print one word a fact, which make's word functions read
    words = [f"kit={facts['kit']}"]
    words += [f"cell={cell}" for cell in facts["cells"]]
    words += [f"flavour={flavour}" for flavour in facts["flavours"]]
    words += [f"corner={corner}" for corner in facts["corners"]]
    words += [f"unbuilt={corner}" for corner in facts["unbuilt"]]
    words += [f"build={corner}:{cell}" for corner, cell in facts["builds"]]
    print(" ".join(words))
    return 0


if __name__ == "__main__":
    sys.exit(main())
