from dataclasses import dataclass
from pathlib import Path

from bitcalm.rules import GRID_NM

# paint order: residues before the devices and contacts that replace them
LAYERS = (
    "nwell", "pwell",
    "ndiff", "pdiff", "poly",
    "scnmos", "scpmoshvt",
    "locali", "ndiffc", "pdiffc", "polycont",
    "metal1", "viali",
)

# which painted types carry a label of each layer
CARRIERS = {
    "nwell": {"nwell"},
    "pwell": {"pwell"},
    "poly": {"poly", "polycont", "scnmos", "scpmoshvt"},
    "ndiff": {"ndiff"},
    "pdiff": {"pdiff"},
    "locali": {"locali", "ndiffc", "pdiffc", "polycont", "viali"},
    "metal1": {"metal1", "viali"},
}

USES = {"signal", "power", "ground"}
DIRECTIONS = {"input": "input", "output": "output", "inout": "bidirectional"}


class MagError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        for value in (self.x1, self.y1, self.x2, self.y2):
            if not isinstance(value, int) or value % GRID_NM:
                raise MagError(f"{self}: {value} nm is off the {GRID_NM} nm grid")
        if self.x1 > self.x2 or self.y1 > self.y2:
            raise MagError(f"{self}: corners out of order")

    @property
    def empty(self):
        return self.x1 == self.x2 or self.y1 == self.y2

    def units(self):
        return " ".join(str(v // GRID_NM) for v in (self.x1, self.y1, self.x2, self.y2))


@dataclass(frozen=True)
class Port:
    index: int
    use: str
    direction: str
    abutment: bool = False

    def __post_init__(self):
        if self.use not in USES or self.direction not in DIRECTIONS:
            raise MagError(f"port: unknown use {self.use!r} or direction {self.direction!r}")


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    rect: Rect
    port: Port | None


def _subtract(rect, cut):
    if cut.x2 <= rect.x1 or cut.x1 >= rect.x2 or cut.y2 <= rect.y1 or cut.y1 >= rect.y2:
        return [rect]
    pieces = []
    if cut.y1 > rect.y1:
        pieces.append(Rect(rect.x1, rect.y1, rect.x2, cut.y1))
    if cut.y2 < rect.y2:
        pieces.append(Rect(rect.x1, cut.y2, rect.x2, rect.y2))
    y1, y2 = max(rect.y1, cut.y1), min(rect.y2, cut.y2)
    if cut.x1 > rect.x1:
        pieces.append(Rect(rect.x1, y1, cut.x1, y2))
    if cut.x2 < rect.x2:
        pieces.append(Rect(cut.x2, y1, rect.x2, y2))
    return pieces


def covered(target, rects):
    if target.empty:
        return any(r.x1 <= target.x1 and target.x2 <= r.x2 and r.y1 <= target.y1 and target.y2 <= r.y2
                   for r in rects)
    left = [target]
    for cut in rects:
        left = [piece for part in left for piece in _subtract(part, cut)]
        if not left:
            return True
    return False


class MagCell:
    def __init__(self, name, tech="sky130A"):
        self.name = name
        self.tech = tech
        self.paint = {layer: [] for layer in LAYERS}
        self.labels = []
        self.properties = {}

    def rect(self, layer, x1, y1, x2, y2):
        if layer not in self.paint:
            raise MagError(f"{self.name}: unknown layer {layer!r}")
        rect = Rect(x1, y1, x2, y2)
        if rect.empty:
            raise MagError(f"{self.name}: empty {layer} rectangle {rect}")
        self.paint[layer].append(rect)
        return rect

    def label(self, text, layer, rect, port=None):
        if layer not in CARRIERS:
            raise MagError(f"{self.name}: no labels on layer {layer!r}")
        if not isinstance(rect, Rect):
            rect = Rect(*rect)
        self.labels.append(Label(text, layer, rect, port))

    def prop(self, key, value):
        self.properties[key] = value

    def check(self):
        for label in self.labels:
            carriers = [r for layer in CARRIERS[label.layer] for r in self.paint[layer]]
            if not covered(label.rect, carriers):
                raise MagError(f"{self.name}: label {label.text} on {label.layer} lies on no paint")
        indices = {}
        for label in self.labels:
            if label.port:
                known = indices.setdefault(label.text, label.port.index)
                if known != label.port.index:
                    raise MagError(f"{self.name}: port {label.text} has two indices")
        if len(set(indices.values())) != len(indices):
            raise MagError(f"{self.name}: two ports share an index")

    def text(self):
        self.check()
        lines = ["magic", f"tech {self.tech}", "magscale 1 2", "timestamp 0"]
        for layer in LAYERS:
            if self.paint[layer]:
                lines.append(f"<< {layer} >>")
                lines += [f"rect {r.units()}" for r in self.paint[layer]]
        if self.labels:
            lines.append("<< labels >>")
            for label in self.labels:
                lines.append(f"rlabel {label.layer} s {label.rect.units()} 0 {label.text}")
                port = label.port
                if port:
                    tail = " abutment" if port.abutment else ""
                    lines.append(f"port {port.index} nsew {port.use} {DIRECTIONS[port.direction]}{tail}")
        if self.properties:
            lines.append("<< properties >>")
            lines += [f"string {key} {value}" for key, value in self.properties.items()]
        lines.append("<< end >>")
        return "\n".join(lines) + "\n"

    def write(self, folder):
        path = Path(folder) / f"{self.name}.mag"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
        return path
