# Drawing on the kit's PCells
import atexit
import os
import shutil
import sys
import tempfile

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT, "python"))
sys.path.insert(0, os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402

# Import the kit's PCells with a temporary folder of this process's own
# The library writes its preprocessed modules under fixed names in the temporary folder and removes
# them again, so two layout scripts started together break each other's import.
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pycells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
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

    def label(self, parent, ports, labels=True):
        """Each port as a labelled pin, or as bare metal where the level above labels it."""
        for name, (layer, box) in ports.items():
            if labels:
                self.pin(parent, layer, name, *box)
            else:
                self.rect(parent, layer, *box)

    def rail(self, parent, tap, y, width, height=2.4):
        """A supply rail of Metal1 and Metal2 over a tap bar across the block, vias every 5 um."""
        self.place(parent, self.device(tap, w=f"{width - 0.6:.3f}u", l=f"{height - 0.6:.3f}u"), 0.3, y + 0.3)
        self.rect(parent, "Metal1", 0, y, width, y + height)
        self.rect(parent, "Metal2", 0, y, width, y + height)
        x = 2.0
        while x < width - 1.0:
            self.via(parent, "Metal1", "Metal2", x, y + height / 2, 2, 2)
            x += 5.0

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


# Wires, MOS and resistors for the block scripts
RAIL = 2.4
WIRE = 0.4
PAD = 1.2
STRIPE_PITCH = 0.68      # rppd stripes of 0.5 um at the PCell's 0.18 um spacing
MIM_PLATE = 1.2          # Metal5 reaches 0.6 um beyond each MIM, so units this far apart share one plate

# The rppd model adds 2 / kappa * (w + 6 nm) + ps of length for each bend (kappa = 1.85, ps = 0.18 um).
BEND = 2 / 1.85 * 0.506 + 0.18


def size(value):
    return f"{round(value, 3):g}u"


def stripe(total, bends):
    """Stripe length of a bent rppd with the resistance of a straight one of length total."""
    return round((total - bends * BEND) / (bends + 1) / 0.005) * 0.005


def serpentine_width(bends):
    return (bends + 1) * STRIPE_PITCH - 0.18


def midpoint(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


class Pen:
    """Plain shapes, via stacks and wires in one cell, in micrometres."""

    def __init__(self, sheet, cell):
        self.sheet = sheet
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        return microns(self.sheet.rect(self.cell, layer, x1, y1, x2, y2))

    def oxide(self, x1, y1, x2, y2):
        self.cell.shapes(self.sheet.layout.layer(44, 0)).insert(db.DBox(x1, y1, x2, y2))   # ThickGateOx

    def hwire(self, layer, x1, x2, y, width=WIRE):
        return self.rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        return self.rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def riser(self, x, y1, y2, bottom1="Metal2", bottom2="Metal2"):
        """A Metal3 wire at x from y1 to y2, with a via stack down to the given metal at each end."""
        self.vwire("Metal3", x, y1, y2)
        for y, layer in ((y1, bottom1), (y2, bottom2)):
            if layer != "Metal3":
                self.sheet.stack(self.cell, layer, "Metal3", x, y, size=WIRE)

    def extend(self, strips, y):
        for x1, y1, x2, y2 in strips:
            self.rect("Metal1", x1, min(y1, y), x2, max(y2, y))

    def bus(self, strips, y1, y2, left=None, right=None):
        """A Metal1 bar between y1 and y2, past the strips' ends, joined to each strip."""
        self.extend(strips, (y1 + y2) / 2)
        left = min(s[0] for s in strips) if left is None else left
        right = max(s[2] for s in strips) if right is None else right
        return self.rect("Metal1", left, y1, right, y2)

    def strap(self, strips, y, left=None, right=None):
        """A Metal2 bar at y with a Via1 on each strip."""
        for strip in strips:
            self.sheet.via(self.cell, "Metal1", "Metal2", centre(strip), y)
        left = min(s[0] for s in strips) - 0.07 if left is None else left
        right = max(s[2] for s in strips) + 0.07 if right is None else right
        return self.hwire("Metal2", left, right, y)

    def tap(self, kind, x1, y1, x2, y2):
        """A ptap1 or ntap1 bar; returns its Metal1."""
        self.sheet.place(self.cell, self.sheet.device(kind, w=size(x2 - x1), l=size(y2 - y1)), x1, y1)
        return x1 + 0.16, y1 + 0.08, x2 - 0.16, y2 - 0.08


class Mos:
    """One MOS PCell with its active's lower left corner at (x, y) and a contacted gate bar."""

    def __init__(self, pen, kind, finger, length, fingers=1, x=0.0, y=0.0, gate="top"):
        device = pen.sheet.device(kind, w=size(finger * fingers), l=size(length), ng=fingers)
        self.instance = pen.sheet.place(pen.cell, device, x, y)
        self.kind = kind
        self.strips = pen.sheet.strips(self.instance)
        self.gate = pen.sheet.gate_bar(pen.cell, self.instance, gate)
        self.left, self.bottom = x, y
        self.right = x + fingers * (length + 0.38) + 0.3
        self.top = y + finger
        self.middle = y + finger / 2
        self.gate_y = midpoint(self.gate)[1]

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def x(self, strip):
        return centre(self.strips[strip])

    def finger(self, index):
        """The x centre of one gate finger."""
        return (self.strips[index][2] + self.strips[index + 1][0]) / 2


def nmos(pen, finger, length, fingers=1, x=0.0, y=0.0, gate="top"):
    return Mos(pen, "nmosHV", finger, length, fingers, x, y, gate)


def pmos(pen, finger, length, fingers=1, x=0.0, y=0.0, gate="top"):
    return Mos(pen, "pmosHV", finger, length, fingers, x, y, gate)


def oxide_over(pen, devices):
    """One ThickGateOx shape over a group, since the devices' own shapes would end closer than TGO.e allows."""
    def margin(device, across):
        return 0.62 if device.kind == "pmosHV" else (0.27 if across else 0.52)

    pen.oxide(min(d.left - margin(d, True) for d in devices), min(d.bottom - margin(d, False) for d in devices),
              max(d.right + margin(d, True) for d in devices), max(d.top + margin(d, False) for d in devices))


def gate_to(pen, device, x):
    """Run a device's gate bar out to x in Metal1."""
    x1, y1, x2, y2 = device.gate
    return pen.rect("Metal1", min(x1, x), y1, max(x2, x), y2)


# rppd serpentines of any stripe width
def bend_length(width):
    """Length the rppd model adds for each bend of a stripe of this width."""
    return 2 / 1.85 * (width + 0.006) + 0.18


def wide_stripe(total, bends, width):
    """Stripe length of a bent rppd of the given width with the resistance of a straight one of length total."""
    return round((total - bends * bend_length(width)) / (bends + 1) / 0.005) * 0.005


def wide_serpentine_width(bends, width):
    return (bends + 1) * (width + 0.18) - 0.18


# cmim arrays on one bottom plate
def cmim_array(pen, x, y, side, columns, rows):
    """Square cmim units of side um in columns x rows from (x, y), MIM_PLATE apart so that their Metal5 merges.

    Each row seam gets a TopMetal1 bar over the whole width, because a narrower bridge leaves notches (TM1.b).
    Returns the outline of the MIM units.
    """
    unit = pen.sheet.device("cmim", w=size(side), l=size(side))
    pitch = side + MIM_PLATE
    for column in range(columns):
        for row in range(rows):
            pen.sheet.place(pen.cell, unit, x + column * pitch, y + row * pitch)
    right, top = x + columns * pitch - MIM_PLATE, y + rows * pitch - MIM_PLATE
    for row in range(1, rows):
        seam = y + row * pitch - MIM_PLATE / 2
        pen.rect("TopMetal1", x + 4.4, seam - 2.5, right - 4.4, seam + 2.5)
    if rows == 1:
        for column in range(1, columns):
            seam = x + column * pitch - MIM_PLATE / 2
            pen.rect("TopMetal1", seam - 2.5, y + 4.4, seam + 2.5, top - 4.4)
    return x, y, right, top


# rppd serpentines in series
def rppd_string(pen, x, y, count, total, bends, gap=1.0):
    """count bent rppd units of total um each, 0.5 um wide, left to right from (x, y), ends at the foot.

    Each unit's right end is joined to the next unit's left end in Metal1. Returns the two free ends' centres.
    """
    device = pen.sheet.device("rppd", w="0.5u", l=size(stripe(total, bends)), b=bends)
    pitch = serpentine_width(bends) + gap
    ends = []
    for index in range(count):
        body = pen.sheet.place(pen.cell, device, x + index * pitch, y)
        ends.append(sorted(pen.sheet.shapes(body, "Metal1")))
    for (_, right), (left, _) in zip(ends, ends[1:]):
        pen.rect("Metal1", right[0], max(right[1], left[1]), left[2], min(right[3], left[3]))
    return midpoint(ends[0][0]), midpoint(ends[-1][1])
