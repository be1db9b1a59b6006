# Integrator amplifier layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import centre, db, midpoint, run, stripe  # noqa: E402

# Block plan in um, origin at the bottom left corner
RAIL = 2.4                   # VSS and VDD rails, Metal1 under Metal2
TAP = 1.0                    # every tap bar is 1 um wide (NBL.a)
NMOS_Y = 3.4                 # active bottom of XM6 and the mirror
X2_LINE = (14.25, 14.75)     # X2 from the risers to the mirror, XM6 and RZ, above the NMOS gate bars
PAIR_X, PAIR_Y = 50.4, 3.4   # outer corner of the input pair's ptap ring
TAP_GAP = 1.0                # ntap ring to ptap ring, clears the NWell and nBuLay margins (NBL.f)
ROW_GAP = 1.0                # ntap to PMOS active, keeps the tap 0.38 um outside the device ThickGateOx
CHANNEL = 4.0                # between two rows: both gate bars and the INN and INP lines
LINES = {"INP": 1.2, "INN": 2.8}                # gate line centres above a channel's lower row
STRAPS = {"TAIL": 1.5, "X1": 5.0, "X2": 8.5}    # strap centres from a row's channel side
RISERS = {"X1": 47.1, "X2": 48.9}              # Metal3 drain risers between the cap and the input pair
OUT_RISER = (0.0, 1.5)       # Metal3 on the left edge, from XM6 up to XM7
BIAS_X, BIAS_PITCH = 2.5, 2.0  # 10/1 um units on separate active, 0.32 um apart
XM6_X, MIRROR_X = 3.0, 19.0
RZ_END = (43.7, 15.6)        # origin of the turned resistor, its X2 end drops onto X2_LINE
CAP_X, CAP_Y = 3.5, 19.6
CAP_SIDE = 41.58
CASCODE_GAP = 13.5           # cascode row to bias row, room for an ntap between them (LU.a)
BIAS_UNITS = {"XM7": range(1, 26), "XMD": range(26, 30), "XMT": range(30, 46)}
RISER_PD, RISER_PC = 98.0, 100.0   # Metal3 from the bias rows up to the sink
VSS_RISER = 2.5              # Metal3 from the bottom rail up to the sink's rail
SINK_X = 5.0                 # left edge of the sink's devices
ND_X = 4.0                   # Metal3 of ND, between the VSS riser and the sink


def strip_pitch(sheet, device):
    """Distance between neighbouring source and drain strips of a MOS PCell."""
    edges = set()
    shapes = device.begin_shapes_rec(sheet.layer("Metal1"))
    while not shapes.at_end():
        edges.add(shapes.shape().bbox().transformed(shapes.trans()).left)
        shapes.next()
    first, second = sorted(edges)[:2]
    return (second - first) / 1000


def pair_row(sheet, cell, x, y, order, channel, tail):
    """One input pair row on a single active: dummy, two units of 30 fingers, dummy.

    order names the left and right unit (A is XM1, B is XM2), channel is the side of the unit gate bars,
    and tail is the x span of the TAIL strap. Returns each unit's name and gate bar.
    """
    unit = sheet.device("pmosHV", w="300u", l="0.5u", ng=30)
    dummy = sheet.device("pmosHV", w="10u", l="0.5u", ng=1)
    pitch = strip_pitch(sheet, dummy)
    first = sheet.place(cell, dummy, x, y)
    left = sheet.place(cell, unit, x + pitch, y)
    right = sheet.place(cell, unit, x + 31 * pitch, y)
    last = sheet.place(cell, dummy, x + 61 * pitch, y)
    strips = sorted({strip for device in (first, left, right, last) for strip in sheet.strips(device)})

    # Tie each dummy's gate to its strips on the outer side
    outer = "top" if channel == "bottom" else "bottom"
    edge = y + 10 if outer == "top" else y
    for device, pair in ((first, strips[:2]), (last, strips[-2:])):
        bar = (sheet.gate_bar(cell, device, outer))
        sheet.rect(cell, "Metal1", pair[0][0], min(edge, bar[1]), pair[1][2], max(edge, bar[3]))

    # Strap sources and drains; each drain strap stops at its last unit
    drains = {order[0]: strips[2:31:2], order[1]: strips[32:61:2]}
    members = {"TAIL": strips[1:62:2], "X1": drains["A"], "X2": drains["B"]}
    for net, offset in STRAPS.items():
        level = y + offset if channel == "bottom" else y + 10 - offset
        for strip in members[net]:
            sheet.via(cell, "Metal1", "Metal2", centre(strip), level, 1, 2)
        if net == "TAIL":
            sheet.rect(cell, "Metal2", tail[0], level - 0.5, tail[1], level + 0.5)
            for end in tail:
                sheet.stack(cell, "Metal1", "Metal2", end, level, 2, 2)
        else:
            sheet.rect(cell, "Metal2", RISERS[net] - 0.3, level - 0.4, members[net][-1][2] + 0.3, level + 0.4)
            sheet.stack(cell, "Metal2", "Metal3", RISERS[net], level, 1, 2)

    bars = [sheet.gate_bar(cell, left, channel), sheet.gate_bar(cell, right, channel)]
    return list(zip(order, bars))


