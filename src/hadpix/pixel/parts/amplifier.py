"""The cascoded differencing amplifier and the two comparators."""

from dataclasses import dataclass, field

from ...cell import Instance
from ...draw import LI_END, LICON, MCON, TAP_HEIGHT, TRACK_PITCH, VIA, VIA_END, WIRE, Row
from ...geometry import Drawing
from ...primitives.mos import label_ports
from ...tech import rule_nm
from ...units import half
from .part import Part

# COMPARATOR ROWS
# Fingers of the one 1/4 um pFET from the bottom row up: Mdp (P), MONp (O) and MOFFp (F), with "|" where the
# diffusion breaks. The rows are point-symmetric about MONp, so each group's gate centroid lies on MONp's gate.
# Neighbouring fingers of a group share their drain, so Mdp and MOFFp each have as many fingers with the source
# on the left as on the right. MONp's single finger cannot share a drain, so it sits on a diffusion of its own.
ARRANGEMENT = ("FFPPFF", "PP|O|PP", "FFPPFF")
FINGERS = {"P": ("VIN", "dp_a"), "O": ("VDIFF", "ON_OUT"), "F": ("VDIFF", "OFF_OUT")}   # gate, drain
GROUPS = {"P": "mdp", "O": "monp", "F": "moffp"}

# TRACKS, "" for an empty slot
# VIN floats between resets, so VDD tracks run along the gates' ends and between VIN's track and VDIFF's: their
# coupling adds to C2, a single 19 fF unit. The comparator outputs keep a free slot on each side, because only a
# nanoampere or so charges them and their wiring adds directly to the event latency.
COMPARATOR_LOWER = (["dp_a", "", "OFF_OUT", ""], ["dp_a", "", "ON_OUT", ""])   # by row parity
COMPARATOR_UPPER = ["VDD", "VDIFF", "VDD", "VIN"]
STRIP_LOWER = ["VDIFF", "dn_b", "ON_OUT", "", "OFF_OUT", ""]
STRIP_GATES = ("ON", "OFF", "DIFF", "CAS")   # each on a pad at the first slot, as no track joins them

# PLACEMENT (nm; x from the longest comparator row's left end, y from the n-channel strip's diffusion): the
# strip and Mdpc at the bottom, the comparator rows above. The capacitor array lands VDIFF on met2 over the
# lowest comparator diffusion, which holds no met2, and VIN and VSF in the free column between the strip and Mdpc.
ROWS_Y = 5375
MDPC_X = 19000
GAP = rule_nm("difftap.15a")   # between two diffusions of one row
LINK_OFFSET = 500              # first vertical link beyond the rows' ends
LEFT_PITCH = 2 * TRACK_PITCH   # the comparator outputs' links, a free track apart
PAD = 170                      # half height of the met1 pad under a stub's mcon and via1

# vertical links at the rows' ends, from the rows outwards; VIN's is crossed by quiet tracks only
LEFT_LINKS = ("VDIFF", "ON_OUT", "OFF_OUT")
RIGHT_LINKS = ("VIN", "dp_a", "VDD")


@dataclass(frozen=True)
class Segment:
    """One diffusion of a row: its gate length, and its diffusion and gate nets from left to right."""

    l: int
    regions: tuple[str, ...]
    gates: tuple[str, ...]


