"""The photodiode: the n-well with its n-tap on PD, inside a closed p-tap guard ring on VSS."""

from dataclasses import dataclass

from ...cell import Instance
from ...draw import LICON, MCON, TAP_HEIGHT, VIA, VIA_END, WIRE
from ...geometry import Drawing
from ...primitives.guard_ring import GuardRing
from ...primitives.mos import label_ports
from ...tech import rule_nm
from ...units import half, to_nm, to_um
from ..regions import region
from .part import Part

CLEARANCE = rule_nm("difftap.20")         # ring to the thick-oxide well
TAP_INSET = rule_nm("difftap.19")         # well beyond the n-tap
PAD = MCON + 2 * VIA_END                  # met1 over the mcon and the via1 stacked on it
EDGE_CLEAR = -(-rule_nm("m2.2") // 2)     # met2 inside the right side, which meets the front


@dataclass(frozen=True)
class Photodiode(Part):
    """The benches add the junction itself (pixel_photodiode), so the netlist holds no device and both ports
    reach only the drawing.

    The well carries the thick-oxide marker, which ends at the well's edge. The ring lies outside the
    marker as a plain p-tap: with the marker grown over it as well (difftap.22), the part would be 40 nm
    wider than its 15.5 um region. The n-tap sits in the middle of the well's right side, and PD leaves
    it on met2 over the ring, stopping EDGE_CLEAR inside the region's right edge, which it shares with
    the front."""

    @property
    def name(self) -> str:
        return "photodiode"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("PD", "VSS")

    def netlist(self) -> list[Instance]:
        return []

    @property
    def bare_ports(self) -> tuple[str, ...]:
        return self.ports

    @property
    def well(self) -> int:
        return to_nm(self.design.pd_um)

    @property
    def ring(self) -> GuardRing:
        side = to_um(self.well + 2 * CLEARANCE)
        return GuardRing("ptap", side, side, cell_name="photodiode_ring")

    def draw(self) -> Drawing:
        well = self.well
        drawing = Drawing()

        # WELL AND MARKER
        drawing.rect("nwell", 0, 0, well, well, "PD")
        drawing.rect("hvi", 0, 0, well, well)

        # N-TAP AT THE RIGHT SIDE
        x0 = well - TAP_INSET - TAP_HEIGHT
        y0 = half(well - TAP_HEIGHT)
        drawing.rect("tap", x0, y0, x0 + TAP_HEIGHT, y0 + TAP_HEIGHT, "PD")
        implant = rule_nm("nsd.5a")
        drawing.rect("nsdm", x0 - implant, y0 - implant, x0 + TAP_HEIGHT + implant, y0 + TAP_HEIGHT + implant)
        cx, cy = x0 + half(TAP_HEIGHT - LICON), y0 + half(TAP_HEIGHT - LICON)
        drawing.rect("licon", cx, cy, cx + LICON, cy + LICON)
        li_end = rule_nm("li.5")
        drawing.rect("li", cx, cy - li_end, cx + LICON, cy + LICON + li_end, "PD")
        drawing.rect("mcon", cx, cy, cx + MCON, cy + MCON, "PD")
        px, py = cx + half(MCON) - half(PAD), cy + half(MCON) - half(PAD)
        drawing.rect("met1", px, py, px + PAD, py + PAD, "PD")
        vx, vy = cx + half(MCON) - VIA // 2, cy + half(MCON) - VIA // 2
        drawing.rect("via1", vx, vy, vx + VIA, vy + VIA)

        # RING WITHOUT ITS MARKER
        ring = Drawing()
        self.ring.draw_into(ring, "VSS", -CLEARANCE, -CLEARANCE)
        drawing.shapes += [shape for shape in ring.shapes if shape.layer != "hvi"]

        # PD OUT OVER THE RING ON MET2
        right = drawing.bbox().left + region("photodiode").box.width() - EDGE_CLEAR
        wire_y = vy + VIA // 2 - WIRE // 2
        drawing.rect("met2", vx - VIA_END, wire_y, right, wire_y + WIRE, "PD")

        label_ports(drawing, self.ports, layers={"PD": "met2", "VSS": "met1"})
        return drawing
