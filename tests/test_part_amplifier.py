import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import BENCH_OPTIONS
from hadpix.geometry import Drawing
from hadpix.pixel import floorplan, regions
from hadpix.pixel.parts.amplifier import ARRANGEMENT, Amplifier, comparator_dummies, comparator_rows
from hadpix.pixel.sizing import sizes
from hadpix.pixel.sizing.budgets import GAIN
from hadpix.pixel.sizing.corners import header, load_corners
from hadpix.pixel.sizing.design import from_sizes, subcircuits
from hadpix.pixel.sizing.ngspice import run
from hadpix.pixel.sizing.operating import OPEN_LOOP, operating_deck, simulate
from hadpix.pixel.sizing.search import NO_WIRING, derive, pelgrom, wiring_for
from hadpix.pixel.sizing.wiring import read as read_wiring
from hadpix.measure.wiring import wiring
from hadpix.pixel.benchparts import include
from hadpix.pixel.parts.capacitors import Capacitors
from hadpix.pixel.pixel import Pixel
from hadpix.measure.latency import latency_figures

ROOT = Path(__file__).resolve().parents[1]
TT = load_corners()[0]
CENTROID_NM = 5


@pytest.fixture(scope="module")
def part():
    return Amplifier()


def moved(drawing: Drawing, dx: int, dy: int) -> Drawing:
    copy = Drawing()
    copy.place(drawing, dx, dy, {net: net for net in drawing.nets()}, "")
    return copy


# FLOORPLAN
def test_inside_its_region_and_out_of_the_keepouts(part):
    assert floorplan.outside("amplifier", part.drawing) == []


@pytest.mark.parametrize("axis", ["x", "y"])
def test_a_copy_5_nm_past_its_region_fails(part, axis):
    # slide the part to the region's far edge, where it still fits, then 5 nm further
    region = regions.region("amplifier").box
    box = part.drawing.bbox()
    slack = region.width() - box.width() if axis == "x" else region.height() - box.height()
    at_edge = (slack, 0) if axis == "x" else (0, slack)
    past = (slack + 5, 0) if axis == "x" else (0, slack + 5)
    edge_problems = [p for p in floorplan.outside("amplifier", moved(part.drawing, *at_edge)) if "outside" in p]
    assert edge_problems == []
    problems = [p for p in floorplan.outside("amplifier", moved(part.drawing, *past)) if "outside" in p]
    assert len(problems) == 1 and "outside amplifier" in problems[0]


def conductors(drawing: Drawing, net: str) -> list:
    return [s.box for s in drawing.shapes if s.layer in ("poly", "li", "met1", "met2") and s.net == net]


def test_off_out_stays_under_the_comparator_rows(part):
    """MOFFp's drains meet on off_x, so OFF_OUT joins only MOFFC's drain, MOFFn's drain, the gates of MOFF1 and
    MOFFK's pFET, and the keeper's drain over Mdn."""
    rows_bottom = min(box.bottom for box in part.drawing.boxes("poly", "VDIFF"))
    assert conductors(part.drawing, "OFF_OUT")
    assert max(box.top for box in conductors(part.drawing, "OFF_OUT")) < rows_bottom
    box = part.drawing.region("met1", "OFF_OUT").bbox() + part.drawing.region("met2", "OFF_OUT").bbox()
    assert box.width() + box.height() < 11000


def test_off_x_is_named_in_the_drawing_but_is_no_port(part):
    labels = [label for label in part.drawing.labels if label.text == "off_x"]
    assert len(labels) == 1 and "off_x" not in part.ports
    label = labels[0]
    assert any(box.left <= label.x <= box.right and box.bottom <= label.y <= box.top
               for box in part.drawing.boxes(label.layer, "off_x"))


