# Differentiator amplifier layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import RAIL, Pen, centre, midpoint, nmos, oxide_over, pmos, run, size, wide_stripe  # noqa: E402

# Block plan in um, origin at the bottom left corner
TAP = 1.0                    # every tap bar is 1 um wide (NBL.a)
PAIR_X, PAIR_Y = 1.5, 3.4    # outer corner of the input pair's ptap ring
TAP_GAP = 1.0                # ntap ring to ptap ring
ROW_GAP = 1.0                # ntap to PMOS active
CHANNEL = 4.0                # between the two rows: both gate bars and the INN and INP lines
LINES = {"INP": 1.2, "INN": 2.8}                # gate line centres above the lower row
STRAPS = {"TAIL": 1.5, "X1": 5.0, "X2": 8.5}    # strap centres from a row's channel side
PITCH = 0.88                 # strip pitch of a 0.5 um PMOS finger
NMOS_Y = 3.4                 # active bottom of the mirror and XM6
MIRROR_X, XM6_X = 43.2, 59.6
X2_LINE = 14.5               # X2 from its riser to the mirror, XM6 and RZ, above the NMOS gate bars
RZ_ORIGIN = (43.0, 20.0)     # turned nulling resistor, both ends on its left
CAP_X, CAP_Y, CAP_SIDE = 45.5, 22.0, 25.77
BIAS_X, BIAS_PITCH = 2.5, 2.0  # 10/1 um units on separate active
BIAS_Y = 49.5                # above the Miller capacitor's plate
BIAS_UNITS = {"XMT": range(1, 11), "XMB": range(11, 12), "XM7": range(12, 32)}
IBIAS_X = 71.0               # Metal3 from the bias gate bar down to the bottom edge
WIDTH = 75.0
OUT_RISER = (WIDTH - 1.5, WIDTH)


def pair_row(pen, x, y, order, channel, tail, risers):
    """One input pair row on a single active: dummy, two units of 15 fingers, dummy.

    order names the left and right unit (A is XM1, B is XM2). With an odd finger count each unit has its
    drain at one end, so the left unit is wired mirrored. The two units then share a TAIL strip in the
    middle, and each dummy sits wholly on the drain it abuts. Returns each unit's name and gate bar.
    """
    sheet, cell = pen.sheet, pen.cell
    outer = "top" if channel == "bottom" else "bottom"
    first = pmos(pen, 10, 0.5, 1, x, y, gate=outer)
    left = pmos(pen, 10, 0.5, 15, x + PITCH, y, gate=channel)
    right = pmos(pen, 10, 0.5, 15, x + 16 * PITCH, y, gate=channel)
    last = pmos(pen, 10, 0.5, 1, x + 31 * PITCH, y, gate=outer)
    strips = sorted({strip for device in (first, left, right, last) for strip in device.strips})

    # Tie each dummy's gate to its two strips on the outer side
    edge = y + 10 if outer == "top" else y
    for device, pair in ((first, strips[:2]), (last, strips[-2:])):
        bar = device.gate
        pen.rect("Metal1", pair[0][0], min(edge, bar[1]), pair[1][2], max(edge, bar[3]))

    # Strap sources and drains, each drain strap from its first strip to its riser
    drains = {order[0]: strips[1:16:2], order[1]: strips[17:32:2]}
    members = {"TAIL": strips[2:31:2], "X1": drains["A"], "X2": drains["B"]}
    for net, offset in STRAPS.items():
        level = y + offset if channel == "bottom" else y + 10 - offset
        for strip in members[net]:
            sheet.via(cell, "Metal1", "Metal2", centre(strip), level, 1, 2)
        if net == "TAIL":
            pen.rect("Metal2", tail[0], level - 0.5, tail[1], level + 0.5)
            for end in tail:
                sheet.stack(cell, "Metal1", "Metal2", end, level, 2, 2)
        else:
            pen.rect("Metal2", members[net][0][0] - 0.3, level - 0.4, risers[net] + 0.3, level + 0.4)
            sheet.stack(cell, "Metal2", "Metal3", risers[net], level, 1, 2)
    return [(order[0], left.gate), (order[1], right.gate)], [first, left, right, last]


