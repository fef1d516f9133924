from dataclasses import dataclass, field

NOTCH = "psdm_cut"           # psdm cut back over a polycont, a hole in the psdm mask hint


# LAYOUT DATA
@dataclass
class Rect:
    layer: str               # Magic type, or a mask-hint layer (nsdm, psdm, npc)
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""
    name: str = ""           # a short tag for messages, such as "gate 2"

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError("rect %s %s has negative size" % (self.layer, self.box()))

    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def describe(self):
        tag = self.name or self.net or "shape"
        return "%s %s at (%d %d %d %d)" % (self.layer, tag, *self.box())


@dataclass
class Label:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    text: str
    port: int = 0
    klass: str = ""          # Magic's port class and use, such as "signal input"


@dataclass
class Layout:
    cell: str
    width: int
    height: int
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)
    hints: dict = field(default_factory=dict)    # mask-hint layer: list of boxes

    def on(self, *layers):
        return [rect for rect in self.rects if rect.layer in layers]

    def all_shapes(self):
        """Drawn rects and mask-hint boxes, as Rects."""
        shapes = list(self.rects)
        for layer, boxes in self.hints.items():
            shapes.extend(Rect(layer, *box, name="mask hint") for box in boxes)
        return shapes


# SKETCH: RECTANGLES WITH FIXED Y AND VARIABLE X
@dataclass
class Shape:
    id: int
    layer: str
    y0: int
    y1: int
    low: float               # slot keys that the shape covers, for x order
    high: float
    net: str = ""
    name: str = ""


@dataclass
class Sketch:
    cell: str
    shapes: list = field(default_factory=list)
    equal: list = field(default_factory=list)     # (shape, edge, shape, edge, offset)
    encloses: list = field(default_factory=list)  # (outer, inner)
    touches: set = field(default_factory=set)     # frozenset pairs joined by design
    exact: dict = field(default_factory=dict)     # shape id: fixed x width (contacts)
    least: dict = field(default_factory=dict)     # shape id: least x width (met1 stubs)
    pins: dict = field(default_factory=dict)      # pin: shape it is labelled on
    pull: set = field(default_factory=set)        # shape ids that compaction moves right

    def add(self, layer, y0, y1, low, high=None, net="", name=""):
        shape = Shape(len(self.shapes), layer, y0, y1, low, low if high is None else high,
                      net, name)
        self.shapes.append(shape)
        return shape

    def join(self, a, b):
        self.touches.add(frozenset((a.id, b.id)))

    def same(self, a, edge_a, b, edge_b, offset=0):
        self.equal.append((a.id, edge_a, b.id, edge_b, offset))

    def joined(self, a, b):
        return frozenset((a.id, b.id)) in self.touches