def oxide(sheet, cell, devices):
    """One ThickGateOx shape over a group of placed MOS, so that their own shapes leave no narrow gap."""
    boxes = [sheet.bbox(device) for device in devices]
    box = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    cell.shapes(sheet.layout.layer(44, 0)).insert(db.DBox(*box))
    return box


def draw_sink(sheet, cell, base, pd_y, pc_y):
    """The filtered NMOS copy of IBIAS that sinks XMD's current, drawn above the VDD rail.

    Returns the IBIAS port and the height of the sink's VSS rail, which a riser joins to the bottom one.
    """
    # Place the input diode XMB and its copy XMP, sources down to the VDD rail
    p_y = base + 1.2
    long_unit = sheet.device("pmosHV", w="10u", l="4u", ng=1)
    xmb = sheet.place(cell, long_unit, SINK_X, p_y)
    xmp = sheet.place(cell, long_unit, SINK_X + 6.0, p_y)
    for device in (xmb, xmp):
        source = sheet.strips(device)[0]
        sheet.rect(cell, "Metal1", source[0], base - 0.1, source[2], p_y)
    well = oxide(sheet, cell, [xmb, xmp])
    sheet.rect(cell, "NWell", well[0], base - 0.5, well[2], well[3])
    fingers = sheet.shapes(xmb, "GatPoly") + sheet.shapes(xmp, "GatPoly")
    ibias_bar = sheet.poly_bar(cell, min(f[0] for f in fingers), max(f[2] for f in fingers),
                               max(f[3] for f in fingers))
    diode, nc_strip = sheet.strips(xmb)[1], sheet.strips(xmp)[1]
    sheet.rect(cell, "Metal1", diode[0], p_y + 10, diode[2], ibias_bar[3])

    # Bring IBIAS to the left edge
    ibias_y = p_y + 7.0
    sheet.via(cell, "Metal1", "Metal2", centre(diode), ibias_y, 1, 2)
    sheet.rect(cell, "Metal2", 0, ibias_y - 0.4, diode[2] + 0.3, ibias_y + 0.4)
    port = ("Metal2", (0, ibias_y - 0.5, 1.5, ibias_y + 0.5))

    # Place the NMOS diode, the sink and its cascode under a VSS rail
    n_y = p_y + 10 + 4.3
    xmnd = sheet.place(cell, sheet.device("nmosHV", w="10u", l="8u", ng=1), SINK_X, n_y)
    xmn = sheet.place(cell, sheet.device("nmosHV", w="40u", l="8u", ng=4), SINK_X + 11.0, n_y)
    xmnc = sheet.place(cell, sheet.device("nmosHV", w="40u", l="2u", ng=4), SINK_X + 48.5, n_y)
    oxide(sheet, cell, [xmnd, xmn, xmnc])
    vss_y = n_y + 10 + 1.2
    rail_end = SINK_X + 61.0
    sheet.place(cell, sheet.device("ptap1", w=f"{rail_end - 0.6:.3f}u", l=f"{RAIL - 0.6:.3f}u"), 0.3, vss_y + 0.3)
    sheet.rect(cell, "Metal1", 0, vss_y, rail_end, vss_y + RAIL)
    sheet.rect(cell, "Metal2", 0, vss_y, rail_end, vss_y + RAIL)
    for x in range(5, int(rail_end) - 1, 5):
        sheet.via(cell, "Metal1", "Metal2", x, vss_y + RAIL / 2, 2, 2)
    sheet.stack(cell, "Metal2", "Metal3", VSS_RISER, vss_y + RAIL / 2, 2, 2)
    nd_strips, sink_strips, cascode_strips = (sheet.strips(device) for device in (xmnd, xmn, xmnc))
    for strip in nd_strips[:1] + sink_strips[0::2]:
        sheet.rect(cell, "Metal1", strip[0], n_y + 10, strip[2], vss_y + 0.1)

    # Gate bars under the row; XMND is the diode
    nd_bar, ng_bar, nc_bar = (sheet.gate_bar(cell, device, "bottom") for device in (xmnd, xmn, xmnc))
    bar_y = (nd_bar[1] + nd_bar[3]) / 2
    drain = nd_strips[1]
    sheet.rect(cell, "Metal1", nd_bar[0], nd_bar[1], drain[2], nd_bar[3])
    sheet.rect(cell, "Metal1", drain[0], nd_bar[1], drain[2], n_y)

    # Strap NS between sink and cascode, and PC on the cascode drains
    ns_y, pc_strap_y = n_y + 3.0, n_y + 7.0
    ns = sink_strips[1::2] + cascode_strips[0::2]
    for strip in ns:
        sheet.via(cell, "Metal1", "Metal2", centre(strip), ns_y, 1, 2)
    sheet.rect(cell, "Metal2", ns[0][0] - 0.3, ns_y - 0.4, ns[-1][2] + 0.3, ns_y + 0.4)
    for strip in cascode_strips[1::2]:
        sheet.via(cell, "Metal1", "Metal2", centre(strip), pc_strap_y, 1, 2)

    # Place the cascode-bias resistors and the filter capacitor
    rnc = sheet.place(cell, sheet.device("rppd", w="0.5u", l=f"{stripe(77, 1):g}u", b=1), SINK_X + 67.0, p_y + 3.5)
    rpc = sheet.place(cell, sheet.device("rppd", w="0.5u", l="19.2u", b=0), SINK_X + 63.0, p_y + 1.1)
    nc_end, nd_end = (midpoint(box) for box in sorted(sheet.shapes(rnc, "Metal1")))
    pd_end, pc_end = (midpoint(box) for box in sorted(sheet.shapes(rpc, "Metal1"), key=lambda box: box[1]))
    cap_y = vss_y + RAIL + 1.2
    xmcn = sheet.place(cell, sheet.device("nmosHV", w="100u", l="10u", ng=5), SINK_X, cap_y)
    oxide(sheet, cell, [xmcn])
    for strip in sheet.strips(xmcn):
        sheet.rect(cell, "Metal1", strip[0], vss_y + RAIL - 0.1, strip[2], cap_y)
    cap_bar = sheet.gate_bar(cell, xmcn, "top")

    tie_y = cap_bar[3] + 0.7  # substrate tie over the capacitor, drawn below

    # NC from XMP to the resistor and the cascode gate
    nc_y = p_y + 4.6
    nc_x = nc_bar[0] - 0.8
    sheet.via(cell, "Metal1", "Metal2", centre(nc_strip), nc_y, 1, 2)
    sheet.rect(cell, "Metal2", nc_strip[0] - 0.3, nc_y - 0.2, nc_end[0] + 0.2, nc_y + 0.2)
    sheet.rect(cell, "Metal2", nc_end[0] - 0.2, nc_end[1], nc_end[0] + 0.2, nc_y + 0.2)
    sheet.via(cell, "Metal1", "Metal2", *nc_end)
    sheet.rect(cell, "Metal2", nc_x - 0.2, nc_y - 0.2, nc_x + 0.2, bar_y)
    sheet.via(cell, "Metal1", "Metal2", nc_x, bar_y)
    sheet.rect(cell, "Metal1", nc_x - 0.2, nc_bar[1], nc_bar[0] + 0.1, nc_bar[3])

    # NG from the sink's gate up to the capacitor's bar
    ng_x = ng_bar[2] + 1.8
    sheet.rect(cell, "Metal1", ng_bar[2] - 0.1, ng_bar[1], ng_x + 0.3, ng_bar[3])
    sheet.stack(cell, "Metal1", "Metal3", ng_x, bar_y, size=0.6)
    cap_bar_y = (cap_bar[1] + cap_bar[3]) / 2
    sheet.rect(cell, "Metal3", ng_x - 0.3, bar_y, ng_x + 0.3, cap_bar_y)
    sheet.stack(cell, "Metal1", "Metal3", ng_x, cap_bar_y, size=0.6)

    # Filter resistor above the capacitor, both ends at its foot
    rf_x, rf_y = ND_X - 0.25, tie_y + TAP + 2.6
    rf = sheet.place(cell, sheet.device("rppd", w="0.5u", l=f"{stripe(3840, 63):g}u", b=63), rf_x, rf_y)
    rf_nd, rf_ng = (midpoint(box) for box in sorted(sheet.shapes(rf, "Metal1")))
    sheet.rect(cell, "Metal1", rf_ng[0] - 0.23, cap_bar[1], rf_ng[0] + 0.23, rf_ng[1] + 0.15)

    # Tie the substrate over the capacitor, whose top edge is 21.5 um from the rail's tap (LU.b).
    # The bar stops 0.5 um short of the NG link and joins the rail down the left edge.
    tie_end = rf_ng[0] - 0.23 - 0.5
    sheet.place(cell, sheet.device("ptap1", w=f"{tie_end - 0.3:.3f}u", l=f"{TAP:.3f}u"), 0.3, tie_y)
    sheet.rect(cell, "Metal1", 0.3, vss_y + RAIL - 0.1, 1.3, tie_y + TAP)

    # ND from the resistor end under the row to the diode and up to the filter
    nd_y = nd_end[1] - 1.2
    nd_x = nd_end[0] + 0.9
    sheet.rect(cell, "Metal1", nd_end[0] - 0.23, nd_y - 0.3, nd_x + 0.3, nd_y + 0.3)
    sheet.rect(cell, "Metal1", nd_end[0] - 0.23, nd_y, nd_end[0] + 0.23, nd_end[1])
    sheet.stack(cell, "Metal1", "Metal3", nd_x, nd_y, size=0.6)
    sheet.rect(cell, "Metal3", ND_X - 0.3, nd_y - 0.3, nd_x + 0.3, nd_y + 0.3)
    sheet.rect(cell, "Metal3", ND_X - 0.3, nd_y - 0.3, ND_X + 0.3, rf_nd[1])
    sheet.stack(cell, "Metal1", "Metal3", ND_X, bar_y, size=0.6)
    sheet.rect(cell, "Metal1", ND_X - 0.3, nd_bar[1], nd_bar[0] + 0.1, nd_bar[3])
    sheet.stack(cell, "Metal1", "Metal3", *rf_nd, size=0.6)

    # PD from its riser to the resistor's foot
    sheet.rect(cell, "Metal3", RISER_PD - 0.3, pd_y, RISER_PD + 0.3, pd_end[1])
    sheet.stack(cell, "Metal2", "Metal3", RISER_PD, pd_end[1], size=0.6)
    sheet.rect(cell, "Metal2", pd_end[0] - 0.2, pd_end[1] - 0.2, RISER_PD, pd_end[1] + 0.2)
    sheet.via(cell, "Metal1", "Metal2", *pd_end)

    # PC from its riser along the cascode drains' strap to the resistor's head
    sheet.rect(cell, "Metal3", RISER_PC - 0.3, pc_y, RISER_PC + 0.3, pc_strap_y)
    sheet.stack(cell, "Metal2", "Metal3", RISER_PC, pc_strap_y, size=0.8)
    sheet.rect(cell, "Metal2", centre(cascode_strips[1]) - 0.3, pc_strap_y - 0.4, RISER_PC, pc_strap_y + 0.4)
    sheet.rect(cell, "Metal2", pc_end[0] - 0.2, pc_end[1], pc_end[0] + 0.2, pc_strap_y)
    sheet.via(cell, "Metal1", "Metal2", *pc_end)

    return port, vss_y + RAIL / 2


