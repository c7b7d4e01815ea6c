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

    def gate(self, kind, x, y1, y2, length=None):
        """A transistor gate from x, of the minimum length unless length is given."""
        return self.mag.rect(GATE[kind], x, y1, x + (length or self.rules.poly.width), y2)

    def poly(self, x1, y1, x2, y2):
        return self.mag.rect("poly", x1, y1, x2, y2)

    def diff_contacts(self, kind, x, ys):
        if kind not in DIFF_CONTACT:
            raise ValueError(f"{self.name}: no diffusion of kind {kind!r}")
        size = self.rules.licon.size
        return [self.mag.rect(DIFF_CONTACT[kind], x, y, x + size, y + size) for y in ys]

    def poly_contact(self, x, y):
        size = self.rules.licon.size
        return self.mag.rect("polycont", x, y, x + size, y + size)

    def li(self, x1, y1, x2, y2):
        return self.mag.rect("locali", x1, y1, x2, y2)

    def contact_column(self, kind, x, ys, across=False):
        """Diffusion contacts at (x, y) for each y, under one li1 shape that reaches past the
        end contacts (or past both sides, if across) by the li.5 enclosure."""
        if not ys:
            raise ValueError(f"{self.name}: a contact column needs at least one contact")
        size, end = self.rules.licon.size, self.rules.li1.licon_enclosure_one_direction
        self.diff_contacts(kind, x, ys)
        if across:
            return self.li(x - end, min(ys), x + size + end, max(ys) + size)
        return self.li(x, min(ys) - end, x + size, max(ys) + size + end)

    def pad(self, x, y):
        """A poly contact with its lower-left corner at (x, y): poly reaches past it by the
        licon.8 enclosure sideways and licon.8a up and down, li1 by li.5 up and down."""
        size = self.rules.licon.size
        side, end = self.rules.licon.poly_enclosure, self.rules.licon.poly_enclosure_one_direction
        li_end = self.rules.li1.licon_enclosure_one_direction
        self.poly_contact(x, y)
        poly = self.poly(x - side, y - end, x + size + side, y + size + end)
        li = self.li(x, y - li_end, x + size, y + size + li_end)
        return poly, li

    def mcon(self, x, y):
        """An mcon with its lower-left corner at (x, y) and met1 round it by m1.4, and by m1.5
        sideways."""
        size = self.rules.mcon.size
        around, side = self.rules.met1.mcon_enclosure, self.rules.met1.mcon_enclosure_one_direction
        self.mag.rect("viali", x, y, x + size, y + size)
        return self.mag.rect("metal1", x - side, y - around, x + size + side, y + size + around)

    def met1(self, x1, y1, x2, y2):
        return self.mag.rect("metal1", x1, y1, x2, y2)

    def port(self, name, layer, rect, use, direction, abutment=False):
        if name not in self.ports:
            raise ValueError(f"{self.name}: {name} is not in the port list {list(self.ports)}")
        self.mag.label(name, layer, rect, Port(self.ports[name], use, direction, abutment))

    def pin(self, name, rect, direction):
        """A signal pin on li1; rect is the li1 shape that holds the router's landing point."""
        self.pins[name] = rect
        self.port(name, "locali", rect, "signal", direction)

    def tag(self, name, rect, layer="locali"):
        """A plain label, not a port, so that benches can probe an inner net."""
        self.mag.label(name, layer, rect)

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
