import math
import re
from pathlib import Path

import pytest

from hadpix.pixel.sizing.corners import header, load_corners, pdk_root
from hadpix.pixel.sizing.design import from_sizes
from hadpix.pixel.sizing.ngspice import run
from hadpix.pixel.sizing.operating import operating_deck, pixel_deck
from hadpix.pixel.sizing.sizes import PD_UM

BENCHES = Path(__file__).resolve().parents[1] / "benches"
DIODE = "sky130_fd_pr__model__parasitic__diode_pd2nw"
DEEP_WELL_DIODE = "sky130_fd_pr__photodiode"
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
REVERSE = 0.6                   # V across the junction for the leakage run

BARE_PIXEL = """pixel without its photodiode
XDUT vdd 0 vph pd pr cas sf diff dcas on off refr rr cron croff ra ca gr pixel
IPH pd 0 1n
"""


# DECK PARSING
def cards(text):
    """Lines with continuations joined and comments dropped, as lower-case tokens."""
    joined = []
    for line in text.lower().splitlines():
        line = line.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def split(text):
    """Top-level cards and the cards of each subcircuit."""
    top, bodies, body = [], {}, None
    for card in cards(text):
        if card[0] == ".subckt":
            body = bodies.setdefault(card[1], [])
        elif card[0] == ".ends":
            body = None
        else:
            (top if body is None else body).append(card)
    return top, bodies


def cell(card):
    """Subcircuit and nodes of an X card."""
    names = [token for token in card if "=" not in token]
    return names[-1], names[1:-1]


def geometry(card):
    values = dict(token.split("=", 1) for token in card if "=" in token)
    return float(values["area"]), float(values["perim"])


def instances(text):
    return {card[0]: cell(card) for card in split(text)[0] if card[0].startswith("x")}


def unlit_pixels(text):
    """Pixel instances with no pixel_photodiode from their PD node to their VSS node."""
    placed = instances(text)
    diodes = [nodes for subckt, nodes in placed.values() if subckt == "pixel_photodiode"]
    return [name for name, (subckt, nodes) in placed.items()
            if subckt == "pixel" and [nodes[3], nodes[1]] not in diodes]


def photodiodes_on(node, text):
    """Area and perimeter of each well diode from node to ground, placed directly or through pixel_photodiode."""
    top, bodies = split(text)
    found = []
    for card in top:
        if not card[0].startswith("x"):
            continue
        subckt, nodes = cell(card)
        if subckt == DIODE and nodes == ["0", node]:
            found.append(geometry(card))
        elif subckt == "pixel_photodiode" and nodes == [node, "0"]:
            found += [geometry(inner) for inner in bodies.get("pixel_photodiode", [])
                      if cell(inner) == (DIODE, ["vss", "pd"])]
    return found


def model_card():
    """Plain numeric parameters of the kit's pd2nw diode model."""
    path = pdk_root() / "continuous" / "models_diodes.spice"
    match = re.search(rf"^\.subckt\s+{DIODE}\b(.*?)^\.ends\s+{DIODE}\b", path.read_text(), re.M | re.S)
    assert match, f"{path} holds no {DIODE} subcircuit"
    pairs = re.findall(r"^\+\s*(\w+)\s*=\s*([-+.\deE]+)\s*$", match.group(1), re.M)
    return {name.lower(): float(value) for name, value in pairs}