def draw(sheet, labels=True):
    cell = sheet.cell("ota_int")
    pitch = strip_pitch(sheet, sheet.device("pmosHV", w="10u", l="0.5u", ng=1))
    row_length = 62 * pitch + 0.30  # 62 fingers and the last 0.3 um strip

    # Frame the input pair: ptap ring, ntap ring, four rows around two channels
    ring_x1, ring_y1 = PAIR_X + TAP + TAP_GAP, PAIR_Y + TAP + TAP_GAP
    row_x = ring_x1 + TAP + ROW_GAP
    ring_x2 = row_x + row_length + ROW_GAP + TAP
    pair_x2 = ring_x2 + TAP_GAP + TAP
    row4 = ring_y1 + TAP + ROW_GAP
    row3 = row4 + 10 + CHANNEL
    middle = row3 + 10 + ROW_GAP
    row2 = middle + TAP + ROW_GAP
    row1 = row2 + 10 + CHANNEL
    ring_y2 = row1 + 10 + ROW_GAP + TAP
    pair_y2 = ring_y2 + TAP_GAP + TAP

    # Size the block around it
    inn_x, inp_x = pair_x2 + 1.5, pair_x2 + 3.1
    width = inp_x + 0.5
    cascode_y = pair_y2 + 2.2  # puts the VDD well 3 um from the TAIL well (NW.b1, NBL.d)
    bias_y = cascode_y + CASCODE_GAP
    rail_y = bias_y + 10 + 1.2
    height = rail_y + RAIL

    # Lay the rails over their taps
    for y, tap in ((0.0, "ptap1"), (rail_y, "ntap1")):
        sheet.rail(cell, tap, y, width, RAIL)

    # Ring the input pair: ptap on VSS round ntap on TAIL, an ntap strip between the row pairs
    sheet.ring(cell, "ptap1", PAIR_X, PAIR_Y, pair_x2, pair_y2)
    sheet.ring(cell, "ntap1", ring_x1, ring_y1, ring_x2, ring_y2)
    span = f"{ring_x2 - ring_x1 - 2 * TAP - 0.6:.3f}u"
    sheet.place(cell, sheet.device("ntap1", w=span, l=f"{TAP:.3f}u"), ring_x1 + TAP + 0.3, middle)
    sheet.rect(cell, "Metal1", ring_x1 + 0.08, middle + 0.08, ring_x2 - 0.08, middle + TAP - 0.08)
    for x in (PAIR_X + 5, (PAIR_X + pair_x2) / 2, pair_x2 - 5):
        sheet.rect(cell, "Metal1", x - 1, RAIL - 0.1, x + 1, PAIR_Y + 0.5)

    # Place the input pair rows, common centroid AB / BA / BA / AB from the top
    tail = (ring_x1 + TAP / 2, ring_x2 - TAP / 2)
    rows = [(row1, "AB", "bottom"), (row2, "BA", "top"), (row3, "BA", "bottom"), (row4, "AB", "top")]
    bars = [(y, channel, pair_row(sheet, cell, row_x, y, order, channel, tail)) for y, order, channel in rows]

    # Join each gate bar to its line: per net and channel one short stub and one that crosses the other line
    lines = {net: [row4 + 10 + offset, row2 + 10 + offset] for net, offset in LINES.items()}
    for y, channel, units in bars:
        for name, bar in units:
            line = min(lines["INN" if name == "A" else "INP"], key=lambda level: abs(level - y))
            x = centre(bar) + (-1.0 if channel == "bottom" else 1.0)  # keeps crossing stubs 2 um apart
            low, high = (line - 0.2, bar[3]) if channel == "bottom" else (bar[1], line + 0.2)
            sheet.rect(cell, "Metal1", x - 0.2, low, x + 0.2, high)
            sheet.via(cell, "Metal1", "Metal2", x, line, 2, 1)

    # Bring both gate nets to the right edge on Metal3 risers
    for net, riser in (("INN", inn_x), ("INP", inp_x)):
        for line in lines[net]:
            sheet.rect(cell, "Metal2", row_x, line - 0.25, riser + 0.4, line + 0.25)
            sheet.stack(cell, "Metal2", "Metal3", riser, line, 2, 1)
        sheet.rect(cell, "Metal3", riser - 0.5, min(lines[net]) - 0.5, riser + 0.5, max(lines[net]) + 0.5)
    inn = max(lines["INN"])
    inp = min(lines["INP"])
    sheet.rect(cell, "Metal3", inn_x - 0.5, inn - 0.5, width, inn + 0.5)
    ports = {
        "INN": ("Metal3", (width - 1.0, inn - 0.5, width, inn + 0.5)),
        "INP": ("Metal3", (width - 1.0, inp - 0.5, width, inp + 0.5)),
    }

    # Run the drain risers from the lowest strap down to the load
    for net in ("X1", "X2"):
        low, high = row4 + 10 - STRAPS[net], row1 + STRAPS[net]
        sheet.rect(cell, "Metal3", RISERS[net] - 0.3, min(low, X2_LINE[0]) - 0.4, RISERS[net] + 0.3, high + 0.4)

    # Place the bias row: dummy, XM7 x25, XMD x4, XMT x16, dummy, all sources up to VDD
    unit = sheet.device("pmosHV", w="10u", l="1u", ng=1)
    count = BIAS_UNITS["XMT"][-1] + 2
    units = [sheet.place(cell, unit, BIAS_X + BIAS_PITCH * index, bias_y) for index in range(count)]
    for index, device in enumerate(units):
        source, drain = sheet.strips(device)
        sheet.rect(cell, "Metal1", source[0], bias_y + 10, source[2], rail_y + 0.1)
        if index in (0, count - 1):
            bar = (sheet.gate_bar(cell, device, "top"))
            sheet.rect(cell, "Metal1", source[0], bias_y + 10, drain[2], bar[3])
            sheet.rect(cell, "Metal1", drain[0], bias_y + 10, drain[2], rail_y + 0.1)
    row_end = sheet.bbox(units[-1])[2]
    sheet.rect(cell, "NWell", 0.06, cascode_y - 1.0, row_end, height - 0.06)

    # Tie all bias gates to PD with one bar under the row; XMD is the diode
    first_gate = sheet.shapes(units[1], "GatPoly")[0][0]
    last_gate = sheet.shapes(units[count - 2], "GatPoly")[0][2]
    pd_bar = sheet.poly_bar(cell, first_gate, last_gate, bias_y - 0.48)
    drains = {name: [sheet.strips(units[index])[1] for index in span] for name, span in BIAS_UNITS.items()}
    for diode in drains["XMD"]:
        sheet.rect(cell, "Metal1", diode[0], pd_bar[1], diode[2], bias_y)

    # Strap XM7 to OUT and XMT to TS, and take PD right to its riser
    strap_y = bias_y + 2.5
    for strip in drains["XM7"] + drains["XMT"]:
        sheet.via(cell, "Metal1", "Metal2", centre(strip), strap_y, 1, 2)
    sheet.rect(cell, "Metal2", OUT_RISER[0], strap_y - 0.5, drains["XM7"][-1][2] + 0.3, strap_y + 0.5)
    sheet.rect(cell, "Metal2", drains["XMT"][0][0] - 0.3, strap_y - 0.5, drains["XMT"][-1][2] + 0.3, strap_y + 0.5)
    pd_y = bias_y + 8.0  # 5.5 um above the OUT strap
    for diode in drains["XMD"]:
        sheet.via(cell, "Metal1", "Metal2", centre(diode), pd_y, 1, 2)
    sheet.rect(cell, "Metal2", drains["XMD"][0][0] - 0.3, pd_y - 0.4, RISER_PD + 0.3, pd_y + 0.4)
    sheet.stack(cell, "Metal2", "Metal3", RISER_PD, pd_y, 1, 2)

    # Place the cascode row under XMT, sources on TS and drains on TAIL
    cascodes = [sheet.place(cell, unit, BIAS_X + BIAS_PITCH * index, cascode_y) for index in BIAS_UNITS["XMT"]]
    sources = [sheet.strips(device)[0] for device in cascodes]
    tails = [sheet.strips(device)[1] for device in cascodes]
    ts_y, tail_y = cascode_y + 7.5, cascode_y + 2.5
    for strip in sources:
        sheet.via(cell, "Metal1", "Metal2", centre(strip), ts_y, 1, 2)
    for strip in tails:
        sheet.via(cell, "Metal1", "Metal2", centre(strip), tail_y, 1, 2)
    sheet.rect(cell, "Metal2", sources[0][0] - 0.3, ts_y - 0.5, sources[-1][2] + 0.3, ts_y + 0.5)
    sheet.rect(cell, "Metal2", tails[0][0] - 0.3, tail_y - 0.5, tails[-1][2] + 0.3, tail_y + 0.5)

    # Tie the well between the rows, since the VDD rail is beyond reach of the cascodes (LU.a)
    row = (sheet.bbox(cascodes[0])[0], sheet.bbox(cascodes[-1])[2])
    sheet.place(cell, sheet.device("ntap1", w=f"{row[1] - row[0]:.3f}u", l=f"{TAP:.3f}u"), row[0], cascode_y + 11.0)

    # Join TS up to the XMT strap past the bias gate bar
    for strip in sources[::5]:
        sheet.rect(cell, "Metal2", centre(strip) - 0.4, ts_y - 0.5, centre(strip) + 0.4, strap_y + 0.5)

    # Tie the cascode gates to PC with one bar under the row, out to the PC riser
    first_gate = sheet.shapes(cascodes[0], "GatPoly")[0][0]
    last_gate = sheet.shapes(cascodes[-1], "GatPoly")[0][2]
    pc_bar = sheet.poly_bar(cell, first_gate, last_gate, cascode_y - 0.48)
    pc_y = (pc_bar[1] + pc_bar[3]) / 2
    sheet.rect(cell, "Metal1", pc_bar[2] - 0.1, pc_bar[1], RISER_PC + 0.3, pc_bar[3])
    sheet.stack(cell, "Metal1", "Metal3", RISER_PC, pc_y, size=0.6)

    # Drop TAIL from the cascodes onto the top of the ntap ring
    for strip in tails[1::4]:
        x = centre(strip) + 1.0
        sheet.rect(cell, "Metal2", x - 0.5, ring_y2 - TAP / 2 - 0.4, x + 0.5, tail_y)
        sheet.stack(cell, "Metal1", "Metal2", x, ring_y2 - TAP / 2, 2, 2)

    # Draw the filtered sink above the VDD rail
    ports["IBIAS"], sink_rail = draw_sink(sheet, cell, rail_y + RAIL, pd_y, pc_y)

    # Wire the second stage XM6: VSS strips down to the rail, OUT strap to the left edge, gate to X2
    xm6 = sheet.place(cell, sheet.device("nmosHV", w="160u", l="0.5u", ng=16), XM6_X, NMOS_Y)
    strips = sheet.strips(xm6)
    for strip in strips[0::2]:
        sheet.rect(cell, "Metal1", strip[0], RAIL - 0.1, strip[2], NMOS_Y)
    out_y = NMOS_Y + 5.0
    for strip in strips[1::2]:
        sheet.via(cell, "Metal1", "Metal2", centre(strip), out_y, 1, 2)
    sheet.rect(cell, "Metal2", OUT_RISER[0], out_y - 0.5, strips[-2][2] + 0.3, out_y + 0.5)
    bar = (sheet.gate_bar(cell, xm6, "top"))
    tab = bar[2] - 0.6
    sheet.rect(cell, "Metal1", tab - 0.2, bar[1], tab + 0.2, X2_LINE[1])
    sheet.via(cell, "Metal1", "Metal2", tab, sum(X2_LINE) / 2)
    sheet.rect(cell, "Metal2", tab - 0.3, X2_LINE[0], RISERS["X2"] + 0.3, X2_LINE[1])
    sheet.stack(cell, "Metal2", "Metal3", RISERS["X2"], sum(X2_LINE) / 2, 1, 1)

    # Place the mirror as dummy, XM3, XM4, XM4, XM3, dummy; the dummies sit wholly on X1
    mirror = sheet.place(cell, sheet.device("nmosHV", w="60u", l="4u", ng=6), MIRROR_X, NMOS_Y)
    strips = sheet.strips(mirror)
    bar = (sheet.gate_bar(cell, mirror, "top"))
    sheet.rect(cell, "Metal1", strips[0][0], bar[1], RISERS["X1"] + 0.2, bar[3])
    sheet.stack(cell, "Metal1", "Metal3", RISERS["X1"], (bar[1] + bar[3]) / 2, size=0.4)
    for strip in (strips[0], strips[1], strips[5], strips[6]):
        sheet.rect(cell, "Metal1", strip[0], NMOS_Y + 10, strip[2], bar[3])
    for strip in (strips[2], strips[4]):
        sheet.rect(cell, "Metal1", strip[0], RAIL - 0.1, strip[2], NMOS_Y)
    x2_strip = centre(strips[3])
    sheet.via(cell, "Metal1", "Metal2", x2_strip, NMOS_Y + 8.5, 1, 2)
    sheet.rect(cell, "Metal2", x2_strip - 0.3, NMOS_Y + 8.0, x2_strip + 0.3, X2_LINE[1])

    # Turn the nulling resistor: X2 at the right end, NZ at the left
    rz = sheet.place(cell, sheet.device("rppd", w="2u", l="15.16u", b=0), *RZ_END, rotation=90)
    ends = sheet.shapes(rz, "Metal1")
    nz_end, x2_end = ends[0], ends[-1]
    sheet.rect(cell, "Metal1", x2_end[0], X2_LINE[0], x2_end[2], x2_end[3])
    sheet.via(cell, "Metal1", "Metal2", centre(x2_end), sum(X2_LINE) / 2)

    # Place the Miller capacitor: top plate on NZ, bottom plate on OUT through a Metal5 strip over the riser
    sheet.place(cell, sheet.device("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u"), CAP_X, CAP_Y)
    nz = (centre(nz_end), (nz_end[1] + nz_end[3]) / 2)
    sheet.stack(cell, "Metal1", "TopMetal1", *nz)
    sheet.rect(cell, "TopMetal1", nz[0] - 0.82, nz[1] - 0.82, nz[0] + 0.82, CAP_Y + 1.0)
    sheet.rect(cell, "Metal5", OUT_RISER[0], CAP_Y, CAP_X, CAP_Y + CAP_SIDE)
    for y in (CAP_Y + 3, CAP_Y + CAP_SIDE / 2, CAP_Y + CAP_SIDE - 3):
        sheet.stack(cell, "Metal3", "Metal5", sum(OUT_RISER) / 2, y, 2, 2)

    # Join OUT on the left edge from XM6 up to XM7
    sheet.rect(cell, "Metal3", OUT_RISER[0], out_y - 0.5, OUT_RISER[1], strap_y + 0.5)
    for y in (out_y, strap_y):
        sheet.stack(cell, "Metal2", "Metal3", sum(OUT_RISER) / 2, y, 2, 2)
    ports["OUT"] = ("Metal3", (OUT_RISER[0], out_y - 0.5, OUT_RISER[1], out_y + 0.5))
    ports["VDD"] = ("Metal2", (0, rail_y, width, height))
    sheet.rect(cell, "Metal3", VSS_RISER - 0.5, 0.4, VSS_RISER + 0.5, sink_rail)
    sheet.stack(cell, "Metal2", "Metal3", VSS_RISER, RAIL / 2, 2, 2)
    ports["VSS"] = ("Metal2", (0, 0, width, RAIL))

    # Label the ports
    sheet.label(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    run(draw, "ota_int")
