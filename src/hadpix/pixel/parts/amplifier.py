"""The cascoded differencing amplifier, the two comparators with the OFF cascode, the first restoring stages and
OFF_OUT's keeper."""

from dataclasses import dataclass, field

import klayout.db as db

from ...cell import Instance
from ...draw import (CONTACT_PITCH, LI_END, LICON, MCON, MCON_END, TAP_HEIGHT, TRACK_PITCH, VIA, VIA_END, WIRE,
                      Row, spread)
from ...geometry import Drawing
from ...primitives.mos import label_ports
from ...tech import rule_nm
from ...units import half, to_nm
from ..regions import origin, region
from .part import Part

# COMPARATOR ROWS
# Fingers of the one pFET from the bottom row up: Mdp (P), MONp (O) and MOFFp (F), with "|" where the
# diffusion breaks. The rows are point-symmetric about MONp, so each group's gate centroid lies on MONp's gate.
# Neighbouring fingers of a group share their drain, so Mdp and MOFFp each have as many fingers with the source
# on the left as on the right. MONp's single finger cannot share a drain, so it sits on a diffusion of its own.
ARRANGEMENT = ("FFPPFF", "PP|O|PP", "FFPPFF")
FINGERS = {"P": ("VIN", "dp_a"), "O": ("VDIFF", "ON_OUT"), "F": ("VDIFF", "off_x")}   # gate, drain
GROUPS = {"P": "mdp", "O": "monp", "F": "moffp"}

# TRACKS, "" for an empty slot
# VIN floats between resets, so VDD tracks run along the gates' ends and between VIN's track and VDIFF's: their
# coupling adds to C2, a single 19 fF unit. ON_OUT takes the slot next to the diffusion with a free slot below
# it, because only nanoamperes charge it. MOFFp's drains go to off_x, which MOFFC holds nearly still. Every row
# keeps the same slots, so that the rows keep one pitch and the groups' centroids stay on MONp.
COMPARATOR_LOWER = (["off_x", "", "dp_a"], ["ON_OUT", "", "dp_a"])   # by row parity
COMPARATOR_UPPER = ["VDD", "VDIFF", "VDD", "VIN"]
# Where the region has the height, VDIFF and VIN stand further than the track pitch from their shields, which
# takes about a tenth off VDIFF's wiring at 0.5/2 um for 1.2 um of height.
COMPARATOR_GAPS = (0, 150, 150, 100)

# PLACEMENT (nm; x from the longest comparator row's left end, y from the nFETs' diffusions)
# The nFETs stand on a VSS rail at the bottom. MOFFC and the inverters' pFETs hang mirrored from row 0's VDD
# rail inside the rows' n-well, each pFET over its nFET and MOFFC's drain over MOFFn's, so that one met1 riser
# joins each pair. Mdpc stands on row 0's rail left of the links, over MON1p. The capacitor array lands VDIFF on
# met2 over row 0's diffusion, where the row has no met2, so row 0 is placed with that band on the landing.
# VIN and VSF land in a column that the bottom rail crosses on met1 only; Mdn stands beyond it. OFF_OUT's keeper
# hangs over Mdn from a tap of its own, in a corner that the n-well leaves out.
GAP = rule_nm("difftap.15a")   # between two diffusions of one row
LINK_OFFSET = 500              # first vertical link beyond the rows' ends
TAP_TO_WELL_DIFFUSION = 760    # p-tap to diffusion in an n-well, Magic's diff/tap.20 in thick oxide
STRAP_WIDTH = 500              # poly straps under the lower level, which carry OFF to MON1S and MOFFKn
STRAP_TOP = -rule_nm("poly.8") - rule_nm("poly.2")
PAD = 170                      # half height of the met1 pad under a stub's mcon and via1

# vertical links at the rows' ends, from the rows outwards, "" for a free track; VIN's is crossed by quiet tracks
# only, and ON_OUT's keeps a free track on each side. DCAS's riser goes outermost, where Mdpc's DCAS track
# ends clear of the rows' upper tracks at every finger width.
LEFT_LINKS = ("VDIFF", "off_x", "", "ON_OUT", "", "DCAS")
RIGHT_LINKS = ("VIN", "dp_a", "VDD")


@dataclass(frozen=True)
class Segment:
    """One diffusion of a row: its gate length, and its diffusion and gate nets from left to right."""

    l: int
    regions: tuple[str, ...]
    gates: tuple[str, ...]


def comparator_segments(keys: str, l: int, rail: str = "VDD") -> list[Segment]:
    """A row of fingers as diffusions, with a dummy at both ends. Neighbouring fingers share a source on the
    rail or a drain of their own group; where neither is possible the diffusion breaks. A finger on a diffusion
    of its own turns its drain to the left, towards the links."""
    pieces: list[tuple[list[str], list[str]]] = [([rail, rail], [rail])]

    def start() -> None:
        if pieces[-1][1] and len(pieces[-1][0]) > 1:
            pieces.append(([rail], []))

    for key in keys:
        if key == "|":
            start()
            continue
        gate, drain = FINGERS[key]
        if pieces[-1][0][-1] not in (rail, drain):
            start()
        regions, gates = pieces[-1]
        regions.append(drain if regions[-1] == rail else rail)
        gates.append(gate)
    if pieces[-1][0][-1] != rail:
        start()
    regions, gates = pieces[-1]
    regions.append(rail)
    gates.append(rail)
    segments = []
    for regions, gates in pieces:
        if len(gates) == 1 and gates[0] != rail and regions == [rail, regions[-1]]:
            regions = regions[::-1]
        segments.append(Segment(l, tuple(regions), tuple(gates)))
    return segments


