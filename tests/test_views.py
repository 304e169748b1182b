import re

import klayout.db as db
import pytest

from hadpix import tech
from hadpix.build import CELLS, PARTS
from hadpix.checks.enclosure import CheckError, enclosure_faults
from hadpix.primitives.mirror_tc import MirrorTestCell
from hadpix.tech import rule_nm


def parse_lef(text: str) -> dict:
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    origin = re.search(r"ORIGIN ([-\d.]+) ([-\d.]+) ;", text)
    pins = {}
    for name, body in re.findall(r"PIN (\S+)\n(.*?)END \1\n", text, re.S):
        layer = re.search(r"LAYER (\S+) ;", body).group(1)
        rects = [tuple(float(v) for v in r) for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body)]
        pins[name] = (layer, rects)
    if not size or not origin or not pins:
        raise ValueError("LEF without SIZE, ORIGIN or PIN")
    return {"size": (float(size[1]), float(size[2])), "origin": (float(origin[1]), float(origin[2])), "pins": pins}


@pytest.mark.parametrize("cell", CELLS + PARTS, ids=lambda c: c.name)
def test_lef_matches_gds(cell, tmp_path):
    paths = cell.write(tmp_path)
    lef = parse_lef(paths["lef"].read_text())
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.top_cell()
    box = top.dbbox()
    assert lef["size"] == (round(box.width(), 3), round(box.height(), 3))
    assert lef["origin"] == (round(-box.left, 3), round(-box.bottom, 3))

    by_lef = {layer.lef: layer for layer in tech.LAYERS.values() if layer.lef}
    assert set(lef["pins"]) == set(cell.ports)
    for port, (layer_name, rects) in lef["pins"].items():
        layer = by_lef[layer_name]
        labels = [t for t in top.shapes(layout.layer(layer.gds, layer.label_datatype)).each() if t.text_string == port]
        assert labels, f"no {port} label on {layer_name}"
        own = connected(layout, top, layer.name, labels[0].text_pos)[layer.name]
        for rect in rects:
            pin = db.Region(db.DBox(*rect).to_itype(layout.dbu))
            assert (pin - own).is_empty(), f"PIN {port} {rect} is not on the metal of {port}"


CONDUCTORS = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]
LINKS = [("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"),
         ("via2", "met3"), ("met3", "via3"), ("via3", "met4")]


def connected(layout, top, start: str, point) -> dict[str, db.Region]:
    """The metal of one net, grown from a labelled point through the contacts of the stack.
    A via3 over capm lands on the capacitor's top plate, not on the met3 below it."""
    def read(name):
        layer = tech.LAYERS[name]
        return db.Region(top.begin_shapes_rec(layout.layer(layer.gds, layer.datatype))).merged()

    regions = {name: read(name) for name in CONDUCTORS}
    capm = read("capm")
    net = {name: db.Region() for name in CONDUCTORS}
    net[start] = db.Region([p for p in regions[start].each() if p.inside(point)])
    while True:
        before = sum(r.count() for r in net.values())
        for lower, upper in LINKS:
            lower_seen = net[lower] - capm if (lower, upper) == ("met3", "via3") else net[lower]
            net[upper] = (net[upper] + regions[upper].interacting(lower_seen)).merged()
            upper_seen = net[upper].interacting(regions[lower] - capm) if (lower, upper) == ("met3", "via3") else net[upper]
            net[lower] = (net[lower] + regions[lower].interacting(upper_seen)).merged()
        if sum(r.count() for r in net.values()) == before:
            return net


def test_lef_parser_refuses_garbage():
    with pytest.raises(ValueError):
        parse_lef("MACRO x\nEND x\n")


def test_pfet_well_and_marker_enclose_diffusion():
    drawing = MirrorTestCell("p").drawing
    diffusion = drawing.region("diff")
    assert enclosure_faults(drawing.region("nwell"), diffusion, rule_nm("difftap.17")) == []
    assert enclosure_faults(drawing.region("hvi"), diffusion, rule_nm("difftap.22")) == []

    # the drawn well sits at the rule value, so 5 nm less fails
    assert enclosure_faults(drawing.region("nwell").sized(-5), diffusion, rule_nm("difftap.17"))
    short_marker = diffusion.sized(rule_nm("difftap.22") - 5)
    assert enclosure_faults(short_marker, diffusion, rule_nm("difftap.22"))
    assert enclosure_faults(diffusion.sized(rule_nm("difftap.22")), diffusion, rule_nm("difftap.22")) == []


def test_enclosure_check_refuses_empty_input():
    drawing = MirrorTestCell("n").drawing
    with pytest.raises(CheckError):
        enclosure_faults(drawing.region("nwell"), drawing.region("diff"), 330)
    with pytest.raises(CheckError):
        enclosure_faults(drawing.region("hvi"), db.Region(), 180)
