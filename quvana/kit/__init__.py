"""Kit facts"""

import importlib

KITS = ("asap7",)


class KitError(Exception):
    pass


def load(kit_name):
    if kit_name not in KITS:
        raise KitError(f"unknown kit '{kit_name}'; known kits: {', '.join(KITS)}")
    return importlib.import_module(f"quvana.kit.{kit_name}")
