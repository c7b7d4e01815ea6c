from dataclasses import dataclass

from bitcalm.mag import MagCell, Port, Rect
from bitcalm.rules import load_edges, load_rules

DIFF = {"n": "ndiff", "p": "pdiff"}
GATE = {"n": "scnmos", "p": "scpmoshvt"}
DIFF_CONTACT = {"n": "ndiffc", "p": "pdiffc"}


@dataclass(frozen=True)
class Tracks:
    li1_offset: int = 230
    li1_pitch: int = 460
    met1_offset: int = 170
    met1_pitch: int = 340


class CellLayout:
    """One row cell on the unithd site, drawn in nm from the cell origin."""

    def __init__(self, name, sites, ports, edges=None, rules=None):
        self.edges = edges or load_edges()
        self.rules = rules or load_rules()
        self.mag = MagCell(name)
        self.name = name
        self.sites = sites
        self.width = sites * self.edges.site_width
        self.height = self.edges.row_height
        self.ports = {name: index for index, name in enumerate(ports, start=1)}
        self.pins = {}
        self._frame()

    # row frame

    def _frame(self):
        e, w, h = self.edges, self.width, self.height
        units = lambda v: v // 5
        self.mag.prop("FIXED_BBOX", f"0 0 {units(w)} {units(h)}")
        for key, band in (("NSDM", e.nsdm), ("PSDM", e.psdm), ("HVTP", e.hvtp)):
            self.mag.prop(f"MASKHINTS_{key}", f"0 {units(band.bottom)} {units(w)} {units(band.top)}")
        self.mag.prop("LEFclass", "CORE")
        self.mag.prop("LEFsite", "unithd")
        self.mag.prop("LEFsymmetry", "X Y")

        self.mag.rect("nwell", -e.nwell_overhang, e.nwell.bottom, w + e.nwell_overhang, e.nwell.top)
        half_li, half_m1 = e.li1_rail_half, e.rail_width // 2
        for y in (0, h):
            self.mag.rect("locali", 0, y - half_li, w, y + half_li)
            self.mag.rect("metal1", 0, y - half_m1, w, y + half_m1)
            for x in self.li1_tracks():
                size = self.rules.mcon.size
                self.mag.rect("viali", x - size // 2, y - half_li, x + size // 2, y + half_li)

        mcon = self.rules.mcon.size
        x = self.li1_tracks()[0] - mcon // 2
        self.mag.rect("pwell", x, -half_li, x + mcon, half_li)
        self.port("VNB", "pwell", Rect(x, -half_li, x + mcon, half_li), "ground", "inout")
        self.port("VPB", "nwell", Rect(x, h - half_li, x + mcon, h + half_li), "power", "inout")
        self.port("VGND", "metal1", Rect(0, -half_m1, w, half_m1), "ground", "inout", abutment=True)
        self.port("VPWR", "metal1", Rect(0, h - half_m1, w, h + half_m1), "power", "inout", abutment=True)

    def hint(self, layer, rects):
        """Mask hints: Magic writes these rectangles to the GDS layer as drawn, beside what it grows itself."""
        key = f"MASKHINTS_{layer}"
        values = [self.mag.properties[key]] if key in self.mag.properties else []
        values += [Rect(*r).units() for r in rects]
        self.mag.prop(key, " ".join(values))

    def li1_tracks(self):
        t = Tracks()
        return [t.li1_offset + k * t.li1_pitch for k in range(self.sites)]

    def met1_tracks(self):
        t = Tracks()
        return [t.met1_offset + k * t.met1_pitch for k in range(self.height // t.met1_pitch + 1)]

    # devices and wiring

    def diff(self, kind, x1, y1, x2, y2):
        return self.mag.rect(DIFF[kind], x1, y1, x2, y2)

    def gate(self, kind, x, y1, y2):
        return self.mag.rect(GATE[kind], x, y1, x + self.rules.poly.width, y2)

    def poly(self, x1, y1, x2, y2):
        return self.mag.rect("poly", x1, y1, x2, y2)

    def diff_contacts(self, kind, x, ys):
        size = self.rules.licon.size
        return [self.mag.rect(DIFF_CONTACT[kind], x, y, x + size, y + size) for y in ys]

    def poly_contact(self, x, y):
        size = self.rules.licon.size
        return self.mag.rect("polycont", x, y, x + size, y + size)

    def li(self, x1, y1, x2, y2):
        return self.mag.rect("locali", x1, y1, x2, y2)

    def port(self, name, layer, rect, use, direction, abutment=False):
        if name not in self.ports:
            raise ValueError(f"{self.name}: {name} is not in the port list {list(self.ports)}")
        self.mag.label(name, layer, rect, Port(self.ports[name], use, direction, abutment))

    def pin(self, name, rect, direction):
        """A signal pin on li1; rect is the li1 shape that holds the router's landing point."""
        self.pins[name] = rect
        self.port(name, "locali", rect, "signal", direction)

    def tag(self, name, rect):
        self.mag.label(name, "locali", rect)

    def landing_points(self, rect):
        """Track crossings at which an mcon centred on the point lies wholly inside rect."""
        half = self.rules.mcon.size // 2
        return [(x, y) for x in self.li1_tracks() for y in self.met1_tracks()
                if rect.x1 <= x - half and x + half <= rect.x2 and rect.y1 <= y - half and y + half <= rect.y2]

    def write(self, folder):
        missing = set(self.ports) - {label.text for label in self.mag.labels}
        if missing:
            raise ValueError(f"{self.name}: ports without labels: {sorted(missing)}")
        for name, rect in self.pins.items():
            if not self.landing_points(rect):
                raise ValueError(f"{self.name}: pin {name} holds no li1 and met1 track crossing")
        return self.mag.write(folder)
