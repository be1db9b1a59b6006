# Mid-rail buffer layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (MIM_PLATE, RAIL, WIRE, Pen, centre, cmim_array, db, midpoint, nmos,  # noqa: E402
                  oxide_over, pmos, rppd_string, run, serpentine_width, size, stripe)

TRACK_GAP = 0.45            # between Metal2 tracks of a channel
DEVICE_GAP = 3.2            # active to active in a row, room for a drain and a source riser between
WELL_GAP = 2.6              # added between well groups, keeps the wells 2.3 um apart (NW.b)
CLEAR = 0.3                 # Metal3 edge to edge in the riser check, above the 0.21 um rule
WIDE = {"VDD": 2.0, "VSS": 2.0, "VCM": 2.0, "AMP": 2.0, "IB": 1.2}
PINS = ["VREFH", "VREFL", "REPSENSE", "REP", "AMP", "VCM"]   # right edge, top to bottom
FILTER_BENDS = 15           # 2 MOhm units of 16 stripes, 239 um tall
DIVIDER_BENDS = 3
DIVIDER = ["dtop", "d1", "VREFH", "d3", "d4", "mid", "d6", "d7", "VREFL", "d9", "VSS"]
DIVIDER_ORDER = [1, 10, 3, 8, 5, 6, 7, 4, 9, 2]   # VREFH and VREFL pairs centred, tap off by 0.2 unit
QUIET = ["gr", "f1", "f2", "gin", "mid", "nbf"]   # filter nodes and the servo input, shielded in every channel


def width(net):
    return WIDE.get(net, WIRE)


def half(net):
    """Half the width of a net's risers."""
    return 0.4 if net in WIDE else WIRE / 2


class Channel:
    """Metal2 tracks, one a net, fed by Metal3 risers from the row below and the passives above."""

    def __init__(self, pen, name):
        self.pen = pen
        self.name = name
        self.taps = []
        self.pads = []
        self.y = {}
        self.xs = {}

    def add(self, net, x, y, layer):
        self.taps.append((net, x, y, layer))

    def lay(self, bottom, extra=()):
        """Stack the tracks from bottom; each quiet net lies between two VSS shields, apart from the others.

        A filter node beside another over a few hundred um couples some 100 fF past its section, which is
        0.2 % of its capacitor and undoes the filter above a few kHz.
        """
        nets = {tap[0] for tap in self.taps} | set(extra)
        quiet = [net for net in QUIET if net in nets]
        others = sorted(nets - set(quiet))
        share = len(others) // (len(quiet) + 1) if quiet else 0
        order = []
        for index, net in enumerate(quiet):
            order += others[index * share:(index + 1) * share] + ["shield", net, "shield"]
        order += others[len(quiet) * share:]
        level = bottom
        self.shields = []
        for net in order:
            if net == "shield":
                self.shields.append(level + WIRE / 2)
            else:
                self.y[net] = level + width(net) / 2
            level += (WIRE if net == "shield" else width(net)) + TRACK_GAP
        self.bottom, self.top = bottom, level
        return level

    def wires(self):
        return [(net, x, min(y, self.y[net]) - half(net), max(y, self.y[net]) + half(net), half(net))
                for net, x, y, _ in self.taps]

    def rise(self):
        """Draw every riser and check that no two Metal3 wires come closer than CLEAR."""
        for net, x, y, layer in self.taps:
            track, size = self.y[net], 2 * half(net)
            self.pen.vwire("Metal3", x, y, track, size)
            if layer != "Metal3":
                self.pen.sheet.stack(self.pen.cell, layer, "Metal3", x, y, size=size)
            self.pen.sheet.stack(self.pen.cell, "Metal2", "Metal3", x, track, size=size)
            self.xs.setdefault(net, []).append(x)
        self.check(self.wires())

    def free(self, net, x):
        """The first x from x on where a landing on net's track clears every riser and landing."""
        taken = self.wires() + self.pads
        y = self.y[net]
        while any(y - 0.3 < high + CLEAR and low < y + 0.3 + CLEAR and abs(x - other_x) < 0.3 + other + CLEAR + 0.01
                  for _, other_x, low, high, other in taken):
            x += 0.2
        return round(x, 3)

    def point(self, net, x):
        """A Metal2 to Metal3 landing on a track for a wire that comes in on a higher metal."""
        self.xs.setdefault(net, []).append(x)
        self.pads.append((net, x, self.y[net] - 0.3, self.y[net] + 0.3, 0.3))

    def check(self, wires):
        wires = wires + self.pads
        for index, (net, x, low, high, size) in enumerate(wires):
            for other, x2, low2, high2, size2 in wires[index + 1:]:
                if other == net and abs(x - x2) < 1e-6:
                    continue
                if low < high2 + CLEAR and low2 < high + CLEAR and abs(x - x2) < size + size2 + CLEAR:
                    raise ValueError(f"{self.name}: Metal3 of {net} at {x:.2f} meets {other} at {x2:.2f}")

    def tracks(self, spines):
        for net, xs in self.xs.items():
            ends = xs + ([spines[net]] if net in spines else [])
            if len(ends) < 2:
                raise ValueError(f"{self.name}: {net} has one connection")
            self.pen.hwire("Metal2", min(ends), max(ends), self.y[net], width(net))

        # shields from the quiet nets' first landing to the VSS spine
        if not self.shields:
            return
        start = min(min(self.xs[net]) for net in QUIET if net in self.xs) - 1.0
        for y in self.shields:
            self.pen.hwire("Metal2", start, spines["VSS"], y)
            self.pen.sheet.stack(self.pen.cell, "Metal2", "Metal4", spines["VSS"], y, size=0.6)


