import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

import pytest

from hadpix.cell import Cell, Instance
from hadpix.pixel.sizing.corners import header, load_corners
from hadpix.pixel.sizing.design import PFET, mos
from hadpix.pixel.sizing.ngspice import run
from hadpix.pixel.pixel import Pixel
from hadpix.pixel.sizing.search import pelgrom

ROOT = Path(__file__).resolve().parents[1]
TT = load_corners()[0]
SAMPLES = 40
FINGERS = 8
FINGER_CURRENT = 1.25e-9   # subthreshold, where Vgs follows the threshold shift
SEED = 11

# A 40-sample sigma scatters by about 11 % and a ratio of two by about 16 %, so this band holds the
# per-finger writing to three standard deviations and still rejects sqrt(8) = 2.83.
RATIO_BAND = (0.6, 1.6)


@dataclass(frozen=True)
class Diode(Cell):
    """A diode-connected pFET of Mdp's 1/4 finger, written per finger or as m."""

    fingers: int
    per_finger: bool

    @property
    def name(self) -> str:
        return f"diode_{self.fingers}_{'fingers' if self.per_finger else 'm'}"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("G", "VDD")

    def netlist(self) -> list[Instance]:
        return [Instance("M", mos("M", PFET, 1, 4, self.fingers), ("G", "G", "VDD", "VDD"))]

    @property
    def split_fingers(self) -> bool:
        return self.per_finger


# THRESHOLD SPREAD OF ONE DECK
KINDS = {"one": Diode(1, True), "fingers": Diode(FINGERS, True), "m": Diode(FINGERS, False)}


def deck() -> str:
    lines = ["threshold spread per finger", header(TT, mismatch=True), f".option seed={SEED}"]
    lines += [diode.subckt() for diode in KINDS.values()]
    lines.append(f"VDD vdd 0 {TT.vdd:g}")
    for kind, diode in KINDS.items():
        for k in range(SAMPLES):
            lines += [f"X{kind}_{k} g_{kind}_{k} vdd {diode.name}",
                      f"I{kind}_{k} g_{kind}_{k} 0 {diode.fingers * FINGER_CURRENT:g}"]
    lines += [".control", "op"]
    for kind in KINDS:
        for k in range(SAMPLES):
            lines += [f"let {kind}_{k} = (v(vdd) - v(g_{kind}_{k})) * 1000", f'echo "{kind}_{k} = $&{kind}_{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def sigmas(tmp_path_factory) -> dict[str, float]:
    """Sigma of Vgs in mV over the 40 instances of each kind."""
    names = [f"{kind}_{k}" for kind in KINDS for k in range(SAMPLES)]
    figures = run(deck(), tmp_path_factory.mktemp("fingers"), names)
    return {kind: statistics.stdev(figures[f"{kind}_{k}"] for k in range(SAMPLES)) for kind in KINDS}


def test_one_finger_spread_is_the_kits(sigmas):
    expected_mv = 1000 * pelgrom()[PFET] / math.sqrt(1 * 4)
    assert sigmas["one"] > 0
    assert sigmas["one"] == pytest.approx(expected_mv, rel=0.35)


def test_fingers_average_their_mismatch(sigmas):
    ratio = sigmas["fingers"] * math.sqrt(FINGERS) / sigmas["one"]
    assert RATIO_BAND[0] <= ratio <= RATIO_BAND[1]


def test_m_shares_one_draw(sigmas):
    ratio = sigmas["m"] * math.sqrt(FINGERS) / sigmas["one"]
    assert ratio > RATIO_BAND[1]
    assert RATIO_BAND[0] <= ratio / math.sqrt(FINGERS) <= RATIO_BAND[1]


# THE PIXEL
def test_pixel_writes_every_finger_and_unit():
    lines = [line for line in Pixel().spice().splitlines() if "sky130_fd_pr__" in line]
    assert all(re.search(r" m=1(\s|$)", line) for line in lines)
    names = [line.split()[0] for line in lines]
    assert [name for name in names if name.startswith("XMDP_")] == [f"XMDP_{k}" for k in range(1, 9)]
    assert len([name for name in names if name.startswith("XC1_")]) == 20


# BIAS MASTERS
NETS = ("pr", "cas", "sf", "diff", "dcas", "on", "off", "refr")


def masters(parts: str, seed: int, folder: Path) -> dict[str, float]:
    deck = ["bias masters against the seed", header(TT, mismatch=True), f".option seed={seed}", parts,
            f"VDD vdd 0 {TT.vdd:g}", f"XBIAS {' '.join(NETS)} vdd 0 pixel_bias", ".control", "op"]
    for net in NETS:
        deck += [f"let {net}_mv = v({net}) * 1000", f'echo "{net}_mv = $&{net}_mv"']
    deck += [".endc", ".end", ""]
    return run("\n".join(deck), folder, [f"{net}_mv" for net in NETS])


def test_bias_masters_hold_between_seeds(tmp_path):
    # the same masters without mult are the control, so that the seeds are seen to matter
    parts = (ROOT / "benches/pixel_parts.spice").read_text()
    plain = re.sub(r" mult=\S+", "", parts)
    assert plain != parts
    held = [masters(parts, seed, tmp_path / f"mult_{seed}") for seed in (1, 2)]
    moved = [masters(plain, seed, tmp_path / f"plain_{seed}") for seed in (1, 2)]
    for net in NETS:
        assert held[1][f"{net}_mv"] == pytest.approx(held[0][f"{net}_mv"], abs=0.01), net
    assert max(abs(moved[1][f"{net}_mv"] - moved[0][f"{net}_mv"]) for net in NETS) > 1
