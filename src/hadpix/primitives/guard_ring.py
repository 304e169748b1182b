"""Closed guard rings: a p-tap ring in the substrate, or an n-tap ring inside an n-well that covers the ring and all it encloses."""

from dataclasses import dataclass

from ..cell import Cell, Instance
from ..draw import CONTACT_PITCH, LICON, MCON, TAP_HEIGHT, spread
from ..geometry import Drawing
from ..tech import rule_nm
from ..units import half, to_nm
from .mos import label_ports

KINDS = ("ptap", "nwell")


@dataclass(frozen=True)
class GuardRing(Cell):
    """A ring of tap `width` um wide around a clear box of w by h um, its inner corner at the origin."""

    kind: str
    w: float
    h: float
    width: float = TAP_HEIGHT / 1000
    cell_name: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"guard ring kind '{self.kind}' is not one of {KINDS}")
        if to_nm(self.width) < TAP_HEIGHT:
            raise ValueError(f"ring width {self.width} um is below the contacted tap width {TAP_HEIGHT / 1000} um "
                             "(licon.1 and licon.7 on both sides)")
        if to_nm(self.w) <= 0 or to_nm(self.h) <= 0:
            raise ValueError("a guard ring encloses a box of positive size")

    @property
    def name(self) -> str:
        return self.cell_name or f"{self.kind}_ring_{to_nm(self.w)}x{to_nm(self.h)}_w{to_nm(self.width)}"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("RING",)

    def netlist(self) -> list[Instance]:
        return []

    def draw(self) -> Drawing:
        drawing = Drawing()
        self.draw_into(drawing, "RING")
        label_ports(drawing, self.ports, layer="met1")
        return drawing

    def draw_into(self, drawing: Drawing, net: str, x0: int = 0, y0: int = 0) -> None:
        w, h, width = to_nm(self.w), to_nm(self.h), to_nm(self.width)
        left, bottom, right, top = x0, y0, x0 + w, y0 + h

        # tap ring as four sides that overlap at the corners
        sides = [(left - width, bottom - width, right + width, bottom),
                 (left - width, top, right + width, top + width),
                 (left - width, bottom, left, top),
                 (right, bottom, right + width, top)]
        for side in sides:
            drawing.rect("tap", *side)
        implant = "psdm" if self.kind == "ptap" else "nsdm"
        enclosure = rule_nm("psd.5a")
        self._band(drawing, implant, left, bottom, right, top, -enclosure, width + enclosure, None)

        # contacts down the middle of each side, li and met1 rings over them
        # the corner squares hold no contact, so the li band reaches past every contact
        middle = half(width)
        for x in spread(right - left, LICON, CONTACT_PITCH, 0):
            for y in (bottom - middle - LICON // 2, top + middle - LICON // 2):
                self._contact(drawing, left + x, y, net)
        inner_margin = middle + LICON // 2 + rule_nm("licon.2")
        for y in spread(top - bottom - 2 * inner_margin, LICON, CONTACT_PITCH, 0):
            for x in (left - middle - LICON // 2, right + middle - LICON // 2):
                self._contact(drawing, x, bottom + inner_margin + y, net)
        self._band(drawing, "li", left, bottom, right, top, middle - LICON // 2, middle + LICON // 2, net)
        wire = LICON + 2 * rule_nm("m1.4") + 30
        self._band(drawing, "met1", left, bottom, right, top, middle - wire // 2, middle + wire // 2, net)

        # well and thick-oxide marker over the ring and all it holds
        outer = width
        if self.kind == "nwell":
            outer += rule_nm("difftap.19")
            drawing.rect("nwell", left - outer, bottom - outer, right + outer, top + outer, net)
        outer += rule_nm("difftap.22")
        drawing.rect("hvi", left - outer, bottom - outer, right + outer, top + outer)

    @staticmethod
    def _band(drawing, layer, left, bottom, right, top, near, far, net) -> None:
        """A closed band from `near` to `far` outside the box edges."""
        drawing.rect(layer, left - far, bottom - far, right + far, bottom - near, net)
        drawing.rect(layer, left - far, top + near, right + far, top + far, net)
        drawing.rect(layer, left - far, bottom - near, left - near, top + near, net)
        drawing.rect(layer, right + near, bottom - near, right + far, top + near, net)

    @staticmethod
    def _contact(drawing, x, y, net) -> None:
        drawing.rect("licon", x, y, x + LICON, y + LICON)
        drawing.rect("mcon", x, y, x + MCON, y + MCON, net)
