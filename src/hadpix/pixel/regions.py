"""Regions of the 40 um pixel, in um from its lower left corner."""

from dataclasses import dataclass

import klayout.db as db

from ..tech import rule_nm
from ..units import snap_up, to_nm

PIXEL_UM = 40.0
EDGE_UM = 0.5   # kept free on every side for the shared supply and bias lines, drawn at half width

DEVICE_LAYERS = ("nwell", "diff", "tap", "poly", "li", "met1", "met2", "hvi")
CAPACITOR_LAYERS = ("met3", "capm", "met4")
EVERY_LAYER = DEVICE_LAYERS + CAPACITOR_LAYERS + ("met5",)


@dataclass(frozen=True)
class Region:
    name: str
    layers: tuple[str, ...]
    box_um: tuple[float, float, float, float]
    holds: str

    @property
    def box(self) -> db.Box:
        return db.Box(*(to_nm(value) for value in self.box_um))


# The photodiode's corner holds nothing above it, the transistors share the rest on li to met2, and the
# capacitor array and the two single capacitors lie on met3 and met4 over them. Two areas of devices
# or of capacitors never overlap, and nothing overlaps the photodiode. The front starts 0.05 um past the
# photodiode's region, where Mpr's n-well, 0.97 um inside the front's left edge, keeps nwell.8's 2.0 um
# from the photodiode's well; the logic takes the rest of the band beside the photodiode.
# The amplifier's region ends half of m2.2 past its drawn part (26.32 um), and C_f's and C_refr's end
# capm.11 from their plates, which leaves the column channel between them (design review D71).
REGIONS = (
    Region("photodiode", EVERY_LAYER, (0.5, 0.5, 16.0, 16.0), "13.5 um n-well, its n-tap and the p-tap ring"),
    Region("front", DEVICE_LAYERS, (16.05, 0.5, 28.2, 16.5), "Mfb, Mn, Mcas, Mpr, Msf, Mb2"),
    Region("front_capacitor", CAPACITOR_LAYERS, (16.05, 0.5, 24.95, 15.7), "C_f"),
    Region("logic", DEVICE_LAYERS, (28.2, 0.5, 39.5, 16.5), "Mr, Mgr, the starved NAND, two inverters and pull-downs"),
    Region("logic_capacitor", CAPACITOR_LAYERS, (34.55, 0.5, 39.5, 15.7), "C_refr"),
    Region("amplifier", DEVICE_LAYERS, (0.5, 17.0, 26.4, 39.5),
           "Mdp, MONp, MOFFp, Mdpc, Mdnc, Mdn, MONn, MOFFn, MOFFC, the first inverters"),
    Region("capacitors", CAPACITOR_LAYERS, (0.66, 17.04, 39.34, 39.34), "C1, C2 and the dummy ring, 5 x 9 units"),
)

# The global lines run in these channels, which no part may draw in. Rows cross the cell only in the band
# between the photodiode and the amplifier, and columns run right of the amplifier on met1 and met2 and
# between C_f and C_refr on met3 and met4, changing layer in the band. A channel runs out to the cell's
# edge wherever its lines cross it.
CHANNELS = (
    Region("columns_above", ("met1", "met2"), (26.4, 17.0, 39.5, 40.0), "column lines right of the amplifier"),
    Region("columns_below", ("met3", "met4"), (24.95, 0.0, 34.55, 16.0),
           "column lines over the front and the logic, between C_f and C_refr"),
    Region("rows_met1_met2", ("met1", "met2"), (0.0, 16.5, 40.0, 17.0),
           "row lines, and the columns' via2 landings on met2"),
    Region("rows_met3_met4", ("met3", "met4"), (0.0, 16.0, 40.0, 17.04),
           "row lines, and the columns' via2 landings on met3"),
)

# the capacitor array's landings on met2 (a via2 in a unit's tab), which the amplifier leaves free: VIN under
# the middle dummy of the bottom row, VSF under the C1 unit above it, VDIFF under C2 in the middle
KEEPOUTS = (
    Region("vin_landing", ("met2",), (19.5, 16.9, 20.5, 17.6), "VIN's via2 to met2"),
    Region("vsf_landing", ("met2",), (19.5, 21.5, 20.5, 22.3), "VSF's via2 to met2"),
    Region("vdiff_landing", ("met2",), (19.5, 26.2, 20.5, 27.0), "VDIFF's via2 to met2"),
)

# which regions a part must lie in, layer group by layer group
PARTS = {
    "photodiode": ("photodiode",),
    "front": ("front", "front_capacitor"),
    "amplifier": ("amplifier",),
    "logic": ("logic", "logic_capacitor"),
    "capacitors": ("capacitors",),
}


# SHARED EDGES
# A part keeps half of each rule inside every edge of its region that lies within the rule of another
# part's region on that layer, so that two parts placed at their origins keep the full rule between them.
# A line in a channel keeps the same half from the parts' regions, and a part keeps it inside an edge that
# faces a channel.
EDGE_RULES = {
    "diff": "difftap.3",
    "tap": "difftap.3",
    "poly": "poly.2",
    "li": "li.3",
    "met1": "m1.2",
    "met2": "m2.2",
    "met3": "m3.2",
    "met4": "m4.2",
}


class FloorplanError(ValueError):
    pass


def clearance(layer: str) -> int:
    """Half of the layer's spacing rule, rounded up to the grid."""
    return snap_up(-(-rule_nm(EDGE_RULES[layer]) // 2))


def region(name: str) -> Region:
    for candidate in REGIONS + KEEPOUTS + CHANNELS:
        if candidate.name == name:
            return candidate
    raise FloorplanError(f"no region named {name!r}")


def overlaps() -> list[tuple[str, str]]:
    """Pairs of regions that share area on a layer; the floorplan allows none."""
    found = []
    for index, first in enumerate(REGIONS):
        for second in REGIONS[index + 1:]:
            if set(first.layers) & set(second.layers) and (first.box & second.box).area() > 0:
                found.append((first.name, second.name))
    return found


def channel_overlaps() -> list[tuple[str, str]]:
    """Pairs of a channel and a part's region that share area on a layer; the floorplan allows none."""
    found = []
    for channel in CHANNELS:
        for planned in REGIONS:
            if set(channel.layers) & set(planned.layers) and (channel.box & planned.box).area() > 0:
                found.append((channel.name, planned.name))
    return found


def origin(part: str) -> tuple[float, float]:
    """Where the part's lower left corner goes: the lower left corner of its first region."""
    if part not in PARTS:
        raise FloorplanError(f"no region is planned for part {part!r}")
    box = region(PARTS[part][0]).box_um
    return box[0], box[1]