class Row:
    """MOS devices side by side on one bottom line, each terminal taken to the channel above."""

    def __init__(self, pen, kind, bottom, channel, x=3.0):
        self.pen = pen
        self.kind = kind
        self.bottom = bottom
        self.channel = channel
        self.x = x
        self.devices = []
        self.well_devices = []
        self.body = None

    def well(self, body):
        """Start a well group of PMOS tied to body through an ntap bar under the group."""
        if self.body is not None:
            self.close()
            self.x += WELL_GAP
        self.body = body
        self.well_x = self.x
        self.channel.add(body, self.x + 0.6, self.bottom - 1.9, "Metal1")
        self.x += 2.8
        self.well_devices = []

    def close(self):
        right = self.well_devices[-1].right + 1.5
        self.pen.tap("ntap1", self.well_x, self.bottom - 2.4, right, self.bottom - 1.4)
        top = max(device.top for device in self.well_devices)
        self.pen.rect("NWell", self.well_x - 0.7, self.bottom - 3.1, right + 0.7, top + 0.7)

    def add(self, finger, length, fingers, drain, gate, source):
        pen = self.pen
        make = nmos if self.kind == "nmos" else pmos
        device = make(pen, finger, length, fingers, self.x, self.bottom)

        # sources to a bus under the device
        pen.bus(device.sources, self.bottom - 0.6, self.bottom - 0.2, left=self.x - 1.4)
        self.channel.add(source, self.x - 1.0, self.bottom - 0.4, "Metal1")

        # drains on a strap across the middle
        pen.strap(device.drains, device.middle, right=device.right + 1.0)
        self.channel.add(drain, device.right + 1.0, device.middle, "Metal2")

        # gate bar up to a stub
        gate_x, gate_y = centre(device.gate), device.gate[3] + 0.9
        pen.rect("Metal1", gate_x - 0.2, device.gate[1], gate_x + 0.2, gate_y + 0.2)
        self.channel.add(gate, gate_x, gate_y, "Metal1")

        self.devices.append(device)
        self.well_devices.append(device)
        self.x = device.right + DEVICE_GAP
        return device

    def finish(self):
        if self.body is not None:
            self.close()
        oxide_over(self.pen, self.devices)
        return max(device.gate[3] for device in self.devices) + 1.6


def shifted(sheet, cell, device, x, y):
    """Place a PCell with the lower left corner of its outline at (x, y)."""
    instance = sheet.place(cell, device, 0, 0)
    box = sheet.bbox(instance)
    instance.transform(db.Trans(round((x - box[0]) * 1000), round((y - box[1]) * 1000)))
    return instance


def cap(pen, channel, drops, x, y, side, columns, rows, net, top_x, vss_x):
    """A cmim array with its top plate and its Metal5 bottom plate taken down to channel on Metal4.

    drops collects the Metal4 wires of every array, so that no two come closer than 0.7 um.
    """
    sheet, cell = pen.sheet, pen.cell
    box = cmim_array(pen, x, y, side, columns, rows)
    top_x, vss_x = channel.free(net, top_x), channel.free("VSS", vss_x)

    # top plate out under the array on TopMetal1
    exit_y = y - 2.7
    pen.rect("TopMetal1", top_x - 1.0, exit_y - 0.82, top_x + 1.0, y + 2.0)
    sheet.stack(cell, "Metal4", "TopMetal1", top_x, exit_y, size=0.6)

    # bottom plate tab on Metal5
    pen.rect("Metal5", vss_x - 1.0, y - 4.0, vss_x + 1.0, y)
    sheet.stack(cell, "Metal4", "Metal5", vss_x, y - 3.2, size=0.6)

    for wire_x, top, wire_net in ((top_x, exit_y, net), (vss_x, y - 3.2, "VSS")):
        for other_x, low, high in drops:
            if abs(other_x - wire_x) < 1.3 and low < top + 0.6 and channel.y[wire_net] < high + 0.6:
                raise ValueError(f"Metal4 drop of {wire_net} at {wire_x:.2f} meets one at {other_x:.2f}")
        drops.append((wire_x, channel.y[wire_net], top))
        pen.vwire("Metal4", wire_x, channel.y[wire_net], top, 0.6)
        sheet.stack(cell, "Metal2", "Metal4", wire_x, channel.y[wire_net], size=0.6)
        channel.point(wire_net, wire_x)
    return box