def draw(sheet, labels=True):
    cell = sheet.cell("ota_diff")
    pen = Pen(sheet, cell)
    row_length = 32 * PITCH + 0.30

    # Frame the input pair: ptap ring, ntap ring, two rows around one channel
    ring_x1, ring_y1 = PAIR_X + TAP + TAP_GAP, PAIR_Y + TAP + TAP_GAP
    row_x = ring_x1 + TAP + ROW_GAP
    ring_x2 = row_x + row_length + ROW_GAP + TAP
    pair_x2 = ring_x2 + TAP_GAP + TAP
    lower = ring_y1 + TAP + ROW_GAP
    upper = lower + 10 + CHANNEL
    ring_y2 = upper + 10 + ROW_GAP + TAP
    pair_y2 = ring_y2 + TAP_GAP + TAP
    risers = {"X2": pair_x2 + 1.5, "X1": pair_x2 + 3.3}
    rail_y = BIAS_Y + 10 + 1.2
    height = rail_y + RAIL

    # Lay the rails over their taps
    for y, tap in ((0.0, "ptap1"), (rail_y, "ntap1")):
        sheet.rail(cell, tap, y, WIDTH, RAIL)

    # Ring the input pair: ptap on VSS round ntap on TAIL
    sheet.ring(cell, "ptap1", PAIR_X, PAIR_Y, pair_x2, pair_y2)
    sheet.ring(cell, "ntap1", ring_x1, ring_y1, ring_x2, ring_y2)
    for x in (PAIR_X + 5, (PAIR_X + pair_x2) / 2, pair_x2 - 5):
        pen.rect("Metal1", x - 1, RAIL - 0.1, x + 1, PAIR_Y + 0.5)

    # Place the pair rows, common centroid AB over BA
    tail = (ring_x1 + TAP / 2, ring_x2 - TAP / 2)
    rows = [(upper, "AB", "bottom"), (lower, "BA", "top")]
    bars = []
    devices = []
    for y, order, channel in rows:
        units, placed = pair_row(pen, row_x, y, order, channel, tail, risers)
        bars.append((y, channel, units))
        devices += placed

    # Join each gate bar to its line, the stubs 1 um either side of the bar centre
    lines = {net: lower + 10 + offset for net, offset in LINES.items()}
    for y, channel, units in bars:
        for name, bar in units:
            line = lines["INN" if name == "A" else "INP"]
            x = centre(bar) + (-1.0 if channel == "bottom" else 1.0)
            low, high = (line - 0.2, bar[3]) if channel == "bottom" else (bar[1], line + 0.2)
            pen.rect("Metal1", x - 0.2, low, x + 0.2, high)
            sheet.via(cell, "Metal1", "Metal2", x, line, 2, 1)

    # Bring both gate lines out to the left edge
    ports = {}
    for net, line in lines.items():
        pen.rect("Metal2", 0, line - 0.25, row_x + row_length, line + 0.25)
        ports[net] = ("Metal2", (0, line - 0.25, 1.0, line + 0.25))

    # Run the drain risers from the straps down to the load
    for net in ("X1", "X2"):
        levels = [upper + STRAPS[net], lower + 10 - STRAPS[net]]
        low = min(levels + [X2_LINE]) if net == "X2" else NMOS_Y + 5.33
        pen.rect("Metal3", risers[net] - 0.3, low - 0.4, risers[net] + 0.3, max(levels) + 0.4)

    # Place the mirror as dummy, XM3, XM4, XM4, XM3, dummy; the dummies sit wholly on X1
    mirror = nmos(pen, 5, 2, 6, MIRROR_X, NMOS_Y)
    xm6 = nmos(pen, 10, 0.5, 14, XM6_X, NMOS_Y)
    oxide_over(pen, [mirror, xm6])
    strips = mirror.strips
    bar = mirror.gate
    pen.rect("Metal1", risers["X1"] - 0.3, bar[1], strips[-1][2], bar[3])
    sheet.stack(cell, "Metal1", "Metal3", risers["X1"], mirror.gate_y, size=0.4)
    for strip in (strips[0], strips[1], strips[5], strips[6]):
        pen.rect("Metal1", strip[0], NMOS_Y + 5, strip[2], bar[3])
    for strip in (strips[2], strips[4]):
        pen.rect("Metal1", strip[0], RAIL - 0.1, strip[2], NMOS_Y)
    x2_strip = centre(strips[3])
    sheet.via(cell, "Metal1", "Metal2", x2_strip, NMOS_Y + 2.5, 1, 2)
    pen.rect("Metal2", x2_strip - 0.3, NMOS_Y + 2.0, x2_strip + 0.3, X2_LINE + 0.25)

    # Wire XM6: sources down to the rail, drains to the OUT riser, gate up to X2
    for strip in xm6.sources:
        pen.rect("Metal1", strip[0], RAIL - 0.1, strip[2], NMOS_Y)
    out_y = NMOS_Y + 5.0
    for strip in xm6.drains:
        sheet.via(cell, "Metal1", "Metal2", centre(strip), out_y, 1, 2)
    pen.rect("Metal2", xm6.drains[0][0] - 0.3, out_y - 0.5, WIDTH, out_y + 0.5)
    tab = xm6.gate[0] + 0.6
    pen.rect("Metal1", tab - 0.2, xm6.gate[1], tab + 0.2, X2_LINE + 0.25)
    sheet.via(cell, "Metal1", "Metal2", tab, X2_LINE)
    pen.rect("Metal2", risers["X2"] - 0.3, X2_LINE - 0.25, tab + 0.3, X2_LINE + 0.25)
    sheet.stack(cell, "Metal2", "Metal3", risers["X2"], X2_LINE, 1, 1)

    # Turn the nulling resistor: X2 at the lower end, NZ at the upper one
    rz = sheet.place(cell, sheet.device("rppd", w="2u", l=size(wide_stripe(38.31, 1, 2)), b=1), *RZ_ORIGIN,
                     rotation=270)
    x2_end, nz_end = sorted(sheet.shapes(rz, "Metal1"), key=lambda box: box[1])
    pen.rect("Metal1", x2_end[0], X2_LINE - 0.2, x2_end[2], x2_end[3])
    sheet.via(cell, "Metal1", "Metal2", centre(x2_end), X2_LINE)

    # Place the Miller capacitor: top plate on NZ, bottom plate on OUT
    sheet.place(cell, sheet.device("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u"), CAP_X, CAP_Y)
    nz = midpoint(nz_end)
    sheet.stack(cell, "Metal1", "TopMetal1", *nz)
    pen.rect("TopMetal1", nz[0] - 0.82, nz[1] - 0.82, nz[0] + 0.82, CAP_Y + 2.1)
    pen.rect("TopMetal1", nz[0] - 0.82, CAP_Y + 0.3, CAP_X + 2.0, CAP_Y + 2.1)
    pen.rect("Metal5", CAP_X + CAP_SIDE, CAP_Y, WIDTH, CAP_Y + CAP_SIDE)
    for y in (CAP_Y + 3, CAP_Y + CAP_SIDE / 2, CAP_Y + CAP_SIDE - 3):
        sheet.stack(cell, "Metal3", "Metal5", sum(OUT_RISER) / 2, y, 2, 2)

    # Place the bias row: dummy, XMT x10, XMB, XM7 x20, dummy, all sources up to VDD
    unit = sheet.device("pmosHV", w="10u", l="1u", ng=1)
    count = BIAS_UNITS["XM7"][-1] + 2
    units = [sheet.place(cell, unit, BIAS_X + BIAS_PITCH * index, BIAS_Y) for index in range(count)]
    for index, device in enumerate(units):
        source, drain = sheet.strips(device)
        pen.rect("Metal1", source[0], BIAS_Y + 10, source[2], rail_y + 0.1)
        if index in (0, count - 1):
            dummy_bar = sheet.gate_bar(cell, device, "top")
            pen.rect("Metal1", source[0], BIAS_Y + 10, drain[2], dummy_bar[3])
            pen.rect("Metal1", drain[0], BIAS_Y + 10, drain[2], rail_y + 0.1)
    row_end = sheet.bbox(units[-1])[2]
    pen.rect("NWell", 0.06, BIAS_Y - 1.0, row_end, height - 0.06)

    # Tie all bias gates to IBIAS with one bar under the row; XMB is the diode
    first_gate = sheet.shapes(units[1], "GatPoly")[0][0]
    last_gate = sheet.shapes(units[count - 2], "GatPoly")[0][2]
    ibias_bar = sheet.poly_bar(cell, first_gate, last_gate, BIAS_Y - 0.48)
    ibias_y = (ibias_bar[1] + ibias_bar[3]) / 2
    drains = {name: [sheet.strips(units[index])[1] for index in span] for name, span in BIAS_UNITS.items()}
    for diode in drains["XMB"]:
        pen.rect("Metal1", diode[0], ibias_bar[1], diode[2], BIAS_Y)

    # Strap XM7 to OUT and XMT to TAIL
    strap_y = BIAS_Y + 2.5
    for strip in drains["XM7"] + drains["XMT"]:
        sheet.via(cell, "Metal1", "Metal2", centre(strip), strap_y, 1, 2)
    pen.rect("Metal2", drains["XM7"][0][0] - 0.3, strap_y - 0.5, WIDTH, strap_y + 0.5)
    pen.rect("Metal2", drains["XMT"][0][0] - 0.3, strap_y - 0.5, drains["XMT"][-1][2] + 0.3, strap_y + 0.5)

    # Drop TAIL from the current source onto the top of the ntap ring
    for strip in drains["XMT"][::3]:
        x = centre(strip)
        pen.rect("Metal2", x - 0.5, ring_y2 - TAP / 2 - 0.4, x + 0.5, strap_y)
        sheet.stack(cell, "Metal1", "Metal2", x, ring_y2 - TAP / 2, 2, 2)

    # Take IBIAS from the gate bar down to the bottom edge
    pen.rect("Metal1", ibias_bar[2] - 0.1, ibias_bar[1], IBIAS_X + 0.3, ibias_bar[3])
    sheet.stack(cell, "Metal1", "Metal3", IBIAS_X, ibias_y, size=0.6)
    pen.rect("Metal3", IBIAS_X - 0.3, 0, IBIAS_X + 0.3, ibias_y + 0.3)
    ports["IBIAS"] = ("Metal3", (IBIAS_X - 0.3, 0, IBIAS_X + 0.3, 1.2))

    # Join OUT on the right edge from XM6 up to XM7
    pen.rect("Metal3", OUT_RISER[0], out_y - 0.5, OUT_RISER[1], strap_y + 0.5)
    for y in (out_y, strap_y):
        sheet.stack(cell, "Metal2", "Metal3", sum(OUT_RISER) / 2, y, 2, 2)
    ports["OUT"] = ("Metal3", (OUT_RISER[0], out_y - 0.5, OUT_RISER[1], out_y + 0.5))
    ports["VDD"] = ("Metal2", (0, rail_y, WIDTH, height))
    ports["VSS"] = ("Metal2", (0, 0, WIDTH, RAIL))

    # Label the ports
    sheet.label(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    run(draw, "ota_diff")
