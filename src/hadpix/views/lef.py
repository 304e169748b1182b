"""LEF abstract of a cell: its box, its ports' wires as pins, all other metal as obstruction."""

from .. import tech
from ..units import fmt_um

def pin_layer(drawing, port: str) -> str:
    layers = {label.layer for label in drawing.labels if label.text == port}
    if len(layers) != 1:
        raise ValueError(f"port {port} needs exactly one label layer, found {sorted(layers) or 'none'}")
    return layers.pop()


def write_lef(cell) -> str:
    drawing = cell.drawing
    box = drawing.bbox()
    lines = [
        cell.header("#"),
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} {fmt_um(box.left)} {fmt_um(box.bottom)} ;",
        f"  ORIGIN {fmt_um(-box.left)} {fmt_um(-box.bottom)} ;",
        f"  SIZE {fmt_um(box.width())} BY {fmt_um(box.height())} ;",
    ]

    pinned = {}
    for port in cell.ports:
        layer = pin_layer(drawing, port)
        boxes = drawing.region(layer, port)
        if boxes.is_empty():
            raise ValueError(f"{cell.name}: port {port} has no {layer} for its pin")
        use = "GROUND" if port in ("VSS",) else "POWER" if port in ("VDD",) else "SIGNAL"
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {tech.LAYERS[layer].lef} ;"]
        for polygon in boxes.each():
            for rect in _rectangles(polygon):
                lines.append(f"        RECT {_rect(rect)} ;")
        lines += ["    END", f"  END {port}"]
        pinned[port] = layer

    lines.append("  OBS")
    for layer in tech.METALS:
        obstruction = drawing.region(layer)
        for port, pinned_layer in pinned.items():
            if pinned_layer == layer:
                obstruction -= drawing.region(layer, port)
        if obstruction.is_empty():
            continue
        lines.append(f"    LAYER {tech.LAYERS[layer].lef} ;")
        for polygon in obstruction.each():
            for rect in _rectangles(polygon):
                lines.append(f"      RECT {_rect(rect)} ;")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _rectangles(polygon):
    """A merged polygon as rectangles."""
    import klayout.db as db
    region = db.Region(polygon)
    return [p.bbox() for p in region.decompose_trapezoids_to_region().each()] if not polygon.is_box() else [polygon.bbox()]


def _rect(box) -> str:
    return f"{fmt_um(box.left)} {fmt_um(box.bottom)} {fmt_um(box.right)} {fmt_um(box.top)}"
