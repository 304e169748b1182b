"""The front end: the photoreceptor with its cascoded amplifier and feedback capacitor, and the source follower."""

from dataclasses import dataclass

from ...cell import Instance
from ...device import Mos
from ...draw import TAP_HEIGHT, VIA, VIA_END, WIRE, Row
from ...geometry import Drawing, Shape
from ...primitives.cap_array import top_plate
from ...primitives.mos import label_ports
from ...tech import rule_nm
from ...units import half
from .part import Part

# SPACINGS (nm)
ISLAND_GAP = rule_nm("difftap.15a")   # a dummy's own diffusion beside its device
GROUP_GAP = 700                       # diffusion to diffusion between groups, so their implants keep nsdm.1
CHANNEL_OFFSET = 270                  # first link line from the outermost diffusion, clear of the rows' met1
TRACK_PITCH = WIRE + rule_nm("m2.2")
EDGE_CLEAR = -(-rule_nm("m2.2") // 2)  # metal inside the sides that meet the photodiode and the logic

# C_F SIZES (nm)
ENCLOSURE = rule_nm("capm.3")
VIA2 = rule_nm("via2.1a")
VIA3 = rule_nm("via3.1")
TAB = rule_nm("capm.8") + VIA2 + rule_nm("m3.4")       # bottom plate below the capm, room for a via2
CAPM_CLEAR = rule_nm("capm.11")                        # capm to met3 of another net, and to the region's edges
PAD3 = 2 * VIA2 + rule_nm("via2.2") + 2 * rule_nm("via3.5")  # met3 that holds a via2 and a via3 side by side
STRAP4 = 600                                           # met4 from the top plate out to VP's landing


# ARRANGEMENT
BANDS = (("mpr",), ("cascode",), ("mb2",), ("mfb", "msf"))   # bottom to top, left to right

# link lines at the sides: net, and the groups whose track of that net it joins
LINKS = {
    "left": {"PD": ("cascode", "mfb"), "VP": ("cascode", "mfb", "mpr"), "VSS": ("mb2", "cascode", "mfb")},
    "right": {"VSF": ("mb2", "msf"), "VDD": ("msf", "mpr")},
}

# tracks joined across the gap between neighbours in a band
BRIDGES = (("mfb", "msf", "VSS"), ("mfb", "msf", "VP"))

# spacing of a lower band's layer (first) to an upper band's layer (second)
STACKING = {
    ("li", "li"): rule_nm("li.3"),
    ("met1", "met1"): rule_nm("m1.2"),
    ("met2", "met2"): rule_nm("m2.2"),
    ("poly", "poly"): rule_nm("poly.2"),
    ("npc", "npc"): rule_nm("npc.1"),
    ("nsdm", "nsdm"): rule_nm("nsdm.1"),
    ("psdm", "psdm"): rule_nm("nsdm.1"),
    ("nsdm", "psdm"): 0,
    ("psdm", "nsdm"): 0,
    ("nwell", "diff"): rule_nm("difftap.20"),
    ("nwell", "tap"): rule_nm("difftap.20"),
    ("diff", "nwell"): rule_nm("difftap.20"),
    ("tap", "nwell"): rule_nm("difftap.20"),
    **{(a, b): rule_nm("difftap.15a") for a in ("diff", "tap") for b in ("diff", "tap")},
}


def stacking(lower: Drawing, upper: Drawing) -> int:
    """How far the upper drawing must be lifted so that every pair in STACKING keeps its spacing. Shapes
    that come within the spacing sideways are taken as stacked, which errs on the safe side."""
    lift = None
    for (first, second), space in STACKING.items():
        for a in lower.boxes(first):
            for b in upper.boxes(second):
                if a.left < b.right + space and b.left < a.right + space:
                    need = a.top + space - b.bottom
                    lift = need if lift is None else max(lift, need)
    if lift is None:
        raise ValueError("front: two bands share no layer to stack by")
    return lift


@dataclass(frozen=True)
class Group:
    """One row of devices that share a W and L, with a dummy at each end. A dummy sits on the row's own
    diffusion where the end region is on the rail, and otherwise on an island of rail diffusion beside it,
    so that every dummy has all four terminals on the rail."""

    device: Mos
    regions: tuple[str, ...]
    gates: tuple[str, ...]
    lower: tuple[str, ...]
    upper: tuple[str, ...]
    islands: tuple[str, ...] = ()      # "left", "right"

    @property
    def rail(self) -> str:
        return "VSS" if self.device.polarity == "n" else "VDD"

    @property
    def dummies(self) -> int:
        return self.gates.count(self.rail) + len(self.islands)

    def _row(self, regions, gates, span=None) -> Row:
        d = self.device
        return Row(d.polarity, d.w_nm, d.l_nm, list(regions), list(gates), self.rail,
                   lower=list(self.lower), upper=list(self.upper), span=span)

    def rows(self, span: tuple[int, int] | None = None) -> list[tuple[int, Row]]:
        """(x offset, row) of the device row at 0 and of each island."""
        main = self._row(self.regions, self.gates)
        island = self._row((self.rail, self.rail), (self.rail,))
        placed = [(0, main)]
        if "left" in self.islands:
            placed.append((-ISLAND_GAP - island.length, island))
        if "right" in self.islands:
            placed.append((main.length + ISLAND_GAP, island))
        if span is None:
            return placed
        return [(x, self._row(row.regions, row.gates, (span[0] - x, span[1] - x))) for x, row in placed]

    def extent(self) -> tuple[int, int]:
        """Left and right ends of the diffusion, islands included."""
        placed = self.rows()
        return min(x for x, _ in placed), max(x + row.length for x, row in placed)

    def default_span(self) -> tuple[int, int]:
        placed = self.rows()
        return min(x + row.x_left for x, row in placed), max(x + row.x_right for x, row in placed)

    @property
    def main(self) -> Row:
        return self.rows()[0][1]

    def track_y(self, net: str) -> int:
        row = self.main
        if net == self.rail:
            return row.rail_y
        if net in row.track_y:
            return row.track_y[net]
        return row.upper_y[row.upper.index(net)]

    def draw(self, span: tuple[int, int]) -> Drawing:
        drawing = Drawing()
        placed = self.rows(span)
        for x, row in placed:
            part = Drawing()
            row.draw(part)
            drawing.place(part, x, 0, {net: net for net in part.nets()}, "")

        # implants joined across the island gaps
        if len(placed) > 1:
            left, right = self.extent()
            row = self.main
            enclosure = rule_nm("nsd.5a")
            diffusion, tap = ("nsdm", "psdm") if self.device.polarity == "n" else ("psdm", "nsdm")
            drawing.rect(diffusion, left - enclosure, -enclosure, right + enclosure, row.w + enclosure)
            half_tap = TAP_HEIGHT // 2 + enclosure
            drawing.rect(tap, left - enclosure, row.rail_y - half_tap, right + enclosure, row.rail_y + half_tap)
        return drawing


@dataclass(frozen=True)
class Front(Part):
    """Four bands of rows, bottom to top: Mpr in its own n-well, the cascode row (Mn and Mcas), Mb2, and
    Mfb beside Msf. The bands' tracks join on met1 link lines at both sides, PD, VP and VSS on the left,
    VSF and VDD on the right. C_f lies over the cascode, Mb2 and feedback rows, on the left, and its bottom
    plate carries PD.

    The sizing code chooses the drawn size of Mpr, Mb2, Mfb and Msf so that these rows fit the front's
    region (hadpix.pixel.sizing, FRONT_SCALES)."""

    @property
    def name(self) -> str:
        return "front"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "VPH", "PD", "PR", "CAS", "SF", "VP", "VSF")

    # GROUPS AND BANDS
    def groups(self) -> dict[str, Group]:
        d = self.design
        return {
            "mpr": Group(d.mpr, ("VDD", "VDD", "VP"), ("VDD", "PR"), ("VP",), ("PR",), ("right",)),
            "cascode": Group(d.mn, ("VSS", "VSS", "pr_x", "VP"), ("VSS", "PD", "CAS"), ("pr_x", "VP"),
                             ("CAS", "PD"), ("right",)),
            "mb2": Group(d.mb2, ("VSS", "VSS", "VSF"), ("VSS", "SF"), ("VSF",), ("SF",), ("right",)),
            "mfb": Group(d.mfb, ("VPH", "PD"), ("VP",), ("VPH", "PD"), ("VP",), ("left", "right")),
            "msf": Group(d.msf, ("VDD", "VSF"), ("VP",), ("VDD", "VSF"), ("VP",), ("left", "right")),
        }

    def netlist(self) -> list[Instance]:
        d = self.design
        instances = [
            Instance("MFB", d.mfb, ("VPH", "VP", "PD", "VSS")),
            Instance("MN", d.mn, ("pr_x", "PD", "VSS", "VSS")),
            Instance("MCAS", d.mcas, ("VP", "CAS", "pr_x", "VSS")),
            Instance("MPR", d.mpr, ("VP", "PR", "VDD", "VDD")),
            Instance("CF", d.feedback, ("VP", "PD")),
            Instance("MSF", d.msf, ("VDD", "VP", "VSF", "VSS")),
            Instance("MB2", d.mb2, ("VSF", "SF", "VSS", "VSS")),
        ]

        # dummies, every terminal on their row's rail
        count = 0
        for group in self.groups().values():
            dummy = group.device.renamed("MDUMMY", fingers=1)
            for _ in range(group.dummies):
                count += 1
                instances.append(Instance(f"DUMMY{count}", dummy, (group.rail,) * 4))
        return instances

    # PLACEMENT
    def placement(self) -> dict[str, tuple[int, int]]:
        """Offset of each group: bands stacked as close as the layers below allow, their rails level, groups
        left to right."""
        groups = self.groups()
        offsets = {}
        below = None
        for band in BANDS:
            x = 0
            for name in band:
                left, right = groups[name].extent()
                offsets[name] = (x - left, -groups[name].main.rail_y)
                x += right - left + GROUP_GAP
            drawn = Drawing()
            for name in band:
                drawn.place(groups[name].draw(groups[name].default_span()), *offsets[name], {}, "")
            if below is not None:
                lift = stacking(below, drawn)
                for name in band:
                    offsets[name] = (offsets[name][0], offsets[name][1] + lift)
                drawn = Drawing([Shape(s.layer, s.box.moved(0, lift), s.net) for s in drawn.shapes])
            below = drawn
        return offsets

    def channels(self, offsets) -> dict[tuple[str, str], int]:
        """x of each link line, keyed by side and net."""
        groups = self.groups()
        left = min(offsets[name][0] + groups[name].extent()[0] for name in groups)
        right = max(offsets[name][0] + groups[name].extent()[1] for name in groups)
        lines = {}
        for index, net in enumerate(LINKS["left"]):
            lines[("left", net)] = left - CHANNEL_OFFSET - index * TRACK_PITCH
        for index, net in enumerate(LINKS["right"]):
            lines[("right", net)] = right + CHANNEL_OFFSET + index * TRACK_PITCH
        return lines

    # DRAWING
    def drawable(self) -> None:
        """The rows hold one gate per device, and Mn and Mcas share one. The netlist does not depend on
        this, because the sizing writes the pixel for designs that are never drawn."""
        d = self.design
        for device in (d.mfb, d.mn, d.mcas, d.mpr, d.msf, d.mb2):
            if device.count != 1:
                raise ValueError(f"front: {device.name} has {device.count} gates, and the front draws one")
        if (d.mn.model, d.mn.w_nm, d.mn.l_nm) != (d.mcas.model, d.mcas.w_nm, d.mcas.l_nm):
            raise ValueError("front: MN and MCAS share a row, so they must have one model, W and L")

    def draw(self) -> Drawing:
        self.drawable()
        groups = self.groups()
        offsets = self.placement()
        lines = self.channels(offsets)
        drawing = Drawing()

        # groups, their tracks out to the link lines they join
        spans = {}
        for name, group in groups.items():
            dx, dy = offsets[name]
            start, end = group.default_span()
            for (side, net), x in lines.items():
                if name in LINKS[side][net]:
                    if side == "left":
                        start = min(start, x - dx - VIA // 2 - VIA_END)
                    else:
                        end = max(end, x - dx + VIA // 2 + VIA_END)
            spans[name] = (start + dx, end + dx)
            part = group.draw((start, end))
            drawing.place(part, dx, dy, {net: net for net in part.nets()}, "")

        # link lines on met1 with a via1 onto each track they join
        for (side, net), x in lines.items():
            ys = [groups[name].track_y(net) + offsets[name][1] for name in LINKS[side][net]]
            drawing.rect("met1", x - WIRE // 2, min(ys) - VIA // 2 - VIA_END, x + WIRE // 2,
                         max(ys) + VIA // 2 + VIA_END, net)
            for y in ys:
                drawing.rect("via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

        # bridges between neighbours in a band
        for left, right, net in BRIDGES:
            y = groups[left].track_y(net) + offsets[left][1]
            if y != groups[right].track_y(net) + offsets[right][1]:
                raise ValueError(f"front: {net} tracks of {left} and {right} do not line up")
            drawing.rect("met2", spans[left][1] - 5, y - WIRE // 2, spans[right][0] + 5, y + WIRE // 2, net)

        # The part's lower left corner goes to the region's, so the marker is drawn EDGE_CLEAR past the
        # outermost track ends to hold the metal that far inside the edge shared with the photodiode.
        # It stays short on the right, where it keeps hvi.2a from the logic's marker.
        outline = drawing.bbox(("met1", "met2")).left - EDGE_CLEAR
        marker = drawing.bbox(("hvi",))
        if outline < marker.left:
            drawing.rect("hvi", outline, marker.bottom, marker.left, marker.top)
        for layer in ("hvi", "nwell"):
            drawing.merge_layer(layer)
        self._feedback(drawing, groups, offsets)
        label_ports(drawing, self.ports)
        return drawing

    # C_F
    def _feedback(self, drawing: Drawing, groups, offsets) -> None:
        """C_f over the cascode and feedback rows. The bottom plate (PD) reaches the cascode row's PD track
        through a via2 in its tab, and the top plate (VP) goes down on a met4 strap to a landing on the same
        row's VP track, CAPM_CLEAR below the capm."""
        side = self.design.feedback.w_nm
        pd_y = groups["cascode"].track_y("PD") + offsets["cascode"][1]
        vp_y = groups["cascode"].track_y("VP") + offsets["cascode"][1]
        m3, m4 = rule_nm("m3.4"), rule_nm("m4.3")

        # bottom plate and capm; PD is the top track of its row, so its via2 pad grows upwards
        via_y = pd_y - WIRE // 2 + rule_nm("via2.4")
        x0 = drawing.bbox().left + CAPM_CLEAR
        y0 = via_y - m3
        cx, cy = x0 + ENCLOSURE, y0 + TAB
        drawing.rect("met3", x0, y0, cx + side + ENCLOSURE, cy + side + ENCLOSURE, "PD")
        drawing.rect("capm", cx, cy, cx + side, cy + side)
        self._via2(drawing, cx + half(side - VIA2), via_y, "PD")

        # top plate: via3 array under a met4 pad
        inset = top_plate(drawing, cx, cy, side, "VP")

        # VP's landing: the rail lies below its track, so the via2 pad grows downwards
        via_y = vp_y + WIRE // 2 - rule_nm("via2.4") - VIA2
        enclosure = rule_nm("via3.5")
        pad_y = via_y - enclosure
        pad_top = via_y + VIA2 + enclosure
        if cy - pad_top < CAPM_CLEAR:
            raise ValueError(f"front: VP's landing lies {cy - pad_top} nm below the capm, short of {CAPM_CLEAR} nm")
        px = cx + side - inset - STRAP4
        drawing.rect("met3", px, pad_y, px + PAD3, pad_top, "VP")
        self._via2(drawing, px + enclosure, via_y, "VP")
        v3x = px + PAD3 - enclosure - VIA3
        drawing.rect("via3", v3x, via_y, v3x + VIA3, via_y + VIA2)
        drawing.rect("met4", px, pad_y, max(px + STRAP4, v3x + VIA3 + m4), cy + inset + STRAP4, "VP")

    @staticmethod
    def _via2(drawing: Drawing, x: int, y: int, net: str) -> None:
        """A via2 at (x, y) on a met2 pad that encloses it, over the track that it lands on."""
        drawing.rect("via2", x, y, x + VIA2, y + VIA2)
        enclosure, end = rule_nm("via2.4"), rule_nm("via2.5")
        drawing.rect("met2", x - end, y - enclosure, x + VIA2 + end, y + VIA2 + enclosure, net)
