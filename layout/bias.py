# Bias block layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import (RAIL, WIRE, Pen, gate_to, midpoint, nmos, oxide_over, pmos, run,  # noqa: E402
                  size, wide_serpentine_width, wide_stripe)

# Block plan in um, origin at the bottom left corner
MIRROR_Y, CASCODE_Y, SWITCH_Y, VDD_Y = 3.6, 10.6, 21.4, 24.2
PITCH = 4.38                 # strip pitch of the 4 um mirror fingers
RES_X, RES_BENDS = 12.5, 17
ROW_X = RES_X + wide_serpentine_width(RES_BENDS, 2.0) + 2.5   # left end of the mirror row
SOURCES = {"sref": 7.0, "sint": 7.8, "sdiff": 8.6, "svcm": 9.4}
OUTPUTS = {"mirror": 14.2, "IB_INT": 15.2, "IB_DIFF": 16.2, "IB_VCM": 17.2, "IB_RST": 18.2}
IREF_Y, EN_Y = 19.2, 20.2

# Mirror drain strips left to right, xmrst's between the halves. Every copy's five strips have their
# centroid on xmrst's strip, and their second moments agree within 2 %.
PATTERN = ["int", "diff", "vcm", "ref", "ref", "vcm", "int", "diff", "diff", "ref",
           "vcm", "vcm", "int", "int", "ref", "diff", "int", "diff", "ref", "vcm"]
CASCODE = {"ref": "mirror", "int": "IB_INT", "diff": "IB_DIFF", "vcm": "IB_VCM", "rst": "IB_RST"}
SWITCHES = {"IB_RST": 35, "IB_VCM": 37, "IB_DIFF": 39, "IB_INT": 41}   # drain strip numbers of the PMOS switches