def comparator_dummies(arrangement=ARRANGEMENT, rail: str = "VDD") -> int:
    return sum(segment.gates.count(rail) for keys in arrangement for segment in comparator_segments(keys, 0))


# ROWS OF SEGMENTS
@dataclass
class GroupedRow(Row):
    """A row whose neighbouring gates on one net share one li stub at their middle, and whose tracks each run
    only as far as reach gives, in the row's own x.

    Fewer stubs cross fewer tracks of other nets, which matters where a gate net floats."""

    reach: dict[str, tuple[int, int]] = field(default_factory=dict)
    pads: tuple[str, ...] = ()   # gate nets whose stub ends on a pad in the first slot, with no track
    tap_contacts: bool = True    # False where another row's tap contacts the same tap
    gaps: tuple[int, ...] = ()   # space below each upper track beyond the track pitch
    straps: tuple[str, ...] = ()   # gate nets joined by poly outside the row, with no contact

    def __post_init__(self):
        # the rail may take tracks among the others as a shield; they meet at the links, not in the row
        span, self.span = self.span, None
        super().__post_init__()
        self.span = span
        for net in self.straps:
            index = self.upper.index(net)
            del self.upper[index]
            del self.upper_y[-1]
        self.jumpers = [net for net in self.jumpers if net not in (self.rail, "")]
        if span is not None:
            self.x_left, self.x_right = span
        extra = 0
        for index, gap in enumerate(self.gaps):
            extra += gap
            self.upper_y[index] += extra

    def groups(self) -> list[tuple[str, list[int]]]:
        found: list[tuple[str, list[int]]] = []
        for index, net in enumerate(self.gates):
            if net == self.rail or net in self.straps:
                continue
            if found and found[-1][0] == net and found[-1][1][-1] == index - 1:
                found[-1][1].append(index)
            else:
                found.append((net, [index]))
        return found

    def contact_x(self, gate: int) -> int:
        return self.gate_x(gate) + half(self.l - LICON)

    def stub_x(self, gates: list[int]) -> int:
        first, last = self.contact_x(gates[0]), self.contact_x(gates[-1])
        return first + half(last - first + LICON)

    def via_x(self) -> dict[str, list[int]]:
        """Where each net's vias land on its track."""
        found: dict[str, list[int]] = {}
        for index, net in enumerate(self.regions):
            if net != self.rail:
                found.setdefault(net, []).append(self.region_x(index) + half(self.sd - LICON) + half(LICON))
        for net, gates in self.groups():
            found.setdefault(net, []).append(self.stub_x(gates))
        return found

    def _upper_y(self, net: str) -> int:
        return self.upper_y[0] if net in self.pads else super()._upper_y(net)

    def tracks(self) -> list[tuple[str, int]]:
        found = [(self.rail, self.rail_y)] + list(zip(self.lower, self.lower_y))
        found += [(net, self.upper_y[0] if net in self.pads else y) for net, y in zip(self.upper, self.upper_y)]
        return [(net, y) for net, y in found if net]

    def _gates(self, drawing: Drawing) -> None:
        y = self.gate_contact_y
        poly_top = y + LICON + rule_nm("licon.8a")
        for index, net in enumerate(self.gates):
            gx = self.gate_x(index)
            drawing.rect("poly", gx, -rule_nm("poly.8"), gx + self.l, poly_top, net)
            if net in self.straps:
                continue
            x = self.contact_x(index)
            drawing.rect("licon", x, y, x + LICON, y + LICON)
            drawing.rect("li", x, y - LI_END, x + LICON, y + LICON + 90, net)
            if net == self.rail:
                rx = self.region_x(self._tie_region(index)) + half(self.sd - LICON)
                drawing.rect("li", min(rx, x), y - LI_END, max(rx, x) + LICON, y + LICON + 90, net)

        # the stubs rise on li, which couples a third as much as met1 to the tracks that they cross
        for net, gates in self.groups():
            drawing.rect("li", self.contact_x(gates[0]), y - LI_END, self.contact_x(gates[-1]) + LICON,
                         y + LICON + 90, net)
            x = self.stub_x(gates)
            track = self._upper_y(net)
            drawing.rect("li", x - LICON // 2, y, x + LICON // 2, track + MCON // 2 + LI_END, net)
            drawing.rect("mcon", x - MCON // 2, track - MCON // 2, x + MCON // 2, track + MCON // 2, net)
            drawing.rect("met1", x - WIRE // 2, track - PAD, x + WIRE // 2, track + PAD, net)
            self._via(drawing, x, track, net)
        npc = rule_nm("licon.15")
        contacted = [index for index, net in enumerate(self.gates) if net not in self.straps]
        first, last = self.contact_x(contacted[0]), self.contact_x(contacted[-1])
        drawing.rect("npc", first - npc, y - npc, last + LICON + npc, y + LICON + npc)

    def _tap(self, drawing: Drawing) -> None:
        if self.tap_contacts:
            super()._tap(drawing)
            return
        y0 = self.rail_y - TAP_HEIGHT // 2
        drawing.rect("tap", 0, y0, self.length, y0 + TAP_HEIGHT)
        enclosure = rule_nm("psd.5a")
        implant = "psdm" if self.polarity == "n" else "nsdm"
        drawing.rect(implant, -enclosure, y0 - enclosure, self.length + enclosure, y0 + TAP_HEIGHT + enclosure)
        drawing.rect("met1", 0, self.rail_y - WIRE // 2, self.length, self.rail_y + WIRE // 2, self.rail)

    def _tracks(self, drawing: Drawing) -> None:
        if self.jumpers:
            raise ValueError(f"nets {self.jumpers} need a row's own jumpers, which a GroupedRow does not draw")
        for net, y in self.tracks():
            left, right = self.reach.get(net, (self.x_left, self.x_right))
            drawing.rect("met2", left, y - WIRE // 2, right, y + WIRE // 2, net)


@dataclass
class LocalRow(GroupedRow):
    """A row with no tracks: each diffusion takes met1 over its contacts, each gate a pad, and the part wires
    them. The tap stands as close to the diffusion as the rules allow."""

    internal: tuple[str, ...] = ()   # nodes between two gates, left without contacts

    def __post_init__(self):
        super().__post_init__()
        self.lower, self.lower_y, self.track_y, self.jumpers = [], [], {}, []
        self.rail_y = -(rule_nm("difftap.15b") + TAP_HEIGHT // 2)

    def _regions(self, drawing: Drawing) -> None:
        rows = spread(self.w, LICON, CONTACT_PITCH, rule_nm("licon.5c"))
        top = rows[-1] + LICON
        for index, net in enumerate(self.regions):
            if net in self.internal:
                continue
            x = self.region_x(index) + half(self.sd - LICON)
            for y in rows:
                drawing.rect("licon", x, y, x + LICON, y + LICON)
                drawing.rect("mcon", x, y, x + MCON, y + MCON, net)
            drawing.rect("li", x, rows[0] - LI_END, x + LICON, top + LI_END, net)
            wire_x = x + half(LICON - WIRE)
            bottom = self.rail_y if net == self.rail else rows[0] - MCON_END
            drawing.rect("met1", wire_x, bottom, wire_x + WIRE, top + MCON_END, net)

    def region_centre(self, net: str) -> int:
        index = self.regions.index(net)
        return self.region_x(index) + half(self.sd - LICON) + half(LICON)

    def _rail_vias(self, drawing: Drawing, left: int, right: int) -> None:
        pass

    def _tracks(self, drawing: Drawing) -> None:
        pass


@dataclass
class Strip:
    """Segments of one polarity and width side by side from x, all on the same tracks."""

    polarity: str
    w: int
    segments: list[Segment]
    rail: str
    lower: list[str]
    upper: list[str]
    x: int = 0
    y: int = 0
    pads: tuple[str, ...] = ()
    tap_contacts: bool = True
    gaps: tuple[int, ...] = ()
    straps: tuple[str, ...] = ()

    def rows(self) -> list[tuple[GroupedRow, int]]:
        placed, x = [], self.x
        for segment in self.segments:
            row = GroupedRow(self.polarity, self.w, segment.l, list(segment.regions), list(segment.gates), self.rail,
                             lower=list(self.lower), upper=list(self.upper), pads=self.pads, gaps=self.gaps,
                             straps=self.straps)
            if row.lower != self.lower or row.upper != self.upper:
                raise ValueError(f"segment {segment} has nets off the tracks {self.lower} and {self.upper}")
            placed.append((row, x))
            x += row.length + GAP
        return placed

    @property
    def length(self) -> int:
        row, x = self.rows()[-1]
        return x + row.length - self.x

    def tracks(self) -> dict[str, list[int]]:
        row = self.rows()[0][0]
        found: dict[str, list[int]] = {}
        for net, y in row.tracks():
            found.setdefault(net, []).append(self.y + y)
        return found

    def reach(self, links: dict[str, list[int]]) -> dict[str, tuple[int, int]]:
        """Each track from its first to its last via or link; the rail's over the whole strip as well."""
        ends: dict[str, list[int]] = {}
        for row, x in self.rows():
            for net, xs in row.via_x().items():
                ends.setdefault(net, []).extend(x + each for each in xs)
        reach = {}
        for net in self.tracks():
            xs = ends.get(net, []) + links.get(net, [])
            if net == self.rail:
                reach[net] = (min([self.x - 100] + [x - VIA // 2 - VIA_END for x in xs]),
                              max([self.x + self.length + 100] + [x + VIA // 2 + VIA_END for x in xs]))
            elif xs:
                reach[net] = (min(xs) - VIA // 2 - VIA_END, max(xs) + VIA // 2 + VIA_END)
            else:
                raise ValueError(f"the track of {net} reaches no via and no link")
        return reach

    def draw(self, drawing: Drawing, links: dict[str, list[int]]) -> None:
        """The strip, its tracks reaching the links given by net. The tap, both implants and the met1 rail run
        on across the gaps between its diffusions."""
        reach = self.reach(links)
        placed = self.rows()
        for row, x in placed:
            local = {net: (left - x, right - x) for net, (left, right) in reach.items()}
            span = (min(left for left, _ in local.values()), max(right for _, right in local.values()))
            piece = Drawing()
            GroupedRow(self.polarity, self.w, row.l, list(row.regions), list(row.gates), self.rail,
                       lower=list(self.lower), upper=list(self.upper), span=span, reach=local,
                       pads=self.pads, tap_contacts=self.tap_contacts, gaps=self.gaps, straps=self.straps).draw(piece)
            drawing.place(piece, x, self.y, {net: net for net in piece.nets()}, "")

        rail_y = self.tracks()[self.rail][0]
        for (left, x), (_, next_x) in zip(placed, placed[1:]):
            bridge(drawing, self.polarity, self.rail, x + left.length, next_x, rail_y, (self.y, self.w))

    @property
    def end(self) -> int:
        return self.x + self.length

    @property
    def row(self) -> GroupedRow:
        return self.rows()[0][0]

    def via(self, net: str) -> int:
        """The x of the net's first via, a drain's or a gate stub's."""
        for row, x in self.rows():
            xs = row.via_x().get(net)
            if xs:
                return x + xs[0]
        raise ValueError(f"the strip has no via on {net}")


def bridge(drawing: Drawing, polarity: str, rail: str, x1: int, x2: int, rail_y: int,
           diffusion: tuple[int, int] | None = None, metals: tuple[str, ...] = ("met1",)) -> None:
    """The tap, its implant and the rail's metals across a gap between two diffusions, and the diffusions'
    implant, given by its bottom and height, where the gap is narrower than the implant spacing."""
    implant, tap_implant = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")
    enclosure = rule_nm("nsd.5a")
    if diffusion is not None:
        y, w = diffusion
        drawing.rect(implant, x1, y - enclosure, x2, y + w + enclosure)
    drawing.rect("tap", x1, rail_y - TAP_HEIGHT // 2, x2, rail_y + TAP_HEIGHT // 2)
    drawing.rect(tap_implant, x1, rail_y - TAP_HEIGHT // 2 - enclosure, x2, rail_y + TAP_HEIGHT // 2 + enclosure)
    for layer in metals:
        drawing.rect(layer, x1, rail_y - WIRE // 2, x2, rail_y + WIRE // 2, rail)


@dataclass
class Level:
    """Strips on one rail from left to right, each with the links that its tracks reach, upright or mirrored
    about the diffusions' lower edge at y. Neighbouring strips are bridged like the diffusions of one strip."""

    strips: list[tuple[Strip, dict[str, list[int]]]]
    y: int = 0
    mirrored: bool = False

    def at(self, local: int) -> int:
        return self.y - local if self.mirrored else self.y + local

    def track(self, strip: Strip, net: str) -> int:
        return self.at(strip.tracks()[net][0])

    @property
    def rail(self) -> int:
        strip = self.strips[0][0]
        return self.track(strip, strip.rail)

    def draw(self, drawing: Drawing) -> None:
        piece = Drawing()
        for strip, links in self.strips:
            strip.draw(piece, links)
        spacing = rule_nm("nsdm.1") + 2 * rule_nm("nsd.5a")
        for (left, _), (right, _) in zip(self.strips, self.strips[1:]):
            diffusion = (0, min(left.w, right.w)) if right.x - left.end < spacing else None
            bridge(piece, left.polarity, left.rail, left.end, right.x, left.tracks()[left.rail][0], diffusion,
                   ("met1", "met2"))
        flip = db.Trans.M0 if self.mirrored else None
        drawing.place(piece, 0, self.y, {net: net for net in piece.nets()}, "", flip=flip)


def link(drawing: Drawing, net: str, x: int, ys: list[int], vias: bool = True) -> None:
    """A met1 riser at x with a via1 onto each of the net's tracks, or without, between pads that have theirs."""
    drawing.rect("met1", x - WIRE // 2, min(ys) - VIA // 2 - VIA_END, x + WIRE // 2, max(ys) + VIA // 2 + VIA_END, net)
    for y in ys if vias else ():
        drawing.rect("via1", x - VIA // 2, y - VIA // 2, x + VIA - VIA // 2, y + VIA - VIA // 2)


def cover(drawing: Drawing, source: Drawing, layers: dict[str, str | None]) -> None:
    """One rectangle over all of a block's shapes on each layer, as for its well and thick-oxide marker."""
    for layer, net in layers.items():
        box = source.bbox([layer])
        if not box.empty():
            drawing.rect(layer, box.left, box.bottom, box.right, box.top, net)


def comparator_strips(arrangement, w: int, l: int, y: int = 0, gaps: tuple[int, ...] = ()) -> list[Strip]:
    """The comparator rows, all upright at one pitch and centred on the longest."""
    strips = [Strip("p", w, comparator_segments(keys, l), "VDD", COMPARATOR_LOWER[index % 2], COMPARATOR_UPPER,
                    gaps=gaps) for index, keys in enumerate(arrangement)]
    longest = max(strip.length for strip in strips)

    # the stubs' met1 pads reach past the top track, towards the next row's rail on met1
    probe = GroupedRow("p", w, l, ["VDD", "VDD"], ["VDD"], "VDD", lower=list(COMPARATOR_LOWER[0]),
                       upper=list(COMPARATOR_UPPER), gaps=gaps)
    top = max(probe.upper_y[-1] + PAD + rule_nm("m1.2"),
              probe.upper_y[-1] + WIRE // 2 + rule_nm("m2.2"))
    pitch = top - (probe.rail_y - WIRE // 2)
    for index, strip in enumerate(strips):
        if (longest - strip.length) % 10:
            raise ValueError(f"comparator row {index} cannot be centred on the 5 nm grid")
        strip.x = (longest - strip.length) // 2
        strip.y = y + index * pitch
    return strips


def comparator_rows(arrangement, w: int, l: int) -> Drawing:
    """The comparator rows alone, with their n-well, as the part draws them."""
    drawing = Drawing()
    for strip in comparator_strips(arrangement, w, l):
        strip.draw(drawing, {})
    block = Drawing()
    cover(block, drawing, {"nwell": "VDD", "hvi": None})
    block.shapes += drawing.shapes
    return block


def local_box(name: str) -> db.Box:
    """A floorplan region in the part's own coordinates, whose origin is the part's lower left corner."""
    x, y = (to_nm(value) for value in origin("amplifier"))
    return region(name).box.moved(-x, -y)


def pad_y(level: Level, strip: Strip) -> int:
    """The height of the strip's gate pads."""
    return level.at(strip.row.upper_y[0])


@dataclass(frozen=True)
class Amplifier(Part):
    @property
    def name(self) -> str:
        return "amplifier"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "VIN", "VDIFF", "DCAS", "CAS", "DIFF", "ON", "OFF", "ON_OUT", "OFF_OUT", "ON_N",
                "OFF_REQ", "RST")

    def netlist(self) -> list[Instance]:
        d = self.design
        instances = [
            Instance("MDP", d.mdp, ("dp_a", "VIN", "VDD", "VDD")),
            Instance("MDPC", d.mdpc, ("VDIFF", "DCAS", "dp_a", "VDD")),
            Instance("MDNC", d.mdnc, ("VDIFF", "CAS", "dn_b", "VSS")),
            Instance("MDN", d.mdn, ("dn_b", "DIFF", "VSS", "VSS")),
            Instance("MONP", d.monp, ("ON_OUT", "VDIFF", "VDD", "VDD")),
            Instance("MONN", d.monn, ("ON_OUT", "ON", "VSS", "VSS")),
            Instance("MOFFP", d.moffp, ("off_x", "VDIFF", "VDD", "VDD")),
            Instance("MOFFC", d.moffc, ("OFF_OUT", "DCAS", "off_x", "VDD")),
            Instance("MOFFN", d.moffn, ("OFF_OUT", "OFF", "VSS", "VSS")),
        ]

        # first ON stage, its nFET starved on OFF's bias, so that ON_OUT held between the rails draws no more than
        # that current; ON_N's keeper is in the logic
        instances += [Instance("MON1P", d.minvp, ("ON_N", "ON_OUT", "VDD", "VDD")),
                      Instance("MON1N", d.minvn, ("ON_N", "ON_OUT", "on1_s", "VSS")),
                      Instance("MON1S", d.minvn, ("on1_s", "OFF", "VSS", "VSS"))]

        # OFF_OUT's keeper, closed by MOFFK's pFET once OFF_OUT falls a threshold below VDD and opened by the
        # reset, so that OFF_OUT leaves the band where MOFF1 conducts from VDD to VSS
        instances += [Instance("MOFFKP", d.minvp, ("off_k", "OFF_OUT", "VDD", "VDD")),
                      Instance("MOFFKN", d.minvn, ("off_k", "OFF", "VSS", "VSS")),
                      Instance("MOFF1R", d.minvn, ("OFF_OUT", "RST", "off1_k", "VSS")),
                      Instance("MOFF1K", d.minvn, ("off1_k", "off_k", "VSS", "VSS")),
                      Instance("MOFF1P", d.minvp, ("OFF_REQ", "OFF_OUT", "VDD", "VDD")),
                      Instance("MOFF1N", d.minvn, ("OFF_REQ", "OFF_OUT", "VSS", "VSS"))]

        # the dummies at the ends of the comparator rows
        dummy = d.mdp.renamed("MDUMMY", fingers=1)
        instances += [Instance(f"DUMMY{k}", dummy, ("VDD",) * 4) for k in range(1, comparator_dummies() + 1)]
        return instances

    def check_arrangement(self) -> None:
        d = self.design
        for key, group in GROUPS.items():
            device = getattr(d, group)
            count = sum(keys.count(key) for keys in ARRANGEMENT)
            if count != device.count:
                raise ValueError(f"the comparator rows hold {count} fingers of {device.name}, which has {device.count}")
            if (device.w_nm, device.l_nm) != (d.mdp.w_nm, d.mdp.l_nm):
                raise ValueError(f"{device.name} and {d.mdp.name} must share one finger size")
        if d.monn.w_nm != d.moffn.w_nm:
            raise ValueError(f"{d.monn.name} and {d.moffn.name} share their source diffusion, so they need one W")
        if d.minvp.l_nm != d.minvn.l_nm:
            raise ValueError("the inverters' pFETs and nFETs share a gate riser, so they need one L")

    # LAYOUT
    def draw(self) -> Drawing:
        self.check_arrangement()
        d = self.design
        left = {net: -LINK_OFFSET - index * TRACK_PITCH for index, net in enumerate(LEFT_LINKS) if net}
        edge = min(left.values()) - WIRE // 2 - rule_nm("m1.2")   # right end of the devices left of the links

        def strip(polarity, device, regions, gate, lower, pads=True):
            rail = "VDD" if polarity == "p" else "VSS"
            return Strip(polarity, device.w_nm, [Segment(device.l_nm, regions, (gate,))], rail, lower, [gate],
                         pads=(gate,) if pads else ())

        # DEVICES, each inverter's pFET over its nFET. The pFETs under row 0 share its tap and Mdpc's, whose
        # contacts would otherwise interleave with their own.
        # MON1S's gate is a poly strap from MOFFn's, and MOFFK's pFET shares MOFF1's diffusion
        on_n = Strip("n", d.minvn.w_nm, [Segment(d.minvn.l_nm, ("VSS", "on1_s", "ON_N"), ("OFF", "ON_OUT"))], "VSS",
                     ["ON_N", "on1_s", ""], ["ON_OUT"], pads=("ON_OUT",), straps=("OFF",))
        on_p = strip("p", d.minvp, ("VDD", "ON_N"), "ON_OUT", ["ON_N", ""])
        off_n = strip("n", d.minvn, ("OFF_REQ", "VSS"), "OFF_OUT", ["OFF_REQ", "", ""])
        off_p = Strip("p", d.minvp.w_nm, [Segment(d.minvp.l_nm, ("OFF_REQ", "VDD", "off_k"), ("OFF_OUT", "OFF_OUT"))],
                      "VDD", ["OFF_REQ", "off_k"], ["OFF_OUT"], pads=("OFF_OUT",))
        cascode_n = strip("n", d.mdnc, ("VDIFF", "dn_b"), "CAS", ["VDIFF", "dn_b", ""])
        tail = strip("n", d.mdn, ("dn_b", "VSS"), "DIFF", ["", "dn_b", ""])
        cascode_p = strip("p", d.mdpc, ("dp_a", "VDIFF"), "DCAS", ["VDIFF", "dp_a"], pads=False)
        cascode_off = strip("p", d.moffc, ("off_x", "OFF_OUT"), "DCAS", ["off_x", "OFF_OUT"], pads=False)
        for each in (on_p, off_p, cascode_off):
            each.tap_contacts = False
        if d.monn.l_nm == d.moffn.l_nm:
            segments = [Segment(d.monn.l_nm, ("ON_OUT", "VSS", "OFF_OUT"), ("ON", "OFF"))]
        else:
            segments = [Segment(d.monn.l_nm, ("ON_OUT", "VSS"), ("ON",)),
                        Segment(d.moffn.l_nm, ("VSS", "OFF_OUT"), ("OFF",))]
        sinks = Strip("n", d.monn.w_nm, segments, "VSS", ["OFF_OUT", "", "ON_OUT"], ["ON", "OFF"], pads=("ON", "OFF"))

        # COLUMNS: MON1 and Mdpc left of the links, Mdnc's drain under VDIFF's link, then the comparators'
        # nFETs with MOFFC's drain over MOFFn's, then MOFF1; the upper level keeps its rail clear of the links
        on_n.x = edge - on_n.length
        on_p.x = edge - on_p.length
        cascode_p.x = edge - cascode_p.length
        cascode_n.x = left["VDIFF"] - cascode_n.via("VDIFF")
        drain = max(cascode_n.end + GAP + sinks.via("OFF_OUT"),
                    left["VDIFF"] + WIRE // 2 + rule_nm("m1.2") + cascode_off.via("OFF_OUT"))
        sinks.x = drain - sinks.via("OFF_OUT")
        cascode_off.x = drain - cascode_off.via("OFF_OUT")
        off_n.x = off_p.x = max(sinks.end, cascode_off.end) + GAP

        # HEIGHTS from the nFETs' diffusions: the upper level's gate pads clear of the lower level's and its
        # n-well clear of the nFETs, and row 0's met2-free band over the VDIFF landing where that leaves room
        lower_strips = (on_n, cascode_n, sinks, off_n)
        upper_strips = (on_p, cascode_off, off_p)
        probe = Drawing()
        Level([(each, {}) for each in lower_strips]).draw(probe)
        mirror = max(max(each.row.upper_y[0] + PAD for each in lower_strips) + rule_nm("m1.2")
                     + max(each.row.upper_y[0] + PAD for each in upper_strips),
                     max(each.w for each in lower_strips) + rule_nm("difftap.9") + rule_nm("difftap.17")
                     + max(each.w for each in upper_strips))
        bottom = probe.bbox().bottom
        for gaps in (COMPARATOR_GAPS, ()):
            rows = comparator_strips(ARRANGEMENT, d.mdp.w_nm, d.mdp.l_nm, gaps=gaps)
            row = rows[0].row
            band = (row.lower_y[0] + row.upper_y[0]) // 2
            y0 = 5 * round((local_box("vdiff_landing").center().y + bottom - band) / 5)
            y0 = max(y0, mirror - on_p.row.rail_y - row.rail_y)
            for each in rows:
                each.y += y0
            if rows[-1].y + rows[-1].row.upper_y[-1] + PAD - bottom <= local_box("amplifier").height():
                break

        # MON1p's level stands apart from MOFFC's, so that the links pass down between them
        rail = y0 + row.rail_y
        upper_left = Level([(on_p, {})], rail + on_p.row.rail_y, mirrored=True)
        upper = Level([(cascode_off, {"off_x": [left["off_x"]], "DCAS": [left["DCAS"]]}), (off_p, {})],
                      rail + on_p.row.rail_y, mirrored=True)
        mdpc = Level([(cascode_p, {"VDIFF": [left["VDIFF"]], "dp_a": [rows[0].via("dp_a")], "DCAS": [left["DCAS"]],
                                   "VDD": [rows[0].x]})], rail - cascode_p.row.rail_y)

        # ROWS AND LEVELS; Mdn beyond the VIN and VSF landings, which VSS crosses on met1 and dn_b on its
        # track between the two
        drawing = Drawing()
        longest = max(each.end for each in rows)
        right = {net: longest + LINK_OFFSET + index * TRACK_PITCH for index, net in enumerate(RIGHT_LINKS)}
        for each in rows:
            each.draw(drawing, {net: [x] for net, x in {**left, **right}.items()})
        for level in (upper_left, upper, mdpc):
            level.draw(drawing)
        landings = local_box("vin_landing") + local_box("vsf_landing")
        start = min(drawing.bbox().left, probe.bbox().left)
        rail_end = 100   # the rail's track starts this far before Mdn
        tail.x = max(off_n.end + GAP, start + landings.right + rule_nm("m2.2") + rail_end)
        lower = Level([(on_n, {}), (cascode_n, {"VDIFF": [left["VDIFF"]], "dn_b": [tail.via("dn_b")]}),
                       (sinks, {}), (off_n, {})])
        lower.draw(drawing)
        Level([(tail, {})]).draw(drawing)
        drawing.rect("met1", off_n.end, lower.rail - WIRE // 2, tail.x, lower.rail + WIRE // 2, "VSS")

        # LINKS at the rows' ends
        def in_rows(net):
            return [y for each in rows for y in each.tracks().get(net, [])]

        def ys(net, *placed):
            return [level.track(each, net) for level, each in placed]

        link(drawing, "VDIFF", left["VDIFF"], in_rows("VDIFF") + ys("VDIFF", (mdpc, cascode_p), (lower, cascode_n)))
        link(drawing, "off_x", left["off_x"], in_rows("off_x") + ys("off_x", (upper, cascode_off)))
        link(drawing, "ON_OUT", left["ON_OUT"], in_rows("ON_OUT") + [pad_y(lower, on_n)])
        link(drawing, "DCAS", left["DCAS"], ys("DCAS", (mdpc, cascode_p), (upper, cascode_off)))
        for net in RIGHT_LINKS:
            link(drawing, net, right[net], in_rows(net))

        # RISERS between the levels, on pads and tracks that have their own vias: the inverters' gates and
        # drains, and OFF_OUT from MOFFn's drain to MOFFC's; met2 steps at the nFETs' gate pads from the
        # comparators' drains to MON1's and MOFF1's gates
        link(drawing, "ON_OUT", on_n.via("ON_OUT"), [pad_y(lower, on_n), pad_y(upper_left, on_p)], vias=False)
        link(drawing, "ON_N", on_n.via("ON_N"), ys("ON_N", (lower, on_n), (upper_left, on_p)), vias=False)
        link(drawing, "OFF_OUT", off_n.via("OFF_OUT"), [pad_y(lower, off_n), pad_y(upper, off_p)], vias=False)
        drawing.rect("met1", off_n.via("OFF_OUT") - WIRE // 2, pad_y(upper, off_p) - WIRE // 2,
                     off_p.via("OFF_OUT") + WIRE // 2, pad_y(upper, off_p) + WIRE // 2, "OFF_OUT")
        link(drawing, "OFF_REQ", off_n.via("OFF_REQ"), ys("OFF_REQ", (lower, off_n), (upper, off_p)), vias=False)
        link(drawing, "OFF_OUT", drain, ys("OFF_OUT", (lower, sinks), (upper, cascode_off)), vias=False)
        step = pad_y(lower, off_n)
        link(drawing, "OFF_OUT", drain, [step])
        probe = Drawing()
        upper.draw(probe)
        cut = probe.bbox(["nwell"]).right
        row_tap = rows[0].y + rows[0].row.rail_y - TAP_HEIGHT // 2
        keeper = self._keeper(drawing, tail, off_p, upper, cut, step, start, bottom, row_tap)
        drawing.rect("met2", drain - VIA // 2 - VIA_END, step - WIRE // 2, keeper, step + WIRE // 2, "OFF_OUT")
        step = pad_y(lower, on_n)
        link(drawing, "ON_OUT", sinks.via("ON_OUT"), [step])
        drawing.rect("met2", on_n.via("ON_OUT"), step - WIRE // 2, sinks.via("ON_OUT") + VIA // 2 + VIA_END,
                     step + WIRE // 2, "ON_OUT")

        self._strap(drawing, "OFF")

        # one n-well over the rows and the pFETs under them, but for the keeper's corner right of MOFF1's pFETs;
        # one thick-oxide marker over the part
        box = drawing.bbox(["nwell"])
        drawing.rect("nwell", box.left, box.bottom, cut, box.top, "VDD")
        drawing.rect("nwell", cut, self._rows_well(drawing, cut), box.right, box.top, "VDD")
        drawing.merge_layer("hvi")
        off_x = max(drawing.boxes("met2", "off_x"), key=lambda box: box.width())
        drawing.label("met2", "off_x", off_x.center().x, off_x.center().y)
        label_ports(drawing, self.ports)
        return drawing

    # OFF_OUT'S KEEPER
    @staticmethod
    def _rows_well(drawing: Drawing, cut: int) -> int:
        """Bottom of the comparator rows' n-well right of the upper level's pFETs."""
        return min(box.bottom for box in drawing.boxes("nwell") if box.right > cut)

    def _keeper(self, drawing: Drawing, tail: Strip, off_p: Strip, upper: Level, cut: int, step: int, start: int,
                bottom: int, row_tap: int) -> int:
        """MOFF1R, MOFF1K and MOFFKn on one diffusion over Mdn, hanging from a tap under the rows' n-well.
        MOFFKn's gate drops past Mdn's right end to the poly strap on OFF, the tap joins VSS down Mdn's VSS
        strip, off_k runs on met2 from MOFFK's pFET clear of the VSF landing, and OFF_OUT rises from its met2
        step at MOFF1n's gate pad."""
        d = self.design
        row = LocalRow("n", d.minvn.w_nm, d.minvn.l_nm, ["OFF_OUT", "off1_k", "VSS", "off_k"], ["RST", "off_k", "OFF"],
                       "VSS", pads=("RST", "off_k"), straps=("OFF",), internal=("off1_k",))
        tail_row = tail.row
        stub = tail.x + tail_row.stub_x([0])
        x0 = max(tail.x + tail_row.gate_x(0) + tail_row.l - row.gate_x(2) - row.l // 2, cut + rule_nm("difftap.9"))
        y0 = min(self._rows_well(drawing, cut) - rule_nm("difftap.11"), row_tap - TAP_TO_WELL_DIFFUSION) - 50 \
            + row.rail_y - TAP_HEIGHT // 2
        for gate in (0, 1):
            pad = x0 + row.stub_x([gate])
            if abs(pad - stub) < WIRE + rule_nm("m1.2") + 100:
                raise ValueError(f"{self.name}: the keeper's pad at {pad} comes too near Mdn's DIFF stub at {stub}")
        piece = Drawing()
        row.draw(piece)
        drawing.place(piece, x0, y0, {net: net for net in piece.nets()}, "", flip=db.Trans.M0)
        pad_y = y0 - row.upper_y[0]
        diffusion = y0 - row.w
        middle = y0 - row.w // 2

        # gate pads on met2, for RST's label and off_k's wire
        for gate in (0, 1):
            x = x0 + row.stub_x([gate])
            drawing.rect("met2", x - VIA // 2 - VIA_END, pad_y - WIRE // 2, x + VIA // 2 + VIA_END, pad_y + WIRE // 2,
                         row.gates[gate])

        # MOFFKn's gate down past Mdn's right end to the poly strap on OFF under the lower level
        gate = x0 + row.gate_x(2)
        leg = tail.end + rule_nm("poly.4")
        gate_bottom = y0 - row.gate_contact_y - LICON - rule_nm("licon.8a")
        joint = diffusion - rule_nm("poly.4") - 65      # the leg passes under the keeper's diffusion
        drawing.rect("poly", leg, STRAP_TOP - STRAP_WIDTH, leg + STRAP_WIDTH, joint, "OFF")
        drawing.rect("poly", gate, gate_bottom, leg + STRAP_WIDTH, joint, "OFF")

        # VSS from Mdn's strip up to the keeper's tap
        strip_x = tail.x + tail_row.region_x(len(tail_row.regions) - 1) + half(tail_row.sd - WIRE)
        drawing.rect("met1", strip_x, tail_row.w // 2, strip_x + WIRE, y0 - row.rail_y + WIRE // 2, "VSS")

        # off_k on met2 beside the VSF landing: down from MOFFK's pFET drain on met1, over to the keeper's gate and drain
        landing = local_box("vsf_landing").moved(start, bottom)
        wire_y = diffusion - (diffusion - pad_y) // 2 + WIRE // 2 + 30
        drain_p = off_p.via("off_k")
        via_x = max(drain_p, landing.right + rule_nm("m2.2") + VIA // 2 + VIA_END)
        drawing.rect("met1", drain_p - WIRE // 2, wire_y - WIRE // 2, drain_p + WIRE // 2, upper.at(off_p.row.w // 2),
                     "off_k")
        drawing.rect("met1", drain_p - WIRE // 2, wire_y - WIRE // 2, via_x + VIA // 2 + VIA_END, wire_y + WIRE // 2,
                     "off_k")
        drain_k = x0 + row.region_centre("off_k")
        pad_k = x0 + row.stub_x([1])
        drawing.rect("met2", via_x - VIA // 2 - VIA_END, wire_y - WIRE // 2, drain_k + VIA // 2 + VIA_END,
                     wire_y + WIRE // 2, "off_k")
        drawing.rect("met2", pad_k - WIRE // 2, pad_y, pad_k + WIRE // 2, wire_y, "off_k")
        drawing.rect("met1", drain_k - WIRE // 2, wire_y - VIA // 2 - VIA_END, drain_k + WIRE // 2, middle, "off_k")
        for x in (via_x, drain_k):
            drawing.rect("via1", x - VIA // 2, wire_y - VIA // 2, x + VIA - VIA // 2, wire_y + VIA - VIA // 2)

        # OFF_OUT from the met2 step at MOFF1n's gate pad up to the keeper's drain
        drain_out = x0 + row.region_centre("OFF_OUT")
        drawing.rect("met2", drain_out - VIA // 2 - VIA_END, step - WIRE // 2, drain_out + VIA // 2 + VIA_END,
                     step + WIRE // 2, "OFF_OUT")
        link(drawing, "OFF_OUT", drain_out, [step])
        drawing.rect("met1", drain_out - WIRE // 2, step, drain_out + WIRE // 2, middle, "OFF_OUT")
        return drain_out

    @staticmethod
    def _strap(drawing: Drawing, net: str) -> None:
        """A poly strap under the lower level's diffusions from the first gate on the net to the furthest poly
        on the net to the right."""
        gates = sorted((box for box in drawing.boxes("poly", net) if box.bottom == -rule_nm("poly.8")),
                       key=lambda box: box.left)
        right = max(box.right for box in drawing.boxes("poly", net))
        for gate in gates:
            drawing.rect("poly", gate.left, STRAP_TOP - STRAP_WIDTH, gate.left + STRAP_WIDTH, gate.bottom, net)
        drawing.rect("poly", gates[0].left, STRAP_TOP - STRAP_WIDTH, right, STRAP_TOP, net)