def comparator_segments(keys: str, l: int, rail: str = "VDD") -> list[Segment]:
    """A row of fingers as diffusions, with a dummy at both ends. Neighbouring fingers share a source on the
    rail or a drain of their own group; where neither is possible the diffusion breaks."""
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
    return [Segment(l, tuple(regions), tuple(gates)) for regions, gates in pieces]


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

    def __post_init__(self):
        # the rail may take tracks among the others as a shield; they meet at the links, not in the row
        span, self.span = self.span, None
        super().__post_init__()
        self.span = span
        self.jumpers = [net for net in self.jumpers if net not in (self.rail, "")]
        if span is not None:
            self.x_left, self.x_right = span

    def groups(self) -> list[tuple[str, list[int]]]:
        found: list[tuple[str, list[int]]] = []
        for index, net in enumerate(self.gates):
            if net == self.rail:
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
        first, last = self.contact_x(0), self.contact_x(len(self.gates) - 1)
        drawing.rect("npc", first - npc, y - npc, last + LICON + npc, y + LICON + npc)

    def _tracks(self, drawing: Drawing) -> None:
        if self.jumpers:
            raise ValueError(f"nets {self.jumpers} need a row's own jumpers, which a GroupedRow does not draw")
        for net, y in self.tracks():
            left, right = self.reach.get(net, (self.x_left, self.x_right))
            drawing.rect("met2", left, y - WIRE // 2, right, y + WIRE // 2, net)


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

    def rows(self) -> list[tuple[GroupedRow, int]]:
        placed, x = [], self.x
        for segment in self.segments:
            row = GroupedRow(self.polarity, self.w, segment.l, list(segment.regions), list(segment.gates), self.rail,
                             lower=list(self.lower), upper=list(self.upper), pads=self.pads)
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
                       pads=self.pads).draw(piece)
            drawing.place(piece, x, self.y, {net: net for net in piece.nets()}, "")

        # bridges over the gaps
        implant, tap_implant = ("nsdm", "psdm") if self.polarity == "n" else ("psdm", "nsdm")
        enclosure = rule_nm("nsd.5a")
        rail_y = self.tracks()[self.rail][0]
        for (left, x), (_, next_x) in zip(placed, placed[1:]):
            x1 = x + left.length
            drawing.rect(implant, x1, self.y - enclosure, next_x, self.y + self.w + enclosure)
            drawing.rect("tap", x1, rail_y - TAP_HEIGHT // 2, next_x, rail_y + TAP_HEIGHT // 2)
            drawing.rect(tap_implant, x1, rail_y - TAP_HEIGHT // 2 - enclosure, next_x,
                         rail_y + TAP_HEIGHT // 2 + enclosure)
            drawing.rect("met1", x1, rail_y - WIRE // 2, next_x, rail_y + WIRE // 2, self.rail)


def link(drawing: Drawing, net: str, x: int, ys: list[int]) -> None:
    """A met1 riser at x with a via1 onto each of the net's tracks."""
    drawing.rect("met1", x - WIRE // 2, min(ys) - VIA // 2 - VIA_END, x + WIRE // 2, max(ys) + VIA // 2 + VIA_END, net)
    for y in ys:
        drawing.rect("via1", x - VIA // 2, y - VIA // 2, x + VIA - VIA // 2, y + VIA - VIA // 2)


def cover(drawing: Drawing, source: Drawing, layers: dict[str, str | None]) -> None:
    """One rectangle over all of a block's shapes on each layer, as for its well and thick-oxide marker."""
    for layer, net in layers.items():
        box = source.bbox([layer])
        if not box.empty():
            drawing.rect(layer, box.left, box.bottom, box.right, box.top, net)


def comparator_strips(arrangement, w: int, l: int, y: int = 0) -> list[Strip]:
    """The comparator rows, all upright at one pitch and centred on the longest."""
    strips = [Strip("p", w, comparator_segments(keys, l), "VDD", COMPARATOR_LOWER[index % 2], COMPARATOR_UPPER)
              for index, keys in enumerate(arrangement)]
    longest = max(strip.length for strip in strips)

    # the stubs' met1 pads reach past the top track, towards the next row's rail on met1
    probe = Row("p", w, l, ["VDD", "VDD"], ["VDD"], "VDD", lower=list(COMPARATOR_LOWER[0]),
                upper=list(COMPARATOR_UPPER))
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


@dataclass(frozen=True)
class Amplifier(Part):
    @property
    def name(self) -> str:
        return "amplifier"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "VIN", "VDIFF", "DCAS", "CAS", "DIFF", "ON", "OFF", "ON_OUT", "OFF_OUT")

    def netlist(self) -> list[Instance]:
        d = self.design
        instances = [
            Instance("MDP", d.mdp, ("dp_a", "VIN", "VDD", "VDD")),
            Instance("MDPC", d.mdpc, ("VDIFF", "DCAS", "dp_a", "VDD")),
            Instance("MDNC", d.mdnc, ("VDIFF", "CAS", "dn_b", "VSS")),
            Instance("MDN", d.mdn, ("dn_b", "DIFF", "VSS", "VSS")),
            Instance("MONP", d.monp, ("ON_OUT", "VDIFF", "VDD", "VDD")),
            Instance("MONN", d.monn, ("ON_OUT", "ON", "VSS", "VSS")),
            Instance("MOFFP", d.moffp, ("OFF_OUT", "VDIFF", "VDD", "VDD")),
            Instance("MOFFN", d.moffn, ("OFF_OUT", "OFF", "VSS", "VSS")),
        ]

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
        if len({device.w_nm for device in (d.monn, d.moffn, d.mdn, d.mdnc)}) != 1:
            raise ValueError("the n-channel strip draws one diffusion width")

    # LAYOUT
    def draw(self) -> Drawing:
        self.check_arrangement()
        d = self.design

        # comparator rows, and the links at their ends
        comparators = comparator_strips(ARRANGEMENT, d.mdp.w_nm, d.mdp.l_nm, ROWS_Y)
        longest = max(strip.x + strip.length for strip in comparators)
        left = {net: -LINK_OFFSET - index * LEFT_PITCH for index, net in enumerate(LEFT_LINKS)}
        right = {net: longest + LINK_OFFSET + index * TRACK_PITCH for index, net in enumerate(RIGHT_LINKS)}
        links = {net: [x for x in (left.get(net), right.get(net)) if x is not None] for net in {*left, *right}}

        # n-channel strip: the comparators' current sources, then the amplifier's sink and its cascode,
        # and Mdpc on an n-well of its own; VDIFF is the first lower track of both, so one track joins them
        strip = Strip("n", d.monn.w_nm, [Segment(d.monn.l_nm, ("ON_OUT", "VSS", "OFF_OUT"), ("ON", "OFF")),
                                         Segment(d.mdn.l_nm, ("VSS", "dn_b"), ("DIFF",)),
                                         Segment(d.mdnc.l_nm, ("dn_b", "VDIFF"), ("CAS",))],
                      "VSS", STRIP_LOWER, list(STRIP_GATES), pads=STRIP_GATES)
        cascode = Strip("p", d.mdpc.w_nm, [Segment(d.mdpc.l_nm, ("VDIFF", "dp_a"), ("DCAS",))], "VDD",
                        ["VDIFF", "dp_a"], ["DCAS"], x=MDPC_X)

        # the strip's VDIFF track runs on to Mdpc's drain
        row, x = cascode.rows()[0]
        strip_links = {net: [left[net]] for net in ("VDIFF", "ON_OUT", "OFF_OUT")}
        strip_links["VDIFF"].append(x + row.via_x()["VDIFF"][0])

        drawing = Drawing()
        cascode_links = {net: [right[net]] for net in ("dp_a", "VDD")}
        blocks = [(comparators, links), ([strip], strip_links), ([cascode], cascode_links)]
        drawn = []
        for strips, block_links in blocks:
            block = Drawing()
            for each in strips:
                each.draw(block, block_links)
            wells = {"nwell": "VDD", "hvi": None} if strips[0].polarity == "p" else {"hvi": None}
            cover(drawing, block, wells)
            drawing.shapes += block.shapes
            drawn.append(block)

        # Mdpc's n-well joins the rows' above it, nearer than two thick-oxide wells may be apart
        rows_well, cascode_well = drawn[0].bbox(["nwell"]), drawn[2].bbox(["nwell"])
        drawing.rect("nwell", cascode_well.left, cascode_well.top - 5, cascode_well.right, rows_well.bottom + 5, "VDD")

        # links
        for sides in (left, right):
            for net, x in sides.items():
                ys = [y for strips, block_links in blocks if x in block_links.get(net, [])
                      for each in strips for y in each.tracks().get(net, [])]
                link(drawing, net, x, sorted(set(ys)))

        drawing.merge_layer("hvi")
        label_ports(drawing, self.ports)
        return drawing