def draw(sheet, labels=True):
    cell = sheet.cell("bias")
    pen = Pen(sheet, cell)

    def strip_x(number):
        return ROW_X + number * PITCH + 0.15

    width = round(strip_x(44) + 1.53 + 1.5, 2)
    height = VDD_Y + RAIL

    # lay the rails over their tap rows
    for y, tap in ((0.0, "ptap1"), (VDD_Y, "ntap1")):
        pen.tap(tap, 0.3, y + 0.3, width - 0.3, y + RAIL - 0.3)
        pen.rect("Metal1", 0, y, width, y + RAIL)
        pen.rect("Metal2", 0, y, width, y + RAIL)
        for x in range(4, int(width) - 2, 8):
            sheet.via(cell, "Metal1", "Metal2", x, y + RAIL / 2, 3, 3)

    # place the mirror row on one active: dummy, 20 fingers, xmrst, off finger, 20 fingers, dummy
    left_dummy = nmos(pen, 2, 4, 1, ROW_X, MIRROR_Y, gate="bottom")
    half_a = nmos(pen, 2, 4, 20, ROW_X + PITCH, MIRROR_Y)
    xmrst = nmos(pen, 2, 4, 1, ROW_X + 21 * PITCH, MIRROR_Y)
    off = nmos(pen, 2, 4, 1, ROW_X + 22 * PITCH, MIRROR_Y, gate="bottom")
    half_b = nmos(pen, 2, 4, 20, ROW_X + 23 * PITCH, MIRROR_Y)
    right_dummy = nmos(pen, 2, 4, 1, ROW_X + 43 * PITCH, MIRROR_Y, gate="bottom")
    strips = sorted({s for d in (left_dummy, half_a, xmrst, off, half_b, right_dummy) for s in d.strips})
    assert len(strips) == 45
    sources = [strips[n] for n in [0] + list(range(1, 44, 2)) + [44]]
    pen.extend(sources, RAIL - 0.1)

    # tie the dummy gates to VSS beside their source strips
    for dummy, first, last in ((left_dummy, 0, 1), (off, None, 23), (right_dummy, 43, 44)):
        left = dummy.gate[0] if first is None else strips[first][0]
        pen.rect("Metal1", left, RAIL - 0.1, strips[last][2], dummy.gate[3])

    # join the mirror gates in one bar
    mirror_bar = pen.rect("Metal1", half_a.gate[0], half_a.gate[1], half_b.gate[2], half_a.gate[3])
    mirror_y = midpoint(mirror_bar)[1]

    # name the copy of each drain strip
    columns = [(2 + 2 * k, name) for k, name in enumerate(PATTERN[:10])]
    columns += [(22, "rst")]
    columns += [(24 + 2 * k, name) for k, name in enumerate(PATTERN[10:])]

    # place a two-finger cascode over each drain strip, its source in the middle
    units = []
    for number, name in columns:
        if name == "rst":
            unit = nmos(pen, 2, 1, 1, strip_x(number) - 0.15, CASCODE_Y)
        else:
            unit = nmos(pen, 2, 1, 2, strip_x(number) - 1.53, CASCODE_Y)
        units.append((number, name, unit))
    dummies = [nmos(pen, 2, 1, 2, strip_x(number) - 1.53, CASCODE_Y, gate="bottom") for number in (0, 44)]
    oxide_over(pen, [left_dummy, half_a, xmrst, off, half_b, right_dummy]
               + [unit for _, _, unit in units] + dummies)

    # tie the cascode dummies to VSS through the mirror dummies' outer strips
    for dummy, number in zip(dummies, (0, 44)):
        outer = strips[number]
        pen.rect("Metal1", outer[0], MIRROR_Y + 2, outer[2], dummy.bottom)
        pen.extend(dummy.strips, dummy.top + 0.4)
        pen.rect("Metal1", dummy.strips[0][0], dummy.top + 0.2, dummy.strips[-1][2], dummy.top + 0.4)
        pen.extend([dummy.strips[1]], dummy.gate[1])

    # join the cascode gates in one bar
    first_unit, last_unit = units[0][2], units[-1][2]
    iref_bar = pen.rect("Metal1", strip_x(1) - 0.3, first_unit.gate[1], last_unit.gate[2], first_unit.gate[3])
    iref_bar_y = midpoint(iref_bar)[1]

    # take each mirror drain up to its cascode's source and onto the copy's track
    drain_y, cascode_middle = MIRROR_Y + 1.0, CASCODE_Y + 1.0
    spans = {}
    for number, name, unit in units:
        x = strip_x(number)
        sheet.stack(cell, "Metal1", "Metal2", x, drain_y, size=WIRE)
        sheet.stack(cell, "Metal1", "Metal2", x, cascode_middle, size=WIRE)
        pen.vwire("Metal2", x, drain_y, cascode_middle)
        if name != "rst":
            net = "s" + name
            sheet.stack(cell, "Metal2", "Metal3", x, SOURCES[net], size=WIRE)
            spans.setdefault(net, []).append(x)

        # take the cascode drains up to the output tracks
        output = CASCODE[name]
        drains = unit.strips[0::2] if name != "rst" else unit.strips[1:]
        for strip in drains:
            dx = midpoint(strip)[0]
            sheet.stack(cell, "Metal1", "Metal2", dx, cascode_middle, size=WIRE)
            pen.vwire("Metal2", dx, cascode_middle, OUTPUTS[output])
            sheet.stack(cell, "Metal2", "Metal3", dx, OUTPUTS[output], size=WIRE)
            spans.setdefault(output, []).append(dx)
    for net, xs in spans.items():
        if net in SOURCES:
            pen.hwire("Metal3", min(xs), max(xs), SOURCES[net])

    # bring both gate bars up to their tracks between the columns
    riser_x = strip_x(2) + PITCH / 2
    sheet.stack(cell, "Metal1", "Metal2", riser_x, mirror_y, size=WIRE)
    pen.vwire("Metal2", riser_x, mirror_y, OUTPUTS["mirror"])
    sheet.stack(cell, "Metal2", "Metal3", riser_x, OUTPUTS["mirror"], size=WIRE)
    sheet.stack(cell, "Metal1", "Metal2", strip_x(1), iref_bar_y, size=WIRE)
    pen.vwire("Metal2", strip_x(1), iref_bar_y, IREF_Y)
    sheet.stack(cell, "Metal2", "Metal3", strip_x(1), IREF_Y, size=WIRE)

    # place the output switches under the VDD rail, beside the pins
    switches = {}
    for net, number in SWITCHES.items():
        switch = pmos(pen, 1, 0.4, 1, strip_x(number) - 0.93, SWITCH_Y, gate="bottom")
        pen.extend([switch.strips[0]], VDD_Y + 0.1)
        x = midpoint(switch.strips[1])[0]
        sheet.stack(cell, "Metal1", "Metal2", x, switch.middle, size=WIRE)
        pen.vwire("Metal2", x, switch.middle, OUTPUTS[net])
        sheet.stack(cell, "Metal2", "Metal3", x, OUTPUTS[net], size=WIRE)
        switches[net] = switch
    row = list(switches.values())
    oxide_over(pen, row)
    pen.rect("NWell", row[0].left - 0.62, SWITCH_Y - 0.62, row[-1].right + 0.62, VDD_Y + 1.0)
    en_x = row[0].left - 1.0
    en_bar = pen.rect("Metal1", en_x - 0.3, row[0].gate[1], row[-1].gate[2], row[0].gate[3])
    sheet.stack(cell, "Metal1", "Metal3", en_x, midpoint(en_bar)[1], size=WIRE)
    pen.vwire("Metal3", en_x, EN_Y, midpoint(en_bar)[1])

    # place the enable inverter by the EN pin
    en_p = pmos(pen, 2, 0.4, 1, 3.05, SWITCH_Y, gate="bottom")
    en_n = nmos(pen, 1, 0.45, 1, 3.0, MIRROR_Y)
    pen.extend([en_p.strips[0]], VDD_Y + 0.1)
    pen.extend([en_n.strips[0]], RAIL - 0.1)
    pen.rect("NWell", en_p.left - 0.62, SWITCH_Y - 0.62, en_p.right + 0.62, VDD_Y + 1.0)
    oxide_over(pen, [en_p])
    en_line = 1.8
    for device in (en_p, en_n):
        gate_to(pen, device, en_line - 0.2)
        sheet.stack(cell, "Metal1", "Metal2", en_line, device.gate_y, size=WIRE)
    pen.vwire("Metal2", en_line, en_n.gate_y, en_p.gate_y)
    sheet.stack(cell, "Metal2", "Metal3", en_line, EN_Y, size=WIRE)
    enb_x = midpoint(en_n.strips[1])[0]
    for device in (en_p, en_n):
        sheet.stack(cell, "Metal1", "Metal2", enb_x, device.middle, size=WIRE)
    pen.vwire("Metal2", enb_x, en_n.middle, en_p.middle)

    # place the switches of IREF and the mirror node, gates on enb
    off_iref = nmos(pen, 4, 0.45, 1, 6.0, MIRROR_Y)
    off_mirror = nmos(pen, 2, 0.45, 1, 9.0, MIRROR_Y)
    oxide_over(pen, [en_n, off_iref, off_mirror])
    pen.extend([off_iref.strips[0], off_mirror.strips[0]], RAIL - 0.1)
    link_x = midpoint(off_mirror.gate)[0]
    pen.rect("Metal1", off_iref.gate[0], off_iref.gate[1], off_mirror.gate[2], off_iref.gate[3])
    pen.rect("Metal1", off_mirror.gate[0], off_mirror.gate[1], off_mirror.gate[2], 9.2)
    sheet.stack(cell, "Metal1", "Metal2", link_x, 9.0, size=WIRE)
    pen.hwire("Metal2", enb_x, link_x, 9.0)
    iref_x = midpoint(off_iref.strips[1])[0]
    sheet.stack(cell, "Metal1", "Metal3", iref_x, off_iref.middle, size=WIRE)
    pen.vwire("Metal3", iref_x, off_iref.middle, IREF_Y)
    mirror_x = midpoint(off_mirror.strips[1])[0]
    sheet.stack(cell, "Metal1", "Metal3", mirror_x, off_mirror.middle, size=WIRE)
    pen.vwire("Metal3", mirror_x, off_mirror.middle, OUTPUTS["mirror"])
    spans["mirror"].append(mirror_x)

    # place the cascode resistor, both ends at its foot
    stripe = wide_stripe(308, RES_BENDS, 2.0)
    resistor = sheet.place(cell, sheet.device("rppd", w="2u", l=size(stripe), b=RES_BENDS), RES_X, MIRROR_Y)
    iref_end, mirror_end = (midpoint(box) for box in sorted(sheet.shapes(resistor, "Metal1")))
    sheet.stack(cell, "Metal1", "Metal2", *iref_end, size=WIRE)
    pen.vwire("Metal2", iref_end[0], iref_end[1], IREF_Y)
    sheet.stack(cell, "Metal2", "Metal3", iref_end[0], IREF_Y, size=WIRE)
    sheet.stack(cell, "Metal1", "Metal3", *mirror_end, size=WIRE)
    pen.vwire("Metal3", mirror_end[0], mirror_end[1], OUTPUTS["mirror"])

    # run IREF and EN from the left edge and the outputs to the right edge
    pen.hwire("Metal3", WIRE / 2, strip_x(1), IREF_Y)
    pen.hwire("Metal3", WIRE / 2, en_x, EN_Y)
    pen.hwire("Metal3", min(spans["mirror"]), max(spans["mirror"]), OUTPUTS["mirror"])
    for net in ("IB_INT", "IB_DIFF", "IB_VCM", "IB_RST"):
        pen.hwire("Metal3", min(spans[net]), width - WIRE / 2, OUTPUTS[net])

    # ports
    def edge(y, right=False):
        x = width - 1.2 if right else 0.0
        return x, round(y - 0.3, 3), x + 1.2, round(y + 0.3, 3)

    ports = {
        "IREF": ("Metal3", edge(IREF_Y)),
        "EN": ("Metal3", edge(EN_Y)),
        "IB_INT": ("Metal3", edge(OUTPUTS["IB_INT"], True)),
        "IB_DIFF": ("Metal3", edge(OUTPUTS["IB_DIFF"], True)),
        "IB_VCM": ("Metal3", edge(OUTPUTS["IB_VCM"], True)),
        "IB_RST": ("Metal3", edge(OUTPUTS["IB_RST"], True)),
        "VDD": ("Metal2", (0.0, VDD_Y, width, height)),
        "VSS": ("Metal2", (0.0, 0.0, width, RAIL)),
    }
    sheet.label(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    run(draw, "bias")
