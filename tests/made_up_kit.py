"""Made-up kit folders for input-error tests"""

import os

from quvana.kit import asap7


def made_up_kit(folder, old=None, new=None):
    """A kit folder with the real TT model file, changed once inside nmos_rvt, and a link to the real BSIM-CMG module.

    A new text of None ends the file just before the old text's value.
    """
    model_file, osdi_file = asap7.card_file("TT", "bsimcmg")
    models = folder / "asap7" / "models"
    (models / "ngspice").mkdir(parents=True)
    (models / "osdi").mkdir()
    os.symlink(osdi_file, models / "osdi" / "bsimcmg.osdi")
    text = model_file.read_text(encoding="latin-1")
    if old is not None:
        position = text.index(old, text.index(".model nmos_rvt"))
        if new is None:
            text = text[:position + old.index("=") + 1] + "\n"
        else:
            text = text[:position] + new + text[position + len(old):]
    target = models / "ngspice" / "7nm_TT.pm"
    target.write_text(text, encoding="latin-1")
    return target