# COMPARATOR ROWS
def gate_groups(drawing: Drawing) -> dict[str, list]:
    """Mdp's gates are the poly on VIN. MONp and MOFFp share VDIFF, so a VDIFF gate is told by the drain
    contact beside it: ON_OUT for MONp, off_x for MOFFp."""
    drains = [s for s in drawing.shapes if s.layer == "li" and s.net in ("ON_OUT", "off_x")]
    groups = {"MDP": drawing.boxes("poly", "VIN"), "MONP": [], "MOFFP": []}
    for gate in drawing.boxes("poly", "VDIFF"):
        beside = {s.net for s in drains if s.box.top > gate.bottom and s.box.bottom < gate.top
                  and (0 <= gate.left - s.box.right <= 300 or 0 <= s.box.left - gate.right <= 300)}
        assert len(beside) == 1, f"gate at {gate} has drains {beside}"
        groups["MONP" if beside == {"ON_OUT"} else "MOFFP"].append(gate)
    return groups


def centroid(boxes) -> tuple[float, float]:
    return (sum(box.center().x for box in boxes) / len(boxes), sum(box.center().y for box in boxes) / len(boxes))


def offsets(drawing: Drawing) -> dict[str, tuple[float, float]]:
    groups = gate_groups(drawing)
    x, y = centroid(groups["MDP"])
    return {name: (centroid(groups[name])[0] - x, centroid(groups[name])[1] - y) for name in ("MONP", "MOFFP")}


def test_finger_counts_and_one_gate_shape(part):
    d = part.design
    groups = gate_groups(part.drawing)
    assert {name: len(boxes) for name, boxes in groups.items()} == {
        "MDP": d.mdp.count, "MONP": d.monp.count, "MOFFP": d.moffp.count}
    sizes = {(box.width(), box.height()) for boxes in groups.values() for box in boxes}
    assert len(sizes) == 1 and sizes.pop()[0] == d.mdp.l_nm


def test_comparators_share_the_centroid_of_mdp(part):
    for name, (dx, dy) in offsets(part.drawing).items():
        assert abs(dx) <= CENTROID_NM and abs(dy) <= CENTROID_NM, f"{name} is {dx}, {dy} nm off Mdp's centroid"


@pytest.mark.parametrize("shifted, group", [
    (("FFPPFF", "P|O|PPP", "FFPPFF"), "MONP"),
    (("FPPFFF", "PP|O|PP", "FPPFFF"), "MOFFP"),
])
def test_an_arrangement_shifted_by_one_finger_is_off_centre(part, shifted, group):
    assert shifted != ARRANGEMENT
    mdp = part.design.mdp
    dx, dy = offsets(comparator_rows(shifted, mdp.w_nm, mdp.l_nm))[group]
    assert abs(dx) > 1000


def test_every_drawn_dummy_is_in_the_netlist(part):
    dummies = [i for i in part.netlist() if i.name.startswith("DUMMY")]
    assert len(part.drawing.boxes("poly", "VDD")) == len(dummies) == comparator_dummies() == 2 * len(ARRANGEMENT)
    for instance in dummies:
        assert instance.target.name == "MDUMMY" and instance.target.fingers == 1
        assert (instance.target.w, instance.target.l) == (part.design.mdp.w, part.design.mdp.l)
        assert set(instance.nets) == {"VDD"}


# EXTRACTED PARTS AGAINST THE SIZING AT TT
PINS = "dcas cas diff on off"


