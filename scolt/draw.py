import math
import sys
from pathlib import Path

import klayout.db as db

from . import template as template_module

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

GRID = 0.005
CONT = 0.16
CONT_SPACE = 0.18
CONT_GATE_SPACE = 0.11
GATE_ENDCAP = 0.18
ACTIV_ENCLOSES_CONT = 0.07
POLY_ENCLOSES_CONT = 0.07
METAL1_ENDCAP = 0.05


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class CellDrawing:
    def __init__(self, name, sites, template=None):
        self.template = template or template_module.load()
        self.name = name
        self.sites = sites
        self.width = snap(sites * self.template.site_width)
        self.height = self.template.height
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.pins = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        self.cell.shapes(self.layer[layer]).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer[layer + ".text"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pin(self, net, x1, y1, x2, y2, layer="Metal1"):
        self.rect(layer, x1, y1, x2, y2)
        self.rect(layer + ".pin", x1, y1, x2, y2)
        self.label(layer, net, (x1 + x2) / 2, (y1 + y2) / 2)
        self.pins.setdefault(net, []).append((layer, x1, y1, x2, y2))

    # row frame

    def frame(self):
        t = self.template
        self.rect("prBoundary", 0, 0, self.width, self.height)
        for rail in t.rails:
            low, high = t.rail(rail)
            self.pin(t.rail_net(rail), 0, low, self.width, high)
        for layer, key in (("NWell", "lv.nwell"), ("NWell", "hv.nwell"), ("ThickGateOx", "hv.thick_oxide"),
                           ("pSD", "lv.psd"), ("pSD", "hv.psd")):
            low, high = t.span(key)
            self.rect(layer, 0, low, self.width, high)

    # devices

    def _fit(self, low, high):
        """(first edge, span end, count) of as many contacts as fit between low and high, centred."""
        room = high - low
        count = int(math.floor((room + CONT_SPACE) / (CONT + CONT_SPACE) + 1e-9))
        if count < 1:
            raise ValueError(f"{self.name}: no room for a contact between {low} and {high}")
        used = count * CONT + (count - 1) * CONT_SPACE
        start = snap(low + (room - used) / 2)
        return start, snap(start + used), count

    def contact_column(self, x_centre, y_low, y_high):
        """Contacts centred on x_centre, as many as fit between y_low and y_high; returns the span they cover."""
        start, end, count = self._fit(y_low, y_high)
        for index in range(count):
            y = start + index * (CONT + CONT_SPACE)
            self.rect("Cont", x_centre - CONT / 2, y, x_centre + CONT / 2, y + CONT)
        return start, end

    def contact_row(self, y_centre, x_low, x_high):
        start, end, count = self._fit(x_low, x_high)
        for index in range(count):
            x = start + index * (CONT + CONT_SPACE)
            self.rect("Cont", x, y_centre - CONT / 2, x + CONT, y_centre + CONT / 2)
        return start, end

    def diffusion_contacts(self, x_centre, y_low, y_high):
        """A column of contacts on diffusion and the Metal1 strap over them; returns the strap's span."""
        low, high = self.contact_column(x_centre, y_low, y_high)
        self.rect("Metal1", x_centre - CONT / 2, low - METAL1_ENDCAP, x_centre + CONT / 2, high + METAL1_ENDCAP)
        return low - METAL1_ENDCAP, high + METAL1_ENDCAP

    def strip(self, x_start, lengths):
        """Places along a diffusion strip that starts at x_start: a contact column, then each gate followed by another
        contact column. Returns (column centres, gate spans); nothing is drawn."""
        centre = snap(x_start + ACTIV_ENCLOSES_CONT + CONT / 2)
        columns, gates = [centre], []
        for length in lengths:
            left = snap(centre + CONT / 2 + CONT_GATE_SPACE)
            gates.append((left, snap(left + length)))
            centre = snap(left + length + CONT_GATE_SPACE + CONT / 2)
            columns.append(centre)
        return columns, gates

    def strip_end(self, columns):
        return snap(columns[-1] + CONT / 2 + ACTIV_ENCLOSES_CONT)

    def poly_contact(self, x_centre, y_centre):
        """A contact on a GatPoly pad; returns the pad."""
        half = CONT / 2 + POLY_ENCLOSES_CONT
        self.rect("Cont", x_centre - CONT / 2, y_centre - CONT / 2, x_centre + CONT / 2, y_centre + CONT / 2)
        return self.rect("GatPoly", x_centre - half, y_centre - half, x_centre + half, y_centre + half)

    # ties

    def substrate_tie(self, span, psd_span, x_low, x_high):
        """A substrate tie under a VSS rail; its pSD runs the cell's full width, as the flipped row's does."""
        low, high = span
        self.rect("Activ", x_low, low, x_high, high)
        self.rect("pSD", 0, psd_span[0], self.width, psd_span[1])
        self.contact_row((low + high) / 2, x_low + ACTIV_ENCLOSES_CONT, x_high - ACTIV_ENCLOSES_CONT)

    def well_tie(self, span, x_low, x_high):
        low, high = span
        self.rect("Activ", x_low, low, x_high, high)
        self.contact_row((low + high) / 2, x_low + ACTIV_ENCLOSES_CONT, x_high - ACTIV_ENCLOSES_CONT)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def main(build, argv=None):
    """Entry point of a cell's layout.py: build(template) returns a CellDrawing."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: layout.py OUT.gds")
    drawing = build(template_module.load())
    drawing.write(argv[0])
