"""Drawing helpers shared by the primitives: contact arrays, the MOS row and its tracks."""

from dataclasses import dataclass, field

import klayout.db as db

from .geometry import Drawing
from .tech import rule_nm
from .units import half

# CONTACT AND WIRE SIZES
LICON = rule_nm("licon.1")
MCON = rule_nm("ct.1")
CONTACT_PITCH = max(LICON + rule_nm("licon.2"), MCON + rule_nm("ct.2"))  # licon stacked under mcon
VIA = rule_nm("via.1a")
VIA_PITCH = VIA + rule_nm("via.2")
WIRE = VIA + 2 * rule_nm("via.4a")          # met1 and met2 wires that take a via1 across
TRACK_PITCH = WIRE + rule_nm("m2.2")
VIA_END = rule_nm("via.5a")                  # wire end beyond a via
MCON_END = rule_nm("m1.5")                   # wire end beyond an mcon
LI_END = rule_nm("li.5")
TAP_HEIGHT = LICON + 2 * rule_nm("licon.7")


def spread(length: int, size: int, pitch: int, margin: int) -> list[int]:
    """Offsets of as many cuts as fit in a length with a margin at both ends, centred."""
    count = max(1, (length - 2 * margin - size) // pitch + 1)
    span = (count - 1) * pitch + size
    start = half(length - span)
    if start < margin:
        raise ValueError(f"{length} nm holds no {size} nm cut with {margin} nm margins")
    return [start + index * pitch for index in range(count)]


def centroid_order(counts: dict[str, int]) -> list[str]:
    """Units of several groups in a row whose centroids coincide: a palindrome where
    at most one group has an odd count, otherwise the closest interleave."""
    odd = [group for group, count in counts.items() if count % 2]
    halves = {group: count // 2 for group, count in counts.items()}
    if len(odd) > 1:
        halves = dict(counts)
    left: list[str] = []
    remaining = dict(halves)
    total = sum(halves.values())
    for step in range(total):
        # spread each group evenly: take the group that is furthest behind its share
        group = max(remaining, key=lambda g: (halves[g] * (step + 1) / total - (halves[g] - remaining[g]), g)
                    if remaining[g] else (-1e9, g))
        left.append(group)
        remaining[group] -= 1
    if len(odd) > 1:
        return left
    return left + odd + left[::-1]


@dataclass
class Row:
    """One row of thick-oxide gates on a shared diffusion, with its contacts, body tap and tracks.

    regions[i] is the net of the diffusion left of gates[i]. Gate nets take met2 tracks above the
    row, diffusion nets tracks below it, and the rail runs over the body tap at the bottom. A gate
    on the rail is tied by li to a neighbouring diffusion on the rail (a dummy)."""

    polarity: str
    w: int
    l: int
    regions: list[str]
    gates: list[str]
    rail: str
    lower: list[str] = field(default_factory=list)
    upper: list[str] = field(default_factory=list)
    span: tuple[int, int] | None = None   # track ends, where a cell joins rows at its sides

    def __post_init__(self):
        if len(self.regions) != len(self.gates) + 1:
            raise ValueError("a row needs one diffusion net more than gates")
        for net in self.regions:
            if net != self.rail and net not in self.lower:
                self.lower.append(net)
        for net in self.gates:
            if net != self.rail and net not in self.upper:
                self.upper.append(net)
        self.sd = max(LICON + 2 * rule_nm("licon.11"), rule_nm("poly.7"),
                      2 * (WIRE + rule_nm("m1.2")) - self.l)
        self.pitch = self.sd + self.l
        self.length = len(self.regions) * self.sd + len(self.gates) * self.l
        spacing = rule_nm("licon.14") if self.polarity == "n" else rule_nm("licon.9_psd.5a")
        self.gate_contact_y = self.w + spacing
        self.track_y: dict[str, int] = {}
        self.lower_y = [-(rule_nm("m2.2") + WIRE // 2 + 60 + index * TRACK_PITCH)
                        for index in range(len(self.lower))]
        tap_spacing = rule_nm("difftap.15b") if self.polarity == "n" else rule_nm("difftap.3")
        self.rail_y = min(-(tap_spacing + TAP_HEIGHT // 2),
                          (self.lower_y[-1] if self.lower_y else 0) - TRACK_PITCH - 60)
        top_of_contact = self.gate_contact_y + LICON
        self.upper_y = [top_of_contact + 330 + index * TRACK_PITCH for index in range(len(self.upper))]
        for net, y in zip(self.lower, self.lower_y):
            self.track_y[net] = y
        self.jumpers = [net for net in self.lower if net in self.upper]
        self.jumper_x = [-500 - index * TRACK_PITCH for index in range(len(self.jumpers))]
        self.x_left = min([-100] + [x - WIRE // 2 - VIA_END for x in self.jumper_x])
        self.x_right = self.length + 100
        if self.span is not None:
            if self.span[0] > self.x_left or self.span[1] < self.x_right:
                raise ValueError(f"track span {self.span} is shorter than the row ({self.x_left}, {self.x_right})")
            self.x_left, self.x_right = self.span

    def region_x(self, index: int) -> int:
        return index * self.pitch

    def gate_x(self, index: int) -> int:
        return index * self.pitch + self.sd

    def draw(self, drawing: Drawing) -> None:
        self._diffusion(drawing)
        self._regions(drawing)
        self._gates(drawing)
        self._tap(drawing)
        self._tracks(drawing)
        self._wells(drawing)

    # DIFFUSION AND IMPLANT
    def _diffusion(self, drawing: Drawing) -> None:
        drawing.rect("diff", 0, 0, self.length, self.w)
        enclosure = rule_nm("nsd.5a")
        implant = "nsdm" if self.polarity == "n" else "psdm"
        drawing.rect(implant, -enclosure, -enclosure, self.length + enclosure, self.w + enclosure)

    # SOURCE AND DRAIN CONTACTS, STRIPS DOWN TO THEIR TRACKS
    def _regions(self, drawing: Drawing) -> None:
        rows = spread(self.w, LICON, CONTACT_PITCH, rule_nm("licon.5c"))
        top = rows[-1] + LICON
        for index, net in enumerate(self.regions):
            x = self.region_x(index) + half(self.sd - LICON)
            for y in rows:
                drawing.rect("licon", x, y, x + LICON, y + LICON)
                drawing.rect("mcon", x, y, x + MCON, y + MCON, net)
            li_top = top + LI_END
            if net == self.rail and self._tied_gate(index) is not None:
                li_top = self.gate_contact_y + LICON + 90
            drawing.rect("li", x, rows[0] - LI_END, x + LICON, li_top, net)
            wire_x = x + half(LICON - WIRE)
            if net == self.rail:
                bottom = self.rail_y
            else:
                bottom = self.track_y[net] - VIA // 2 - VIA_END
                self._via(drawing, x + half(LICON), self.track_y[net], net)
            drawing.rect("met1", wire_x, bottom, wire_x + WIRE, top + MCON_END, net)

    def _tied_gate(self, region: int) -> int | None:
        """The rail gate that this rail diffusion ties, if any."""
        for gate in (region - 1, region):
            if 0 <= gate < len(self.gates) and self.gates[gate] == self.rail and self._tie_region(gate) == region:
                return gate
        return None

    def _tie_region(self, gate: int) -> int:
        left, right = gate, gate + 1
        choices = [r for r in (left, right) if self.regions[r] == self.rail]
        if not choices:
            raise ValueError(f"gate {gate} is on the rail {self.rail} but neither neighbour diffusion is")
        ends = [r for r in choices if r in (0, len(self.regions) - 1)]
        return (ends or choices)[0]

    # GATES, GATE CONTACTS AND STUBS UP TO THEIR TRACKS
    def _gates(self, drawing: Drawing) -> None:
        y = self.gate_contact_y
        poly_top = y + LICON + rule_nm("licon.8a")
        contacts = []
        for index, net in enumerate(self.gates):
            gx = self.gate_x(index)
            drawing.rect("poly", gx, -rule_nm("poly.8"), gx + self.l, poly_top, net)
            x = gx + half(self.l - LICON)
            contacts.append(x)
            drawing.rect("licon", x, y, x + LICON, y + LICON)
            drawing.rect("li", x, y - LI_END, x + LICON, y + LICON + 90, net)
            if net == self.rail:
                region = self._tie_region(index)
                rx = self.region_x(region) + half(self.sd - LICON)
                drawing.rect("li", min(rx, x), y - LI_END, max(rx, x) + LICON, y + LICON + 90, net)
                continue
            drawing.rect("mcon", x, y, x + MCON, y + MCON, net)
            wire_x = x + half(LICON - WIRE)
            track = self._upper_y(net)
            drawing.rect("met1", wire_x, y - MCON_END, wire_x + WIRE, track + VIA // 2 + VIA_END, net)
            self._via(drawing, x + half(LICON), track, net)
        npc = rule_nm("licon.15")
        drawing.rect("npc", contacts[0] - npc, y - npc, contacts[-1] + LICON + npc, y + LICON + npc)

    def _upper_y(self, net: str) -> int:
        return self.upper_y[self.upper.index(net)]

    # BODY TAP UNDER THE RAIL
    def _tap(self, drawing: Drawing) -> None:
        y0 = self.rail_y - TAP_HEIGHT // 2
        drawing.rect("tap", 0, y0, self.length, y0 + TAP_HEIGHT)
        enclosure = rule_nm("psd.5a")
        implant = "psdm" if self.polarity == "n" else "nsdm"
        drawing.rect(implant, -enclosure, y0 - enclosure, self.length + enclosure, y0 + TAP_HEIGHT + enclosure)
        cy = self.rail_y - LICON // 2
        columns = spread(self.length, LICON, CONTACT_PITCH, rule_nm("licon.7"))
        for x in columns:
            drawing.rect("licon", x, cy, x + LICON, cy + LICON)
            drawing.rect("mcon", x, cy, x + MCON, cy + MCON, self.rail)
        drawing.rect("li", columns[0] - LI_END, cy, columns[-1] + LICON + LI_END, cy + LICON, self.rail)
        left, right = min(0, columns[0] - MCON_END), max(self.length, columns[-1] + MCON + MCON_END)
        drawing.rect("met1", left, self.rail_y - WIRE // 2, right, self.rail_y + WIRE // 2, self.rail)
        self._rail_vias(drawing, left, right)

    def _rail_vias(self, drawing: Drawing, left: int, right: int) -> None:
        for x in spread(right - left, VIA, VIA_PITCH, VIA_END):
            drawing.rect("via1", left + x, self.rail_y - VIA // 2, left + x + VIA, self.rail_y + VIA // 2)

    # MET2 TRACKS AND JUMPERS
    def _tracks(self, drawing: Drawing) -> None:
        for net, y in [(self.rail, self.rail_y)] + list(zip(self.lower, self.lower_y)) + list(zip(self.upper, self.upper_y)):
            drawing.rect("met2", self.x_left, y - WIRE // 2, self.x_right, y + WIRE // 2, net)
        for net, x in zip(self.jumpers, self.jumper_x):
            low, high = self.track_y[net], self._upper_y(net)
            drawing.rect("met1", x - WIRE // 2, low - VIA // 2 - VIA_END, x + WIRE // 2, high + VIA // 2 + VIA_END, net)
            self._via(drawing, x, low, net)
            self._via(drawing, x, high, net)

    def _via(self, drawing: Drawing, x: int, y: int, net: str) -> None:
        drawing.rect("via1", x - VIA // 2, y - VIA // 2, x + VIA - VIA // 2, y + VIA - VIA // 2)

    # WELL AND THICK-OXIDE MARKER
    def _wells(self, drawing: Drawing) -> None:
        tap_bottom = self.rail_y - TAP_HEIGHT // 2
        body = db.Box(0, tap_bottom, self.length, self.w)
        if self.polarity == "p":
            enclosure = max(rule_nm("difftap.17"), rule_nm("difftap.19"))
            drawing.rect("nwell", body.left - enclosure, body.bottom - enclosure,
                         body.right + enclosure, body.top + enclosure, self.rail)
        marker = body + db.Box(0, -rule_nm("poly.8"), self.length, self.gate_contact_y + LICON + rule_nm("licon.8a"))
        if self.polarity == "p":
            marker = marker.enlarged(max(rule_nm("difftap.17"), rule_nm("difftap.19")))
        enclosure = rule_nm("difftap.22")
        drawing.rect("hvi", marker.left - enclosure, marker.bottom - enclosure,
                     marker.right + enclosure, marker.top + enclosure)
