# Drawing on the kit's PCells
import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT, "python"))
sys.path.insert(0, os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "EXTBlock": (111, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def nm(value):
    return int(round(value * 1000))


def microns(box):
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def centre(box):
    return (box[0] + box[2]) / 2


class Sheet:
    """A layout in the kit's technology, drawn in micrometres."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.devices = {}

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def cell(self, name):
        return self.layout.create_cell(name)

    def device(self, pcell, **params):
        """One PCell variant of library SG13_dev, made once for each set of parameters."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.devices:
            made = self.layout.create_cell(pcell, "SG13_dev", params)
            if made is None:
                raise ValueError(f"no PCell {pcell} in SG13_dev")
            self.devices[key] = made
        return self.devices[key]

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        """Place child with its origin at (x, y), mirrored about the x axis if asked, then turned by rotation degrees."""
        turn = db.Trans(rotation // 90, mirror, nm(x), nm(y))
        return parent.insert(db.CellInstArray(child.cell_index(), turn))

    def rect(self, parent, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        parent.shapes(self.layer(layer)).insert(box)
        return box

    def via(self, parent, bottom, top, x, y, columns=1, rows=1):
        """A via stack from metal bottom to metal top, centred at (x, y)."""
        stack = self.device("via_stack", b_layer=bottom, t_layer=top,
                            vn_columns=columns, vn_rows=rows)
        return self.place(parent, stack, x, y)

    def pin(self, parent, layer, name, x1, y1, x2, y2):
        """A port: metal, its pin shape and its label, all in parent."""
        self.rect(parent, layer, x1, y1, x2, y2)
        number, _ = LAYERS[layer]
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        parent.shapes(self.layout.layer(number, 2)).insert(box)
        parent.shapes(self.layout.layer(number, 25)).insert(db.Text(name, db.Trans(box.center())))

    def shapes(self, instance, layer, purpose=0):
        """Boxes of one layer inside a placed instance, in the parent's micrometres, sorted by x then y."""
        index = self.layer(layer, purpose)
        found = []
        shapes = instance.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans()).transformed(instance.trans)
            found.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
            shapes.next()
        return sorted(set(found))

    def stack(self, parent, bottom, top, x, y, columns=1, rows=1, size=0.6):
        """A via stack with each metal below TopMetal1 widened to at least size.

        The PCell's inner metals of a single via miss the minimum area (M2.d).
        """
        self.via(parent, bottom, top, x, y, columns, rows)
        half_x, half_y = max(size, 0.41 * columns) / 2, max(size, 0.41 * rows) / 2
        for metal in METALS[METALS.index(bottom):min(METALS.index(top) + 1, 5)]:
            self.rect(parent, metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def poly_bar(self, parent, x1, x2, low):
        """A contacted poly bar from x1 to x2 with its lower edge at low; returns its Metal1 in um."""
        self.rect(parent, "GatPoly", x1, low, x2, low + 0.30)

        # contacts 0.16 um on a 0.40 um pitch, 0.07 um inside the poly
        x = x1 + 0.07
        while x + 0.16 <= x2 - 0.07 + 1e-9:
            self.rect(parent, "Cont", x, low + 0.07, x + 0.16, low + 0.23)
            x += 0.40
        return microns(self.rect(parent, "Metal1", x1, low + 0.02, x2, low + 0.28))

    def gate_bar(self, parent, instance, side="top"):
        """Join every gate finger of a placed MOS by a poly bar beyond the channel ends; returns its Metal1."""
        fingers = self.shapes(instance, "GatPoly")
        left = min(f[0] for f in fingers)
        right = max(f[2] for f in fingers)
        low = max(f[3] for f in fingers) if side == "top" else min(f[1] for f in fingers) - 0.30
        return self.poly_bar(parent, left, right, low)

    def strips(self, instance):
        """Source and drain strips of a placed MOS in Metal1, left to right."""
        return [s for s in self.shapes(instance, "Metal1")]

    def strap(self, parent, strips, y, layer="Metal2", height=0.40):
        """Via up from each Metal1 strip at height y and join them with a bar of layer."""
        for x1, _, x2, _ in strips:
            self.stack(parent, "Metal1", layer, (x1 + x2) / 2, y, size=0.4)
        left = min(s[0] for s in strips) - 0.07
        right = max(s[2] for s in strips) + 0.07
        return microns(self.rect(parent, layer, left, y - height / 2, right, y + height / 2))

    def ring(self, parent, tap, x1, y1, x2, y2, width=1.0):
        """A guard ring of ptap1 or ntap1 bars with Metal1 all round; an ntap1 ring fills its inside with NWell.

        The side bars stop 0.3 um short of the top and bottom bars, because the PCell centres its contacts
        and two abutting bars can end up with contacts 0.15 um apart. Bare diffusion fills the breaks.
        """
        bar = f"{width:.3f}u"
        for y in (y1, y2 - width):
            self.place(parent, self.device(tap, w=f"{x2 - x1:.3f}u", l=bar), x1, y)
        for x in (x1, x2 - width):
            self.place(parent, self.device(tap, w=bar, l=f"{y2 - y1 - 2 * width - 0.6:.3f}u"), x, y1 + width + 0.3)
            self.rect(parent, "Activ", x, y1, x + width, y2)
            if tap == "ptap1":
                self.rect(parent, "pSD", x - 0.03, y1 - 0.03, x + width + 0.03, y2 + 0.03)
        for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                    (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            self.rect(parent, "Metal1", box[0] + 0.08, box[1] + 0.08, box[2] - 0.08, box[3] - 0.08)
        if tap == "ntap1":
            self.rect(parent, "NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)

    def bbox(self, item):
        box = item.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def write(self, top, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.add_cell(top.cell_index())
        self.layout.write(path, options)
        print(f"wrote {path} ({top.name})")


def run(draw, name):
    """Draw one block as a script: the output path is the first argument, build/gds/NAME.gds by default."""
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", f"{name}.gds")
    sheet = Sheet()
    cell, ports = draw(sheet)
    print(f"{name} is {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    for port, (layer, box) in ports.items():
        print(f"  {port:6} {layer:9} " + " ".join(f"{value:.2f}" for value in box))
    sheet.write(cell, path)