@pytest.fixture(scope="module")
def extraction(tmp_path_factory, part) -> dict[str, str]:
    """The amplifier and the capacitor array, each extracted by signoff as the sign-off run extracts it."""
    folder = tmp_path_factory.mktemp("parts")
    part.write(folder / "build")
    Capacitors(part.design).write(folder / "build")
    (folder / "parts.toml").write_text(
        f'include = "{ROOT / "signoff/pixel.limits.toml"}"\n\n[library]\ncells = ["amplifier", "capacitors"]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "build/spice/{cell}.spice"\n')
    found = {}
    for cell in ("amplifier", "capacitors"):
        result = subprocess.run(["signoff", "extract", "parts.toml", cell], cwd=folder, capture_output=True,
                                text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
        found[cell] = (folder / f"build/extracted/{cell}.spice").read_text()
    return found


@pytest.fixture(scope="module")
def extracted(extraction) -> str:
    return extraction["amplifier"]


@pytest.fixture(scope="module")
def measured_wiring(tmp_path_factory, extraction) -> dict[str, float]:
    """Each net's wiring in F as the wiring check reads it from the extracted amplifier and array."""
    folder = tmp_path_factory.mktemp("wiring")
    table = read_wiring()
    found = dict(NO_WIRING)
    for part in ("amplifier", "capacitors"):
        path = folder / f"{part}.spice"
        path.write_text(extraction[part])
        for item in wiring(path, part, table).items:
            found[item.name] += float(item.value) * 1e-15
    return found


@pytest.fixture(scope="module")
def model(tmp_path_factory, measured_wiring) -> dict[str, float]:
    """The sizing's figures at tt with the wiring of the extracted amplifier and array in place of the budgets."""
    design = from_sizes()
    return derive(simulate(TT, design, tmp_path_factory.mktemp("model")), design, pelgrom(), measured_wiring)


def test_budgets_cover_the_measured_wiring(measured_wiring):
    budgets = wiring_for(from_sizes())
    assert all(measured_wiring[net] <= budgets[net] for net in measured_wiring)


@pytest.fixture(scope="module")
def figures(tmp_path_factory, extracted) -> dict[str, float]:
    # the sizing's operating deck with extracted copies beside its own stages, on the same bias masters:
    # one in unity feedback for the reset level, two at +-10 uV for A_ol, and one per comparator with its
    # input held where its output sits at half the supply; RST low holds OFF_OUT's keeper open
    deck = operating_deck(TT, from_sizes())
    deck.lines += [
        extracted,
        f"XEF vdd 0 xvin xvin {PINS} xon_f xoff_f xonn_f xoffr_f 0 amplifier",
        "EXP xino_p 0 xvin 0 1", f"VXP xini_p xino_p {OPEN_LOOP:g}",
        f"XEP vdd 0 xini_p xout_p {PINS} xon_p xoff_p xonn_p xoffr_p 0 amplifier",
        "EXM xino_m 0 xvin 0 1", f"VXM xini_m xino_m {-OPEN_LOOP:g}",
        f"XEM vdd 0 xini_m xout_m {PINS} xon_m xoff_m xonn_m xoffr_m 0 amplifier",
        # The comparator loops take a gain of 100, not the sizing's 1000, with which ngspice reaches this
        # deck's operating point only by source stepping. The output then sits about 1 mV off half the
        # supply, a few uV at the input.
        "ETXON xonin xvin xson mid 100", f"XEON vdd 0 xvin xonin {PINS} xson xson_off xson_n xson_r 0 amplifier",
        "ETXOFF xoffin xvin xsoff mid 100",
        f"XEOFF vdd 0 xvin xoffin {PINS} xsoff_on xsoff xsoff_n xsoff_r 0 amplifier",
    ]
    deck.figure("x_v_reset", "v(xvin)")
    deck.figure("x_a_ol", f"(v(xout_m) - v(xout_p)) / {2 * OPEN_LOOP:g}")
    deck.figure("x_on_trip", "v(xonin) - v(xvin)")
    deck.figure("x_off_trip", "v(xoffin) - v(xvin)")
    return run(deck.text(), tmp_path_factory.mktemp("amplifier_tt"), deck.names)


def test_reset_level(figures):
    assert figures["x_v_reset"] == pytest.approx(figures["v_reset"], abs=0.005)


def test_open_loop_gain(figures):
    assert figures["x_a_ol"] == pytest.approx(figures["a_ol"], rel=0.10)


@pytest.mark.parametrize("trip", ["on_trip", "off_trip"])
def test_comparator_trip_points(figures, trip):
    assert figures[f"x_{trip}"] == pytest.approx(figures[trip], abs=0.005)


# CLOSED-LOOP GAIN: the extracted amplifier on the extracted array, whose wiring from VIN to VDIFF adds to C2
@pytest.fixture(scope="module")
def closed_loop(tmp_path_factory, extraction) -> dict[str, float]:
    design = from_sizes()
    unit = design.unit
    cap = f"{unit.spice_model} w={unit.w:g} l={unit.l:g}"
    deck = ["closed-loop gain of the schematic and the extracted amplifier", header(TT), subcircuits(design),
            extraction["amplifier"], extraction["capacitors"],
            f"VDD vdd 0 {TT.vdd:g}", "XBIAS pr cas sf diff dcas on off refr vdd 0 bias", "VSF vsf 0 dc 1.5 ac 1",
            "XA vin vdiff vdd 0 diff dcas cas amp", "XCMP vdiff on_out off_out vdd 0 on off dcas comparators",
            f"XC1 vin vsf {cap} m={design.units_c1}", f"XC2 vin vdiff {cap} m=1",
            f"XE vdd 0 xvin xvdiff {PINS} xon xoff xon_n xoff_r vdd amplifier", "XEC xvin vsf xvdiff 0 capacitors",
            # a reset of 100 Tohm holds the floating inputs at the amplifiers' own levels, its pole below 0.1 Hz
            "RRESET vin vdiff 1e14", "RXRESET xvin xvdiff 1e14",
            ".control", "set num_threads=1", "op", "ac lin 1 100 100",
            "let gain = abs(v(vdiff)) / abs(v(vsf))", "let x_gain = abs(v(xvdiff)) / abs(v(vsf))",
            'echo "gain = $&gain"', 'echo "x_gain = $&x_gain"', ".endc", ".end", ""]
    return run("\n".join(deck), tmp_path_factory.mktemp("amplifier_gain"), ["gain", "x_gain"])


def test_closed_loop_gain_within_the_specification(closed_loop):
    limits = tomllib.loads((ROOT / "signoff/pixel.limits.toml").read_text())
    spec = next(spec for spec in limits["spec"] if spec["name"] == "diff_gain")
    assert spec["min"] <= closed_loop["x_gain"] <= spec["max"]


def test_gain_model_with_wiring(closed_loop, model):
    assert model["gain"] == pytest.approx(closed_loop["x_gain"], abs=0.2)


def test_closed_loop_gain_within_the_sizing_window(closed_loop):
    assert GAIN[0] <= closed_loop["x_gain"] <= GAIN[1]


# EVENT DELAY: the differencing stage and a comparator after a step of 1.3 thresholds on VSF, to the restoring
# inverter's output, reset held open; the OFF step first, then the ON step from there
OVERDRIVE = 1.3
OFF_STEP, ON_STEP = 100e-6, 600e-6


@pytest.fixture(scope="module")
def delays(tmp_path_factory, extraction, figures) -> dict[str, float]:
    design = from_sizes()
    unit = design.unit
    cap = f"{unit.spice_model} w={unit.w:g} l={unit.l:g}"
    off = -OVERDRIVE * figures["off_trip"] / design.units_c1
    on = off + OVERDRIVE * (figures["off_trip"] - figures["on_trip"]) / design.units_c1
    vsf = (f"pwl(0 1.5 {OFF_STEP:g} 1.5 {OFF_STEP + 1e-7:g} {1.5 + off:.6g} {ON_STEP:g} {1.5 + off:.6g} "
           f"{ON_STEP + 1e-7:g} {1.5 + on:.6g})")
    # the part's own schematic beside its extraction, renamed, so that the two differ only by the wiring; a reset
    # on RST before the first step opens OFF_OUT's keeper in both, which the operating point may find closed
    schematic = Amplifier(design).spice().replace(".subckt amplifier ", ".subckt amplifier_schematic ")
    deck = ["event delay of the schematic and the extracted amplifier", header(TT), subcircuits(design), schematic,
            extraction["amplifier"], extraction["capacitors"],
            f"VDD vdd 0 {TT.vdd:g}", "XBIAS pr cas sf diff dcas on off refr vdd 0 bias", f"VSF vsf 0 {vsf}",
            f"VRST rst 0 pwl(0 {TT.vdd:g} 10u {TT.vdd:g} 10.01u 0 {OFF_STEP / 2:g} 0 {OFF_STEP / 2 + 1e-8:g} {TT.vdd:g})",
            f"XS vdd 0 vin vdiff {PINS} on_out off_out on_n off_r rst amplifier_schematic",
            f"XC1 vin vsf {cap} m={design.units_c1}", f"XC2 vin vdiff {cap} m=1", "RRESET vin vdiff 1e14",
            f"XE vdd 0 xvin xvdiff {PINS} xon_out xoff_out xon_n xoff_r rst amplifier", "XEC xvin vsf xvdiff 0 capacitors",
            "RXRESET xvin xvdiff 1e14"]
    names = []
    deck += [".control", "set num_threads=1", f"tran 50n {ON_STEP + 500e-6:g}"]
    for prefix in ("", "x"):
        for output, edge, start in (("off_r", "rise", OFF_STEP), ("on_n", "fall", ON_STEP)):
            name = f"{prefix}{output[:-2]}_us"
            deck += [f"meas tran {name}_at when v({prefix}{output})={TT.vdd / 2:g} {edge}=1 td={start:g}",
                     f"let {name} = ({name}_at - {start + 1e-7:g}) * 1e6", f'echo "{name} = $&{name}"']
            names.append(name)
    deck += [".endc", ".end", ""]
    return run("\n".join(deck), tmp_path_factory.mktemp("amplifier_delay"), names)


# The sizing's model now carries the wiring budgets, the schematic does not: VDIFF's 21 fF of wiring slows the
# differencing stage and ON_OUT's 5.7 fF the rise to MON1's starved trip point, and the extracted part takes
# 37.1 us for the OFF step and 36.9 us for the ON step to its restored outputs, the part's schematic 20.8 and
# 17.8 us (test run of 2026-12-21); ON_N falls on MON1's starving current here, with no keeper from the logic
@pytest.mark.xfail(strict=True, reason="the parts' wiring, a third of VDIFF's load and most of ON_OUT's, is not in "
                   "the schematic")
@pytest.mark.parametrize("event", ["off", "on"])
def test_event_delay_follows_the_schematic(delays, event):
    assert delays[f"x{event}_us"] <= 1.2 * delays[f"{event}_us"]


# LATENCY: the latency bench on the extracted amplifier and array, with the other parts from their schematics
@pytest.fixture(scope="module")
def parts_latency(tmp_path_factory, extraction) -> dict[str, float]:
    design = from_sizes()
    schematic = [Pixel(design).parts()[name].spice() for name in ("PHOTODIODE", "FRONT", "LOGIC")]
    body = (ROOT / "benches/latency_parts.sp").read_text().splitlines()
    parts = include(design, sizes.THETA_ON, sizes.THETA_OFF, sizes.DARK)
    deck = [body[0], header(TT), f".option {BENCH_OPTIONS}", parts, *schematic,
            extraction["amplifier"], extraction["capacitors"], *body[1:]]
    folder = tmp_path_factory.mktemp("parts_latency")
    run("\n".join(deck) + "\n", folder, [])
    return latency_figures(folder / "latency.txt")


@pytest.mark.parametrize("event", ["on", "off"])
def test_latency_model_against_the_extracted_parts(parts_latency, model, event):
    assert model[f"latency_{event}_2"] * 1e6 == pytest.approx(parts_latency[f"latency_{event}_us"], rel=0.30)
