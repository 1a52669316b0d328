# ------------------------------------------------------------------
# drawing.py   cell geometry written as GDS and LEF
# ------------------------------------------------------------------
from dataclasses import dataclass, field

import klayout.db as kdb

from tapbank.errors import DrawError
from tapbank.files import replace_file, replace_text

DBU = 0.001

# ------------------------------------------------------------------
# SG13G2 layers
# ------------------------------------------------------------------
# name          drawing    pin       text      LEF name
LAYERS = {
    "Activ":      ((1, 0),   None,     None,     None),
    "GatPoly":    ((5, 0),   None,     None,     None),
    "Cont":       ((6, 0),   None,     None,     None),
    "pSD":        ((14, 0),  None,     None,     None),
    "NWell":      ((31, 0),  None,     None,     None),
    "Metal1":     ((8, 0),   (8, 2),   (8, 25),  "Metal1"),
    "Via1":       ((19, 0),  None,     None,     "Via1"),
    "Metal2":     ((10, 0),  (10, 2),  (10, 25), "Metal2"),
    "Via2":       ((29, 0),  None,     None,     "Via2"),
    "Metal3":     ((30, 0),  (30, 2),  (30, 25), "Metal3"),
    "prBoundary": ((189, 4), None,     None,     None),
}

ROUTING_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")


def to_dbu(value_um):
    """Whole database units of a length in um; off-grid input is an error."""
    units = round(value_um / DBU)
    if abs(units * DBU - value_um) > DBU * 1e-3:
        raise DrawError(f"{value_um} um is not on the {DBU} um database grid")
    return units


@dataclass(frozen=True, order=True)
class Box:
    left:   int
    bottom: int
    right:  int
    top:    int

    def __post_init__(self):
        if self.right <= self.left or self.top <= self.bottom:
            raise DrawError(f"empty box {self}")

    @classmethod
    def um(cls, left, bottom, right, top):
        return cls(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top))

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom


@dataclass
class Pin:
    name:      str
    direction: str
    use:       str = "SIGNAL"
    shapes:    list = field(default_factory=list)


class Cell:
    def __init__(self, name, width, height, site="CoreSite", lef_class="CORE"):
        self.name      = name
        self.width     = width
        self.height    = height
        self.site      = site
        self.lef_class = lef_class
        self.shapes    = []
        self.pins      = {}
        self.pin_order = None

    # --------------------------------------------------------------
    # geometry
    # --------------------------------------------------------------
    def add(self, layer, box):
        if layer not in LAYERS:
            raise DrawError(f"{self.name}: unknown layer {layer}")
        self.shapes.append((layer, box))

    def add_pin(self, name, direction, layer, box, use="SIGNAL"):
        if LAYERS[layer][1] is None:
            raise DrawError(f"{self.name}: pin {name} on {layer}, which has no pin layer")
        pin = self.pins.setdefault(name, Pin(name, direction, use))
        if (pin.direction, pin.use) != (direction, use):
            raise DrawError(f"{self.name}: pin {name} declared twice with different kinds")
        pin.shapes.append((layer, box))
        self.add(layer, box)

    def boundary(self):
        return Box(0, 0, self.width, self.height)

    # --------------------------------------------------------------
    # GDS
    # --------------------------------------------------------------
    def layout(self):
        layout = kdb.Layout()
        layout.dbu = DBU
        top = layout.create_cell(self.name)
        indexes = {}

        def index(spec):
            if spec not in indexes:
                indexes[spec] = layout.layer(*spec)
            return indexes[spec]

        for layer, box in sorted(self.shapes + [("prBoundary", self.boundary())]):
            top.shapes(index(LAYERS[layer][0])).insert(kdb.Box(box.left, box.bottom, box.right, box.top))

        for name in sorted(self.pins):
            for layer, box in sorted(self.pins[name].shapes):
                _, pin_layer, text_layer, _ = LAYERS[layer]
                top.shapes(index(pin_layer)).insert(kdb.Box(box.left, box.bottom, box.right, box.top))
                centre = kdb.Trans((box.left + box.right) // 2, (box.bottom + box.top) // 2)
                top.shapes(index(text_layer)).insert(kdb.Text(name, centre))
        return layout

    def write_gds(self, path):
        write_layout(self.layout(), path)

    # --------------------------------------------------------------
    # LEF
    # --------------------------------------------------------------
    def lef_text(self):
        def um(value):
            text = f"{value * DBU:.3f}".rstrip("0").rstrip(".")
            return "0" if text == "-0" else text

        def rect(box):
            return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

        lines = [
            f"MACRO {self.name}",
            f"  CLASS {self.lef_class} ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {self.name} 0 0 ;",
            f"  SIZE {um(self.width)} BY {um(self.height)} ;",
            "  SYMMETRY X Y ;",
            f"  SITE {self.site} ;",
        ]
        # A cell with a pin order writes its pins in that order, which signoff
        # then takes as the order of its ports.
        pinned = set()
        for name in self.pin_order or sorted(self.pins):
            pin = self.pins[name]
            lines += [f"  PIN {name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
            if pin.use in ("POWER", "GROUND"):
                lines.append("    SHAPE ABUTMENT ;")
            lines.append("    PORT")
            for layer in ROUTING_LAYERS:
                boxes = sorted(box for shape_layer, box in pin.shapes if shape_layer == layer)
                if boxes:
                    lines.append(f"      LAYER {LAYERS[layer][3]} ;")
                    lines += [f"        {rect(box)}" for box in boxes]
                    pinned.update((layer, box) for box in boxes)
            lines += ["    END", f"  END {name}"]

        obstruction = sorted(
            (layer, box) for layer, box in self.shapes
            if layer in ROUTING_LAYERS and (layer, box) not in pinned
        )
        if obstruction:
            lines.append("  OBS")
            for layer in ROUTING_LAYERS:
                boxes = [box for shape_layer, box in obstruction if shape_layer == layer]
                if boxes:
                    lines.append(f"    LAYER {LAYERS[layer][3]} ;")
                    lines += [f"      {rect(box)}" for box in boxes]
            lines.append("  END")
        lines.append(f"END {self.name}")
        return "\n".join(lines) + "\n"

    def write_lef(self, path, header=()):
        text = "".join(f"# {line}\n" for line in header)
        text += "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
        text += self.lef_text() + "\nEND LIBRARY\n"
        replace_text(path, text, DrawError, make_folder=True)


def write_layout(layout, path):
    """A layout as GDS with no time stamps, so that equal layouts give equal bytes."""
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "tapbank"
    replace_file(path, lambda temporary: layout.write(temporary, options), DrawError, make_folder=True)
