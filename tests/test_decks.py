"""Deck template renderings"""

import difflib
import itertools
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from quvana import files, paths, spice

RECORDED = Path(__file__).parent / "cases" / "decks"
NOTE = "* rendering of quvana/decks/{template}, written by python -m tests.test_decks\n"

# Sibling decks and the longest run of lines they may share
SIBLINGS = (("idvg.sp", "idvd.sp"), ("arc.sp", "cycle.sp", "pincap.sp"))
SHARED_LIMIT = 10

# Device decks
DEVICE = dict(
    temperature=25.0,
    model_file="models/asap7/TT/7nm_TT.pm",
    osdi_file="build/osdi/bsimcmg.osdi",
    model_name="nmos_rvt",
    instance="L=2e-08 nfin=1",
    polarity=1,
    drive_resistance=1e-6,
    abstol=1e-18,
    reltol=1e-8,
    vntol=1e-12,
    quantities=("ids", "igidl", "ideff"),
)
P_DEVICE = dict(DEVICE, model_name="pmos_rvt", polarity=-1, quantities=("ids", "igs"))

# Cell decks
NETLIST = SimpleNamespace(text=".subckt INVx1_ASAP7_75t_R VSS VDD A Y\nM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=1\n.ends")
CELL = dict(
    cell="INVx1_ASAP7_75t_R",
    card=SimpleNamespace(path="models/asap7/TT/7nm_TT.pm", osdi="build/osdi/quvana_vs.osdi"),
    netlist=NETLIST,
    nodes=("vss", "vdd", "A", "Y"),
    temperature=25.0,
    vdd=0.7,
    integrator={"farads": 1.0, "ohms": 1e-3},
    slew_ps=10.0,
    pwl=[(0.0, 0.0), (5e-12, 0.35), (1e-11, 0.7)],
    stop=2.01e-10,
    step=1e-13,
)
PLAIN_CARD = SimpleNamespace(path=None, osdi=None)
EDGES = dict(input_edge="rise", output_edge="fall", input_volts=0.35, output_volts=0.35, lower_volts=0.07,
             upper_volts=0.63)
HALVES = [dict(EDGES, start=0.0, end=1e-10), dict(EDGES, input_edge="fall", output_edge="rise", start=1e-10, end=2e-10)]
ARC = dict(CELL, related_pin="A", output_pin="Y", load_ff=2.88, side=[("B", 0.7)], halves=HALVES)

CASES = {
    "idvg_n": ("idvg.sp", dict(DEVICE, title="nokit/nmos_rvt idvg_high", drain_values=[0.63, 0.7],
                               gate_values=[0.0, 0.05, 0.1])),
    "idvg_p": ("idvg.sp", dict(P_DEVICE, title="nokit/pmos_rvt reversed", drain_values=[-0.05],
                               gate_values=[0.0, 0.4])),
    "idvd_n": ("idvd.sp", dict(DEVICE, title="nokit/nmos_rvt idvd", gate_values=[0.35, 0.7],
                               drain_values=[0.0, 0.35, 0.7])),
    "idvd_p": ("idvd.sp", dict(P_DEVICE, title="nokit/pmos_rvt idvd_half", gate_values=[0.35], drain_values=[0.7])),
    "arc_vs": ("arc.sp", ARC),
    "arc_plain": ("arc.sp", dict(ARC, card=PLAIN_CARD, side=[])),
    "cycle_vs": ("cycle.sp", ARC),
    "cycle_plain": ("cycle.sp", dict(ARC, card=PLAIN_CARD, side=[])),
    "pincap_vs": ("pincap.sp", dict(CELL, pin="A", side=[("B", 0.0), ("C", 0.7)], outputs=["Y", "Z"], halves=HALVES)),
    "pincap_plain": ("pincap.sp", dict(CELL, card=PLAIN_CARD, pin="A", side=[], outputs=["Y"], halves=HALVES)),
}


def render(case: str) -> str:
    template, context = CASES[case]
    return spice.render(template, **context)


@pytest.mark.parametrize("case", sorted(CASES))
def test_deck_renders_as_recorded(case):
    template, _ = CASES[case]
    print(f"rendering {template} for {case}")
    path = RECORDED / f"{case}.sp"
    note, recorded = path.read_text().split("\n", 1)
    assert note + "\n" == NOTE.format(template=template), f"{path}: first line is not the generator's note"
    assert render(case) == recorded


def shared_run(first: list[str], second: list[str]) -> int:
    """Length of the longest run of lines that appears in both texts."""
    matcher = difflib.SequenceMatcher(None, first, second, autojunk=False)
    return matcher.find_longest_match(0, len(first), 0, len(second)).size


@pytest.mark.parametrize("siblings", SIBLINGS, ids="+".join)
def test_sibling_decks_share_their_common_lines_through_an_include(siblings):
    texts = {name: (paths.DECKS / name).read_text().splitlines() for name in siblings}
    for first, second in itertools.combinations(siblings, 2):
        run = shared_run(texts[first], texts[second])
        print(f"{first} and {second}: longest shared run of lines {run}")
        assert run < SHARED_LIMIT, f"{first} and {second} repeat {run} lines that belong in an included template"


def write() -> int:
    for case, (template, _) in sorted(CASES.items()):
        path = files.write_text(RECORDED / f"{case}.sp", NOTE.format(template=template) + render(case))
        print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(write())