# LEAKAGE AGAINST THE MODEL CARD
def test_well_leakage_matches_hand_calculation(tmp_path):
    model = model_card()
    for name in ("js", "jsw", "n", "eg", "xti", "tref"):
        assert name in model, f"the {DIODE} model card gives no number for {name}"
    assert model.get("tlev", 0) == 0, "the hand calculation assumes tlev=0"
    assert "ns" not in model, "the hand calculation assumes ns is left at its default"

    # At 85 C the well leaks about 1.6 pA, so the 0.6 fA that the header's gmin adds at 0.6 V stays
    # below 0.1 %. At 27 C it would nearly equal the leakage.
    corner = next(corner for corner in load_corners() if corner.name == "ss_hot")
    design = from_sizes()
    area, perimeter = design.pd_area_um2, design.pd_perimeter_um
    deck = "\n".join([f"well leakage at {corner.name}", header(corner),
                      f"VR pd 0 {REVERSE:g}", f"XD 0 pd {DIODE} area={area:.6g} perim={perimeter:.6g}",
                      ".control", "op", "let leakage = -i(vr)", 'echo "leakage = $&leakage"', ".endc", ".end", ""])
    leakage = run(deck, tmp_path / "leakage", ["leakage"])["leakage"]

    # ngspice applies the kit's scale=1e-6 to neither area nor pj on a diode line, so js is taken in A/um2
    # and jsw in A/um against the drawn figures (4.21e-18 A/um2 is 4.21e-6 A/m2).
    # tlev=0 selects the SPICE2 law Is(T) = Is exp((T/Tnom - 1) Eg/(N Ut) + XTI/N ln(T/Tnom)), with Tnom
    # from tref. The card leaves ns unset, and ngspice then scales the sidewall term with ns=1 although
    # its bias term uses n.
    temp = corner.temp + 273.15
    nominal = model["tref"] + 273.15
    ut = BOLTZMANN_OVER_Q * temp

    def scaling(emission):
        return math.exp((temp / nominal - 1) * model["eg"] / (emission * ut)
                        + model["xti"] / emission * math.log(temp / nominal))

    bias = 1 - math.exp(-REVERSE / (model["n"] * ut))
    expected = (model["js"] * area * scaling(model["n"]) + model["jsw"] * perimeter * scaling(1.0)) * bias

    # ngspice's reverse-bias form differs from the exponential by 2e-4 here. Swapping area and perimeter
    # gives 1.47 times the leakage, so 1 % catches that as well as a factor of 2.
    assert leakage == pytest.approx(expected, rel=0.01)


# COMMITTED BENCH PARTS
def test_committed_photodiode_is_the_drawn_well():
    _, bodies = split((BENCHES / "pixel_parts.spice").read_text())
    diodes = bodies.get("pixel_photodiode", [])
    assert [cell(card) for card in diodes] == [(DIODE, ["vss", "pd"])]
    assert geometry(diodes[0]) == pytest.approx((PD_UM ** 2, 4 * PD_UM), rel=1e-6)


def test_no_bench_uses_the_deep_well_photodiode():
    users = [str(path.relative_to(BENCHES)) for path in sorted(BENCHES.rglob("*")) if path.is_file()
             and any(DEEP_WELL_DIODE in token for card in cards(path.read_text(errors="replace")) for token in card)]
    assert users == []


# PIXEL BENCHES
def test_pixel_benches_place_the_photodiode_on_pd():
    decks = {str(path.relative_to(BENCHES)): path.read_text() for path in sorted(BENCHES.rglob("*.sp"))}
    pixel_decks = [name for name, text in decks.items()
                   if any(subckt == "pixel" for subckt, _ in instances(text).values())]
    assert {"steps.sp", "power.sp"} <= set(pixel_decks)
    for name in pixel_decks:
        assert unlit_pixels(decks[name]) == [], f"{name} has a pixel with no photodiode on its PD node"


def test_pixel_without_photodiode_is_caught():
    assert unlit_pixels(BARE_PIXEL) == ["xdut"]
    assert unlit_pixels(BARE_PIXEL + "XPD pr 0 pixel_photodiode\n") == ["xdut"]
    assert unlit_pixels(BARE_PIXEL + "XPD pd 0 pixel_photodiode\n") == []


# SIZING DECKS
@pytest.mark.parametrize("build", [operating_deck, pixel_deck])
def test_sizing_decks_use_the_drawn_well(build):
    design = from_sizes()
    text = build(load_corners()[0], design).text()
    assert DEEP_WELL_DIODE not in text.lower()
    sources = [card[1] for card in split(text)[0] if card[0].startswith("iph")]
    assert sources, "the deck has no photocurrent source"

    for node in sources:
        wells = photodiodes_on(node, text)
        assert len(wells) == 1, f"{node} carries {len(wells)} photodiodes"
        assert wells[0] == pytest.approx((design.pd_area_um2, design.pd_perimeter_um), rel=1e-6)
