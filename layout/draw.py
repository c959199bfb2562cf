import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "EXTBlock": (111, 0), "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}
VIA_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class Drawing:
    """One flat top cell drawn from the kit's PCells and straight metal."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def place(self, device, x, y, **params):
        """Places a PCell of SG13_dev with its origin at (x, y) and returns its box in the top cell."""
        key = (device,) + tuple(sorted(params.items()))
        if key not in self.pcells:
            cell = self.layout.create_cell(device, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"layout: the kit's library SG13_dev gave no PCell {device}")
            self.pcells[key] = cell
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell.dbbox().moved(x, y)

    def via(self, x, y, bottom, upper):
        self.place("via_stack", x, y, b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1)
        for name in VIA_NAMES[VIA_NAMES.index(bottom) + 1:VIA_NAMES.index(upper)]:
            self.rect(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)  # M2.d to M4.d minimum area

    def wire_v(self, x, y0, y1, name="Metal2", width=0.2):
        return self.rect(name, x - width / 2, y0, x + width / 2, y1)

    def wire_h(self, y, x0, x1, name="Metal3", width=0.3):
        return self.rect(name, x0, y - width / 2, x1, y + width / 2)

    def comb(self, track, points, ends=()):
        """Metal2 stubs from Metal1 points to one Metal3 track."""
        xs = [x for x, _ in points] + list(ends)
        for x, y in points:
            self.via(x, y, "Metal1", "Metal2")
            if abs(track - y) < 0.6:
                self.wire_v(x, (y + track) / 2 - 0.4, (y + track) / 2 + 0.4)
            else:
                self.wire_v(x, y, track)
            self.via(x, track, "Metal2", "Metal3")
        self.wire_h(track, min(xs) - 0.15, max(xs) + 0.15)

    def riser(self, x, tracks):
        for y in tracks:
            self.via(x, y, "Metal3", "Metal4")
        self.wire_v(x, min(tracks), max(tracks), "Metal4", 0.3)

    def mos(self, device, x, y, w, l, gate_up=True):
        """One finger with its gate contact; returns the left, right and gate points on Metal1."""
        self.place(device, x, y, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        center = x + 0.34 + l / 2
        edge, sign = (y + w, 1) if gate_up else (y, -1)
        self.rect("GatPoly", x + 0.34, edge, x + 0.34 + l, edge + sign * 0.48)
        self.rect("Cont", center - 0.08, edge + sign * 0.25, center + 0.08, edge + sign * 0.41)
        self.rect("Metal1", center - 0.25, edge + sign * 0.2, center + 0.25, edge + sign * 0.46)
        return (x + 0.15, y + w / 2), (x + l + 0.53, y + w / 2), (center, edge + sign * 0.33)

    def label(self, text, x, y, name="Metal3"):
        pin = self.layer(f"{name}.pin")
        self.top.shapes(pin).insert(db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        self.top.shapes(pin).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, folder="build/gds"):
        os.makedirs(folder, exist_ok=True)
        self.top.flatten(True)
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        return path
