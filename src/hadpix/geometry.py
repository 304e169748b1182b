"""Net-tagged rectangles in integer nanometres, written to GDS through klayout.db."""

from dataclasses import dataclass, field

import klayout.db as db

from . import tech


@dataclass(frozen=True)
class Shape:
    layer: str
    box: db.Box
    net: str | None = None


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Drawing:
    shapes: list[Shape] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def rect(self, layer: str, x1: int, y1: int, x2: int, y2: int, net: str | None = None) -> db.Box:
        if layer not in tech.LAYERS:
            raise ValueError(f"layer '{layer}' is not in tech.LAYERS")
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} rectangle {box}")
        self.shapes.append(Shape(layer, box, net))
        return box

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        self.labels.append(Label(layer, text, x, y))

    def place(self, child: "Drawing", dx: int, dy: int, nets: dict[str, str], prefix: str,
              flip: db.Trans | None = None) -> None:
        """Copy a child's shapes, renaming its ports by nets and its inner nets with a prefix.
        The child's labels are dropped: only the top cell labels its ports."""
        trans = db.Trans(dx, dy) if flip is None else db.Trans(dx, dy) * flip
        for shape in child.shapes:
            net = shape.net
            if net is not None:
                net = nets.get(net, f"{prefix}_{net}")
            self.shapes.append(Shape(shape.layer, shape.box.transformed(trans), net))

    def merge_layer(self, layer: str) -> None:
        """Cover every shape of a layer with one rectangle, as for wells and markers."""
        box = self.bbox([layer])
        if not box.empty():
            self.rect(layer, box.left, box.bottom, box.right, box.top)

    def bbox(self, layers=None) -> db.Box:
        box = db.Box()
        for shape in self.shapes:
            if layers is None or shape.layer in layers:
                box += shape.box
        return box

    def boxes(self, layer: str, net: str | None = None) -> list[db.Box]:
        return [s.box for s in self.shapes if s.layer == layer and (net is None or s.net == net)]

    def region(self, layer: str, net: str | None = None) -> db.Region:
        region = db.Region()
        for box in self.boxes(layer, net):
            region.insert(box)
        return region.merged()

    def nets(self) -> set[str]:
        return {s.net for s in self.shapes if s.net is not None}

    def moved_to_origin(self) -> "Drawing":
        box = self.bbox()
        moved = Drawing()
        moved.place(self, -box.left, -box.bottom, {net: net for net in self.nets()}, "")
        moved.labels = [Label(l.layer, l.text, l.x - box.left, l.y - box.bottom) for l in self.labels]
        return moved

    def to_layout(self, top_name: str) -> db.Layout:
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(top_name)
        for shape in self.shapes:
            layer = tech.LAYERS[shape.layer]
            top.shapes(layout.layer(layer.gds, layer.datatype)).insert(shape.box)
        for label in self.labels:
            layer = tech.LAYERS[label.layer]
            if layer.label_datatype is None:
                raise ValueError(f"layer '{label.layer}' takes no labels")
            index = layout.layer(layer.gds, layer.label_datatype)
            top.shapes(index).insert(db.Text(label.text, db.Trans(label.x, label.y)))
        return layout