def draw(sheet, labels=True):
    cell = sheet.cell("vcm")
    pen = Pen(sheet, cell)
    channels = []

    # NMOS row over the VSS rail's tap
    low = Channel(pen, "nmos")
    channels.append(low)
    row = Row(pen, "nmos", 4.0, low)
    row.add(5, 2, 1, "nb", "nb", "VSS")                     # xmnb
    row.add(10, 2, 2, "nd", "nd", "snd")                    # xmnd
    row.add(10, 2, 20, "x", "nbf", "sx")                    # xmsink
    row.add(10, 1, 2, "AMP", "x", "VSS")                    # xmshunt
    row.add(4, 4, 1, "oa", "oa", "VSS")                     # xmlda
    row.add(4, 4, 1, "gr", "oa", "VSS")                     # xmldb
    row.add(5, 1, 1, "rd", "rd", "VSS")                     # xmrd
    row.add(4, 1, 24, "sfd", "nbf", "sfs")                  # xsf1
    row.add(4, 1, 1, "sfo", "nd", "sfs")                    # xsf2
    row.add(1, 2, 1, "sfs", "nb", "VSS")                    # xsft
    row.add(1, 1, 1, "sfon", "sfo", "sfsink")               # xsfinn
    row.add(1, 2, 1, "sfsink", "nb", "VSS")                 # xsfins
    row.add(4, 1, 1, "nd", "sfon", "nbf")                   # xbypass
    row.add(4, 1, 4, "wld", "gs", "wls")                    # xwl1
    row.add(4, 1, 1, "wlo", "REP", "wls")                   # xwl2
    row.add(4, 2, 1, "wls", "nb", "VSS")                    # xwlt
    row.add(4, 1, 4, "whd", "REP", "whs")                   # xwh1
    row.add(4, 1, 1, "who", "gs", "whs")                    # xwh2
    row.add(4, 2, 1, "whs", "nb", "VSS")                    # xwht
    row.add(1, 1, 1, "whon", "who", "hsink")                # xhinn
    row.add(4, 2, 1, "hsink", "nb", "VSS")                  # xhins
    for index, node in ((1, "f1"), (2, "gin"), (3, "f2")):
        row.add(10, 2, 2, f"pd{index}", "nb", "VSS")        # xpd
        row.add(4, 2, 1, node, "whon", f"pd{index}")        # xpds
    right = row.x
    level = low.lay(row.finish() + 1.0)
    low.rise()

    # PMOS current sources on IB, the replica source among the output source's fingers
    high = Channel(pen, "sources")
    channels.append(high)
    row = Row(pen, "pmos", level + 4.0, high)
    row.well("VDD")
    row.add(15, 2, 8, "IB", "IB", "VDD")                    # xmib
    row.add(15, 2, 2, "nb", "IB", "VDD")                    # xmpn
    row.add(15, 2, 8, "nd", "IB", "VDD")                    # xmpd
    row.add(10, 0.4, 10, "dtop", "IB", "VDD")               # xmdiv
    row.add(12, 2, 4, "tail", "IB", "VDD")                  # xmtail
    row.add(12, 2, 1, "gs", "IB", "VDD")                    # xmgsrc
    row.add(15, 2, 48, "AMP", "IB", "VDD")                  # xmsrc, first half
    row.add(15, 2, 4, "REP", "IB", "VDD")                   # xmrsrc
    row.add(15, 2, 48, "AMP", "IB", "VDD")                  # xmsrc, second half
    for index in (1, 2, 3):
        row.add(15, 2, 8, f"pu{index}", "IB", "VDD")        # xpu
    right = max(right, row.x)
    level = high.lay(row.finish() + 1.0)
    high.rise()
    p2_bottom = level + 4.0

    # PMOS row: switches and comparator loads, servo pair, follower with its replica
    top = Channel(pen, "top")
    channels.append(top)
    row = Row(pen, "pmos", p2_bottom, top)
    row.well("VDD")
    for index, node in ((1, "f1"), (2, "gin"), (3, "f2")):
        row.add(4, 2, 1, node, "wlo", f"pu{index}")         # xpus
    row.add(1, 4, 1, "wld", "wld", "VDD")                   # xwlp1
    row.add(1, 4, 1, "wlo", "wld", "VDD")                   # xwlp2
    row.add(1, 4, 1, "whd", "whd", "VDD")                   # xwhp1
    row.add(1, 4, 1, "who", "whd", "VDD")                   # xwhp2
    row.add(1, 4, 1, "sfd", "sfd", "VDD")                   # xsfp1
    row.add(1, 4, 1, "sfo", "sfd", "VDD")                   # xsfp2
    row.add(1, 1, 1, "sfon", "sfo", "VDD")                  # xsfin
    row.add(1, 1, 1, "whon", "who", "VDD")                  # xhin
    row.well("tail")
    for drain, gate in (("oa", "mid"), ("gr", "REPSENSE"), ("gr", "REPSENSE"), ("oa", "mid")):
        row.add(10, 2, 1, drain, gate, "tail")              # xmina and xminb, ABBA
    row.well("gs")
    row.add(16, 1, 1, "VSS", "gin", "gs")                   # xmgs
    row.well("VCM")
    row.add(16, 1, 50, "x", "gin", "VCM")                   # xmfol, first half
    row.well("REP")
    row.add(16, 1, 5, "rd", "gr", "REP")                    # xmrep
    row.well("VCM")
    row.add(16, 1, 50, "x", "gin", "VCM")                   # xmfol, second half
    right = max(right, row.x)
    p2_top = row.finish()

    # passives above a channel of their own
    level = top.lay(p2_top + 1.0)
    top.rise()
    upper = Channel(pen, "passives")
    channels.append(upper)
    passive_nets = set(DIVIDER) | {"snd", "sx", "nd", "nbf", "gr", "f1", "f2", "gin", "x"}
    level = upper.lay(level + 1.0, passive_nets)
    band = level + 2.5

    # divider, interdigitated between two dummies
    unit = sheet.device("rppd", w="0.5u", l=size(stripe(231, DIVIDER_BENDS)), b=DIVIDER_BENDS)
    x = 3.0
    for number in [0] + DIVIDER_ORDER + [0]:
        body = sheet.place(cell, unit, x, band)
        left_end, right_end = (midpoint(box) for box in sorted(sheet.shapes(body, "Metal1")))
        if number:
            upper.add(DIVIDER[number - 1], left_end[0], left_end[1], "Metal1")
            upper.add(DIVIDER[number], right_end[0], right_end[1], "Metal1")
        else:
            pen.hwire("Metal1", left_end[0], right_end[0], left_end[1])
            upper.add("VSS", left_end[0], left_end[1], "Metal1")
        x += serpentine_width(DIVIDER_BENDS) + 1.0

    # degeneration resistors, upright, the far end brought down beside the body
    x += 1.0
    for net, w, length in (("snd", 1, 115), ("sx", 2, 23)):
        body = shifted(sheet, cell, sheet.device("rppd", w=size(w), l=size(length), b=0), x, band - 0.4)
        near, far = (midpoint(box) for box in sorted(sheet.shapes(body, "Metal1"), key=lambda box: box[1]))
        upper.add(net, near[0], near[1], "Metal1")
        side = sheet.bbox(body)[2] + 1.0
        pen.hwire("Metal1", far[0], side, far[1])
        upper.add("VSS", side, far[1], "Metal1")
        x = side + 2.0

    # sink filter, then the three mid-rail sections
    strings = [("nd", "nbf", 4), ("gr", "f1", 11), ("f1", "f2", 11), ("f2", "gin", 11)]
    x += 1.0
    for first, last, count in strings:
        start, end = rppd_string(pen, x, band, count, 3840, FILTER_BENDS)
        upper.add(first, start[0], start[1], "Metal1")
        upper.add(last, end[0], end[1], "Metal1")
        x += count * (serpentine_width(FILTER_BENDS) + 1.0) + 1.0
    boxes, drops = [], []

    # sink filter and dominant pole capacitors beside the strings, servo compensation above the divider
    unit_side = 57.5
    unit_pitch = 2 * unit_side + MIM_PLATE
    for index, net in enumerate(("nbf", "x")):
        y = band + 4.0 + index * (unit_pitch + 6.0)
        exits = x + 21.0 + 12 * index, x + 27.0 + 12 * index
        boxes.append(cap(pen, upper, drops, x + 5.0, y, unit_side, 2, 2, net, *exits))
    boxes.append(cap(pen, upper, drops, 3.0, band + 66.0, 25.8, 1, 1, "gr", 8.0, 18.0))
    right = max([right, x] + [box[2] + 2.0 for box in boxes])
    band_top = max([band + stripe(3840, FILTER_BENDS) + 2.0] + [box[3] + 2.6 for box in boxes])

    # filter capacitors, 16 units of 50 um each
    caps_y = band_top + 5.0
    side, pitch = 50.0, 4 * 50.0 + 3 * MIM_PLATE
    for index, net in enumerate(("f1", "f2", "gin")):
        x = 3.0 + index * (pitch + 8.0)
        boxes.append(cap(pen, upper, drops, x, caps_y, side, 4, 4, net, x + 2.0, x + 11.0))
    upper.rise()
    right = max([right] + [box[2] + 2.0 for box in boxes])
    height = max(box[3] for box in boxes) + 3.0 + RAIL

    # spines on Metal4 right of everything, the pins' nets last
    seen = {}
    for channel in channels:
        for net in channel.xs:
            seen.setdefault(net, []).append(channel)
    shared = [net for net, found in seen.items() if len(found) > 1 and net not in PINS + ["VDD", "VSS"]]
    rest = sorted(net for net in shared if net not in QUIET)
    third = len(rest) // 3
    order = ["gr", "VSS", "f1", "VDD", "f2"] + rest[:third] + ["mid"] * ("mid" in shared) + rest[third:2 * third] \
        + ["nbf"] + rest[2 * third:] + ["gin"] + PINS[::-1]
    spines, x = {}, right + 3.0
    for net in order:
        x += width(net) / 2 if net in WIDE else 0.3
        spines[net] = x
        x += (width(net) / 2 if net in WIDE else 0.3) + 1.0
    block_width = x + 1.5

    # pins of the core's side, stubs on Metal3 level with the top PMOS row
    pin_y = {net: p2_bottom - 1.0 + 3.2 * index for index, net in enumerate(PINS)}
    for net in order:
        ys = [channel.y[net] for channel in seen[net]]
        if net == "VSS":
            ys += [RAIL / 2] + [y for channel in channels for y in channel.shields]
        if net == "VDD":
            ys.append(height - RAIL / 2)
        if net in pin_y:
            ys.append(pin_y[net])
        spine = width(net) if net in WIDE else 0.6
        pen.vwire("Metal4", spines[net], min(ys), max(ys), spine)
        for channel in seen[net]:
            cuts = 3 if net in WIDE else 1
            sheet.stack(cell, "Metal2", "Metal4", spines[net], channel.y[net], cuts, cuts, size=spine)
    for channel in channels:
        channel.tracks(spines)

    # rails: VSS over its tap row at the bottom, VDD along the top
    for y in (0.0, height - RAIL):
        pen.rect("Metal1", 0, y, block_width, y + RAIL)
        pen.rect("Metal2", 0, y, block_width, y + RAIL)
        for via_x in range(4, int(block_width) - 3, 8):
            sheet.via(cell, "Metal1", "Metal2", via_x, y + RAIL / 2, 3, 3)
    pen.tap("ptap1", 0.5, 0.7, block_width - 0.5, 1.7)
    for net, y in (("VSS", RAIL / 2), ("VDD", height - RAIL / 2)):
        sheet.stack(cell, "Metal2", "Metal4", spines[net], y, 3, 3, size=2.0)

    ports = {
        "VDD": ("Metal2", (0.0, height - RAIL, block_width, height)),
        "VSS": ("Metal2", (0.0, 0.0, block_width, RAIL)),
        "IB": ("Metal2", (0.0, high.y["IB"] - 0.6, 1.5, high.y["IB"] + 0.6)),
    }
    pen.hwire("Metal2", 0.6, min(high.xs["IB"]), high.y["IB"], width("IB"))
    for net, y in pin_y.items():
        half = width(net) / 2 if net in WIDE else 0.3
        sheet.stack(cell, "Metal3", "Metal4", spines[net], y, 2 if net in WIDE else 1, 2 if net in WIDE else 1,
                    size=2 * half)
        pen.rect("Metal3", spines[net] - half, y - half, block_width, y + half)
        ports[net] = ("Metal3", (block_width - 1.5, y - max(half, 0.6), block_width, y + max(half, 0.6)))
    sheet.label(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    run(draw, "vcm")
