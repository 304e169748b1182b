"""The reset switches, the starved NAND with its refractory capacitor, and the handshake gates."""

from dataclasses import dataclass

import klayout.db as db

from ...cell import Instance
from ...draw import TRACK_PITCH, VIA, VIA_END, WIRE, Row
from ...geometry import Drawing
from ...primitives.cap_array import TAB, VIA2, VIA3, top_plate
from ...tech import rule_nm
from ...units import half, to_nm
from ..regions import origin, region
from .part import Part

SPACING = rule_nm("m2.2")           # met1 and met2 alike
END = VIA // 2 + VIA_END            # a wire's end beyond the centre of its via
CHANNEL_PITCH = 400                 # met1 verticals between the two columns
RAIL_PITCH = 400                    # rails of facing tiers, whose taps would otherwise overlap
ISLAND = 900                        # met3 landing of C_refr's top plate, via2 and via3 side by side
ISLAND_HEIGHT = 400
EDGE_CLEAR = -(-SPACING // 2)       # metal inside the left side, which meets the front


def local_box(name: str) -> db.Box:
    """A floorplan region in the part's own coordinates, whose origin is the part's lower left corner."""
    x, y = (to_nm(value) for value in origin("logic"))
    return region(name).box.moved(-x, -y)


@dataclass
class Placed:
    """A row at an offset, upright or mirrored about its diffusion's lower edge."""

    row: Row
    x: int
    y: int
    mirrored: bool = False

    def at(self, local_y: int) -> int:
        return self.y - local_y if self.mirrored else self.y + local_y

    def track(self, net: str) -> int:
        row = self.row
        if net == row.rail:
            return self.at(row.rail_y)
        if net in row.track_y:
            return self.at(row.track_y[net])
        return self.at(row.upper_y[row.upper.index(net)])

    @property
    def left(self) -> int:
        return self.x + self.row.x_left

    @property
    def right(self) -> int:
        return self.x + self.row.x_right

    @property
    def end(self) -> int:
        return self.x + self.row.length

    def draw(self, drawing: Drawing) -> None:
        child = Drawing()
        self.row.draw(child)
        flip = db.Trans.M0 if self.mirrored else None
        drawing.place(child, self.x, self.y, {net: net for net in child.nets()}, "", flip=flip)


@dataclass(frozen=True)
class Logic(Part):
    @property
    def name(self) -> str:
        return "logic"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "VIN", "VDIFF", "REFR", "OFF", "RR", "CRON", "CROFF", "RA", "CA", "GR", "ON_N",
                "OFF_REQ", "RST")

    def netlist(self) -> list[Instance]:
        d = self.design
        instances = [
            Instance("MR", d.mr, ("VIN", "RST", "VDIFF", "VDD")),
            Instance("MGR", d.mgr, ("VIN", "grb", "VDIFF", "VDD")),
            Instance("MREF", d.mref, ("RST", "REFR", "VDD", "VDD")),
            Instance("MRA", d.mra, ("RST", "RA", "nand_x", "VSS")),
            Instance("MCA", d.mca, ("nand_x", "CA", "VSS", "VSS")),
            Instance("CREFR", d.refractory, ("RST", "VSS")),
        ]

        # GR's inverter
        inverter = (d.minvp, d.minvn)
        instances += [Instance("MGRIP", inverter[0], ("grb", "GR", "VDD", "VDD")),
                      Instance("MGRIN", inverter[1], ("grb", "GR", "VSS", "VSS"))]

        # the ON path's second inverter, so that both requests are active high. MONK, a pFET on ON_N loaded
        # by a finger on OFF's bias, turns on_k high once ON_N falls a threshold below VDD; on_k closes the
        # keeper that pulls ON_N down, enabled while RST is high, so ON_N leaves the band where MON2 conducts
        instances += [Instance("MON2P", inverter[0], ("on_req", "ON_N", "VDD", "VDD")),
                      Instance("MON2N", inverter[1], ("on_req", "ON_N", "VSS", "VSS")),
                      Instance("MONKP", inverter[0], ("on_k", "ON_N", "VDD", "VDD")),
                      Instance("MONKN", inverter[1], ("on_k", "OFF", "VSS", "VSS")),
                      Instance("MON1R", d.mkeep, ("ON_N", "RST", "on1_k", "VSS")),
                      Instance("MON1K", d.mkeep, ("on1_k", "on_k", "VSS", "VSS"))]

        # open-drain requests: RR on either event, the column request once RA arrives
        pull = d.mpull
        instances += [
            Instance("MRRON", pull, ("RR", "on_req", "VSS", "VSS")),
            Instance("MRROFF", pull, ("RR", "OFF_REQ", "VSS", "VSS")),
            Instance("MCRONA", pull, ("CRON", "RA", "cron_x", "VSS")),
            Instance("MCRON", pull, ("cron_x", "on_req", "VSS", "VSS")),
            Instance("MCROFFA", pull, ("CROFF", "RA", "croff_x", "VSS")),
            Instance("MCROFF", pull, ("croff_x", "OFF_REQ", "VSS", "VSS")),
        ]
        return instances

    # ROWS
    def rows(self) -> dict[str, Row]:
        d = self.design
        for first, second in ((d.mr, d.mgr), (d.mra, d.mca)):
            if (first.w_nm, first.l_nm) != (second.w_nm, second.l_nm):
                raise ValueError(f"{self.name}: {first.name} and {second.name} share a row, so they need one W and L")
        if d.minvp.l_nm != d.minvn.l_nm:
            raise ValueError(f"{self.name}: the inverters' pFETs and nFETs share their gate tracks, so they need one L")

        def row(device, regions, gates, lower, upper):
            rail = "VDD" if device.polarity == "p" else "VSS"
            return Row(device.polarity, device.w_nm, device.l_nm, regions, gates, rail, lower=lower, upper=upper)

        # VDD's own track between VIN and VDIFF screens the two from each other
        return {
            "switches": row(d.mr, ["VDIFF", "VIN", "VDIFF"], ["RST", "grb"], ["VIN", "VDD", "VDIFF"], ["RST", "grb"]),
            "starve": row(d.mref, ["VDD", "RST"], ["REFR"], ["RST"], ["REFR"]),
            "inverters_p": row(d.minvp, ["grb", "VDD", "on_req"], ["GR", "ON_N"], ["on_req", "grb"], ["ON_N", "GR"]),
            "inverters_n": row(d.minvn, ["grb", "VSS", "on_req"], ["GR", "ON_N"], ["on_req", "grb"], ["GR", "ON_N"]),
            "nand": row(d.mra, ["RST", "nand_x", "VSS"], ["RA", "CA"], ["RST", "nand_x"], ["RA", "CA"]),
            "pulls": row(d.mpull, ["CRON", "cron_x", "VSS", "RR", "VSS", "croff_x", "CROFF"],
                         ["RA", "on_req", "on_req", "OFF_REQ", "OFF_REQ", "RA"],
                         ["CRON", "cron_x", "RR", "croff_x", "CROFF"], ["RA", "on_req", "OFF_REQ"]),
            "sense_p": row(d.minvp, ["VDD", "on_k"], ["ON_N"], ["on_k"], ["ON_N"]),
            "sense_n": row(d.minvn, ["VSS", "on_k"], ["OFF"], ["on_k"], ["OFF"]),
            "keeper": row(d.mkeep, ["ON_N", "on1_k", "VSS"], ["RST", "on_k"], ["ON_N", "on1_k"], ["RST", "on_k"]),
        }

    def placement(self) -> tuple[dict[str, Placed], dict[str, int]]:
        """Rows in four tiers, in a left and a right column either side of a channel of met1 verticals.

        The switches and the starving pFET stand on the VDD rail. The inverters' pFETs hang below the
        switches, mirrored, and share their gate tracks with the nFETs under them. The NAND and the pull-downs
        hang below the nFETs' VSS rail, mirrored, so that the handshake is at the bottom and VIN at the top.
        In the right column MONK's pFET hangs from the VDD rail and its nFET stands on the VSS rail. The keeper
        hangs above the starving pFET from a VSS rail of its own, clear of the n-well, which is merged into one
        rectangle up to the switches' well, and its RST track lines up with the switches'."""
        rows = self.rows()

        # TIERS
        y = {"switches": -rows["switches"].rail_y, "starve": -rows["starve"].rail_y}
        p, n = rows["inverters_p"], rows["inverters_n"]
        y["inverters_p"] = p.rail_y - RAIL_PITCH
        y["inverters_n"] = y["inverters_p"] - p.upper_y[0] - n.upper_y[-1]
        handshake_rail = y["inverters_n"] + n.rail_y - RAIL_PITCH
        y["nand"] = handshake_rail + rows["nand"].rail_y
        y["pulls"] = handshake_rail + rows["pulls"].rail_y
        y["sense_p"] = rows["sense_p"].rail_y - RAIL_PITCH
        y["sense_n"] = y["inverters_n"] + n.rail_y - rows["sense_n"].rail_y
        y["keeper"] = y["switches"] + rows["switches"].upper_y[0] + rows["keeper"].upper_y[0]

        # COLUMNS AND CHANNEL; RA's vertical runs below grb's, in the same place
        left_rows = ("switches", "inverters_p", "nand")
        left = max(rows[name].length for name in left_rows)
        x = {"switches": left - rows["switches"].length, "nand": left - rows["nand"].length,
             "inverters_p": 0, "inverters_n": 0}
        tracks_end = max(x[name] + rows[name].x_right for name in left_rows)
        first = max(left + SPACING + WIRE // 2, tracks_end + SPACING + END)
        verticals = ("RST", "grb", "on_req", "ON_N", "on_k")
        channel = {net: first + index * CHANNEL_PITCH for index, net in enumerate(verticals)}
        channel["RA"] = channel["grb"]
        right = channel["on_req"] + WIRE // 2 + SPACING
        x["pulls"] = right

        # ON_N's and on_k's verticals stop above the pull-downs, which stay under them
        upper = channel["on_k"] + WIRE // 2 + SPACING
        x.update({name: upper for name in ("starve", "sense_p", "sense_n", "keeper")})

        mirrored = {"inverters_p", "nand", "pulls", "sense_p", "keeper"}
        placed = {name: Placed(row, x[name], y[name], name in mirrored) for name, row in rows.items()}
        lowest = min(placed["sense_n"].track("on_k"), placed["inverters_n"].track("ON_N")) - END
        if lowest - placed["pulls"].track("VSS") - WIRE // 2 < SPACING:
            raise ValueError(f"{self.name}: ON_N's or on_k's vertical reaches the pull-downs")
        if placed["keeper"].track("on_k") - placed["starve"].track("REFR") < TRACK_PITCH:
            raise ValueError(f"{self.name}: the keeper's on_k track is closer than a track pitch to REFR's")
        return placed, channel

    # DRAWING
    def draw(self) -> Drawing:
        placed, channel = self.placement()
        drawing = Drawing()
        for row in placed.values():
            row.draw(drawing)
        self._channel(drawing, placed, channel)

        # each supply's two rails joined into one bar across the part
        left = min(row.left for row in placed.values())
        right = max(row.right for row in placed.values())
        for net, names in (("VDD", ("switches", "inverters_p")), ("VSS", ("inverters_n", "pulls"))):
            ys = [placed[name].track(net) for name in names]
            drawing.rect("met2", left, min(ys) - WIRE // 2, right, max(ys) + WIRE // 2, net)
        self._screen(drawing, placed["switches"])
        self._keeper_rail(drawing, placed)

        self._outputs(drawing, placed["switches"])
        self._outline(drawing)
        self._capacitor(drawing, placed)
        for layer in ("hvi", "nwell"):
            drawing.merge_layer(layer)
        self._edges(drawing, placed)
        self._labels(drawing)
        return drawing

    def _channel(self, drawing: Drawing, placed: dict[str, Placed], channel: dict[str, int]) -> None:
        """Verticals between the columns, each reached by its rows' tracks from the left or the right."""
        links = {
            "RST": ("switches", "starve", "nand", "keeper"),
            "grb": ("switches", "inverters_p", "inverters_n"),
            "RA": ("nand", "pulls"),
            "on_req": ("inverters_p", "inverters_n", "pulls"),
            "ON_N": ("inverters_n", "sense_p", "keeper"),
            "on_k": ("sense_p", "sense_n", "keeper"),
        }
        for net, names in links.items():
            x = channel[net]
            ys = [placed[name].track(net) for name in names]
            drawing.rect("met1", x - WIRE // 2, min(ys) - END, x + WIRE // 2, max(ys) + END, net)
            for name, y in zip(names, ys):
                row = placed[name]
                if row.right < x:
                    drawing.rect("met2", row.right - 5, y - WIRE // 2, x + END, y + WIRE // 2, net)
                else:
                    drawing.rect("met2", x - END, y - WIRE // 2, row.left + 5, y + WIRE // 2, net)
            for y in sorted(set(ys)):
                self._via(drawing, x, y)

    def _screen(self, drawing: Drawing, switches: Placed) -> None:
        """The VDD track between VIN and VDIFF drops on met1 to the rail, under the first gate, where the
        diffusion strips leave room for one wire."""
        row = switches.row
        x = switches.x + row.gate_x(0) + half(row.l)
        y = switches.at(row.track_y[row.rail])
        rail = switches.at(row.rail_y)
        drawing.rect("met1", x - WIRE // 2, rail, x + WIRE // 2, y + END, "VDD")
        self._via(drawing, x, y)

    def _keeper_rail(self, drawing: Drawing, placed: dict[str, Placed]) -> None:
        """The keeper's VSS rail drops on met1 to the VSS bar just right of the starving pFET, whose met1
        ends with its diffusion. The keeper's rail carries met1 over its tap, so the drop needs a via only
        at the bar."""
        x = placed["starve"].end + SPACING + WIRE // 2
        if placed["pulls"].end + SPACING > x - WIRE // 2:
            raise ValueError(f"{self.name}: the keeper's VSS drop would end over the pull-downs' rail")
        top = placed["keeper"].track("VSS")
        bar = placed["sense_n"].track("VSS")
        drawing.rect("met1", x - WIRE // 2, bar - END, x + WIRE // 2, top + WIRE // 2, "VSS")
        self._via(drawing, x, bar)

    def _outputs(self, drawing: Drawing, switches: Placed) -> None:
        """VIN and VDIFF leave on met1 verticals left of the switches, up to the top edge of the region,
        each with a VDD vertical on its right as a screen. The VDD verticals stand on the switches' VDD
        track, drawn out between the two nets' tracks."""
        top = drawing.bbox().bottom + local_box("logic").top
        screen = switches.at(switches.row.track_y["VDD"])
        first = switches.left - SPACING - WIRE // 2
        screens = [first, first - 2 * CHANNEL_PITCH]
        exits = {"VIN": first - CHANNEL_PITCH, "VDIFF": first - 3 * CHANNEL_PITCH}

        drawing.rect("met2", screens[-1] - END, screen - WIRE // 2, switches.left + 5, screen + WIRE // 2, "VDD")
        for x in screens:
            drawing.rect("met1", x - WIRE // 2, screen - END, x + WIRE // 2, top, "VDD")
            self._via(drawing, x, screen)
        for net, x in exits.items():
            y = switches.track(net)
            drawing.rect("met2", x - END, y - WIRE // 2, switches.left + 5, y + WIRE // 2, net)
            drawing.rect("met1", x - WIRE // 2, y - END, x + WIRE // 2, top, net)
            self._via(drawing, x, y)

    @staticmethod
    def _outline(drawing: Drawing) -> None:
        """The part's lower left corner goes to the region's, so the marker reaches EDGE_CLEAR past VDIFF's
        track end to hold the metal that far inside the edge shared with the front. The ports drawn out
        to the left side later stop at the same line."""
        outline = drawing.bbox(("met1", "met2")).left - EDGE_CLEAR
        marker = drawing.bbox(("hvi",))
        if outline < marker.left:
            drawing.rect("hvi", outline, marker.bottom, marker.left, marker.top)

    # REFRACTORY CAPACITOR
    def _capacitor(self, drawing: Drawing, placed: dict[str, Placed]) -> None:
        """Bottom plate on VSS, so that the plate's own parasitic lands on ground and it screens RST from
        the wiring below. The plate's tab takes a via2 onto the pull-downs' VSS rail, and the top plate's
        met4 runs up to a met3 landing on the starving pFET's RST track, past capm.11 from the capm.
        The plate keeps capm.11 inside the capacitor region's right edge, which is found from the
        drawing's left edge, so the capacitor is drawn after everything that reaches further left."""
        record = self.design.refractory
        w, l = record.w_nm, record.l_nm
        pulls, starve = placed["pulls"], placed["starve"]
        enclosure = rule_nm("capm.3")
        limit = drawing.bbox().left + local_box("logic_capacitor").right - rule_nm("capm.11")
        x = min(starve.end, limit) - w - enclosure          # capm's left edge
        rail = pulls.track("VSS")
        via2_bottom = rail - VIA2 // 2
        plate_bottom = via2_bottom - rule_nm("m3.4")
        y = plate_bottom + TAB
        drawing.rect("met3", x - enclosure, plate_bottom, x + w + enclosure, y + l + enclosure, "VSS")
        drawing.rect("capm", x, y, x + w, y + l)

        # bottom plate down to the VSS rail
        via_x = x + half(w) - VIA2 // 2
        drawing.rect("via2", via_x, via2_bottom, via_x + VIA2, via2_bottom + VIA2)
        self._via2_pad(drawing, via_x, via2_bottom, "VSS")

        # top plate contacts and pad
        if w != l:
            raise ValueError(f"{self.name}: C_refr is drawn square, not {w} by {l} nm")
        inset = top_plate(drawing, x, y, w, "RST")

        # landing on the RST track: via2 and via3 side by side in a met3 island
        track = starve.track("RST")
        island = x + half(w) - ISLAND // 2
        if track - ISLAND_HEIGHT // 2 - (y + l) < rule_nm("capm.11"):
            raise ValueError(f"{self.name}: the RST landing is closer than capm.11 to C_refr")
        drawing.rect("met3", island, track - ISLAND_HEIGHT // 2, island + ISLAND, track + ISLAND_HEIGHT // 2, "RST")
        via2_x = island + rule_nm("m3.4")
        drawing.rect("via2", via2_x, track - VIA2 // 2, via2_x + VIA2, track + VIA2 // 2)
        self._via2_pad(drawing, via2_x, track - VIA2 // 2, "RST")
        via3_x = island + ISLAND - rule_nm("via3.5") - VIA3
        drawing.rect("via3", via3_x, track - VIA3 // 2, via3_x + VIA3, track + VIA3 // 2)
        m4 = rule_nm("m4.3")
        drawing.rect("met4", via3_x - m4, y + l - inset - 5, via3_x + VIA3 + m4, track + VIA3 // 2 + m4, "RST")

    @staticmethod
    def _via2_pad(drawing: Drawing, x: int, y: int, net: str) -> None:
        wide, narrow = rule_nm("via2.5"), rule_nm("via2.4")
        drawing.rect("met2", x - wide, y - narrow, x + VIA2 + wide, y + VIA2 + narrow, net)

    @staticmethod
    def _via(drawing: Drawing, x: int, y: int) -> None:
        drawing.rect("via1", x - VIA // 2, y - VIA // 2, x + VIA - VIA // 2, y + VIA - VIA // 2)

    # PORTS
    def _edges(self, drawing: Drawing, placed: dict[str, Placed]) -> None:
        """Port tracks and the supply bars run out to the nearer side of the part, for the pixel's wiring,
        and on the left side stop EDGE_CLEAR short of it."""
        box = drawing.bbox()
        left = box.left + EDGE_CLEAR
        ends = {
            "GR": ("inverters_n", left), "ON_N": ("inverters_n", left), "CA": ("nand", left),
            "OFF": ("sense_n", left),      # under the pixel's OFF column on met3
            "OFF_REQ": ("pulls", box.right), "REFR": ("starve", box.right), "RA": ("pulls", box.right),
            "RR": ("pulls", box.right), "CRON": ("pulls", box.right), "CROFF": ("pulls", box.right),
        }
        for net, (name, edge) in ends.items():
            row, y = placed[name], placed[name].track(net)
            if edge < row.left:
                drawing.rect("met2", edge, y - WIRE // 2, row.left + 5, y + WIRE // 2, net)
            elif edge > row.right:
                drawing.rect("met2", row.right - 5, y - WIRE // 2, edge, y + WIRE // 2, net)
        for net in ("VDD", "VSS"):
            bar = max(drawing.boxes("met2", net), key=lambda b: b.width())
            drawing.rect("met2", left, bar.bottom, box.right, bar.top, net)

    def _labels(self, drawing: Drawing) -> None:
        """VIN and VDIFF at the top of their verticals on met1, every other port on its widest met2."""
        for port in self.ports:
            if port in ("VIN", "VDIFF"):
                box = max(drawing.boxes("met1", port), key=lambda b: b.top)
                drawing.label("met1", port, box.center().x, box.top - WIRE // 2)
                continue
            boxes = drawing.boxes("met2", port)
            if not boxes:
                raise ValueError(f"{self.name}: port {port} has no met2 to carry its label")
            box = max(boxes, key=lambda b: b.width())
            drawing.label("met2", port, box.center().x, box.center().y)
