# Active reset block
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import (MIM_PLATE, PAD, RAIL, WIRE, Mos, Pen, centre, gate_to, midpoint,  # noqa: E402
                  nmos, oxide_over, pmos, run, serpentine_width, size, stripe)


def draw(sheet, labels=True):
    cell = sheet.cell("reset")
    pen = Pen(sheet, cell)

    # floorplan: reset band, channel B, capacitors, channel A, bias and loop filter band
    width = 292.0                              # attenuator, two gate filters, risers, xcz and the trunks
    caps_bottom = 40.0                         # a 30 um reset band and seven tracks of channel B
    caps_top = caps_bottom + 2 * (57.5 + MIM_PLATE)
    band_top = caps_top + 108.0                # six tracks of channel A and the 101 um loop filter
    height = band_top + RAIL
    track_b = {name: caps_bottom - 2.2 - step for step, name in
               enumerate(["gn", "gp", "gaten", "gatep", "qrep", "vcm", "vdd"])}
    track_a = {name: caps_top + 1.4 + step for step, name in
               enumerate(["gaten", "tap", "gatep", "qrep", "vcm", "vss"])}
    vdd_trunk, vss_trunk = width - 4.4, width - 1.4
    xcz_plate = width - 7.0 - 2 * (57.5 + MIM_PLATE)
    risers = {name: xcz_plate - 5.5 + 1.2 * step for step, name in enumerate(["gaten", "gatep", "qrep", "vcm"])}

    # rails over their tap rows
    for y1 in (0.0, band_top):
        pen.rect("Metal1", 0, y1, width, y1 + RAIL)
        pen.rect("Metal2", 0, y1, width, y1 + RAIL)
        for x in range(4, int(width) - 3, 8):
            sheet.via(cell, "Metal1", "Metal2", x, y1 + RAIL / 2, 3, 3)
    pen.tap("ptap1", 0.5, 0.7, width - 0.5, 1.7)
    pen.tap("ntap1", 0.5, band_top + 0.7, width - 0.5, band_top + 1.7)

    # supply trunks on the right edge
    pen.vwire("Metal3", vdd_trunk, track_b["vdd"], band_top + RAIL / 2, 2.0)
    pen.vwire("Metal3", vss_trunk, RAIL / 2, track_a["vss"], 2.0)
    for y in (band_top + 0.6, band_top + 1.8):
        sheet.via(cell, "Metal2", "Metal3", vdd_trunk, y, 3, 1)
    for y in (0.6, 1.8):
        sheet.via(cell, "Metal2", "Metal3", vss_trunk, y, 3, 1)
    sheet.via(cell, "Metal2", "Metal3", vdd_trunk, track_b["vdd"], 3, 1)
    sheet.via(cell, "Metal2", "Metal3", vss_trunk, track_a["vss"], 3, 1)

    # attenuator column; an odd number of bends brings both ends of xrtop to the top
    att_x, ends_y = 2.0, caps_top - 1.5
    xrtop = sheet.place(cell, sheet.device("rppd", w="0.5u", l=size(stripe(1876, 17)), b=17),
                        att_x, ends_y + 0.28, 0, True)    # end contacts sit 0.28 um past the stripes
    vint_end, tap_end = sorted(sheet.shapes(xrtop, "Metal1"))
    xrbot = sheet.place(cell, sheet.device("rppd", w="0.5u", l="46u", b=0),
                        att_x + serpentine_width(17) + 1.0, ends_y - 46.28)
    vcm_end, tap_side = sorted(sheet.shapes(xrbot, "Metal1"), key=lambda box: box[1])
    pen.rect("Metal1", tap_end[0], min(tap_end[1], tap_side[1]), tap_side[2], max(tap_end[3], tap_side[3]))
    vint, tap, vcm = midpoint(vint_end), midpoint(tap_end), midpoint(vcm_end)
    pen.riser(*tap, track_a["tap"], "Metal1")
    pen.riser(*vcm, track_a["vcm"], "Metal1")

    # gate filters, two identical copies
    def gate_filter(left):
        body = sheet.place(cell, sheet.device("rppd", w="0.5u", l=size(stripe(1920, 16)), b=16),
                           left, caps_bottom + 1.4)
        near, far = sorted(sheet.shapes(body, "Metal1"), key=lambda box: box[1])
        near, far = midpoint(near), midpoint(far)
        plate = left + serpentine_width(16) + 1.6
        unit = sheet.device("cmim", w="57.5u", l="57.05u")   # two in parallel make 10 p
        for row in range(2):
            sheet.place(cell, unit, plate + 0.6, caps_bottom + 0.6 + row * (57.05 + MIM_PLATE))
        # join the top plates over their whole width, since a narrower bridge leaves notches (TM1.b)
        pen.rect("TopMetal1", plate + 1.0, caps_bottom + 56, plate + 57.7, caps_bottom + 61)

        # top plates and the resistor's near end meet at a via stack below the plates
        exit_x, exit_y = plate + 2.0, track_b["gn"]
        pen.rect("TopMetal1", plate + 1.0, exit_y - 0.82, plate + 3.0, caps_bottom + 2.0)
        sheet.stack(cell, "Metal2", "TopMetal1", exit_x, exit_y, size=WIRE)
        sheet.stack(cell, "Metal1", "Metal2", *near, size=WIRE)
        pen.vwire("Metal2", near[0], near[1], exit_y)
        pen.hwire("Metal2", near[0], exit_x, exit_y)

        # bottom plates to VCM, far end up to channel A
        pen.rect("Metal5", plate + 40, track_b["vcm"] - 0.4, plate + 42, caps_bottom + 0.6)
        sheet.via(cell, "Metal2", "Metal5", plate + 41, track_b["vcm"], 2, 2)
        sheet.stack(cell, "Metal1", "Metal3", *far, size=WIRE)
        return {"near": near, "far": far, "vcm": plate + 41}

    filter_n = gate_filter(att_x + 15.0)
    filter_p = gate_filter(att_x + 15.0 + serpentine_width(16) + 1.6 + 57.5 + MIM_PLATE + 1.0)

    # proportional capacitor, four units of 5 p on one plate
    unit = sheet.device("cmim", w="57.5u", l="57.5u")
    pitch = 57.5 + MIM_PLATE
    for column in range(2):
        for row in range(2):
            sheet.place(cell, unit, xcz_plate + 0.6 + column * pitch, caps_bottom + 0.6 + row * pitch)

    # join the top plates, then take both plates up to channel A
    pen.rect("TopMetal1", xcz_plate + 5, caps_bottom + 56.5, xcz_plate + 112, caps_bottom + 61.5)
    pen.rect("TopMetal1", xcz_plate + 56.5, caps_bottom + 5, xcz_plate + 61.5, caps_bottom + 112)
    gaten_tab, tap_tab = xcz_plate + 3.4, xcz_plate + 12.4
    pen.rect("Metal5", gaten_tab - 1.0, caps_top - 0.6, gaten_tab + 1.0, track_a["gaten"] + 0.4)
    sheet.via(cell, "Metal2", "Metal5", gaten_tab, track_a["gaten"], 2, 2)
    pen.rect("TopMetal1", tap_tab - 1.0, caps_top - 2.0, tap_tab + 1.0, track_a["tap"] + 0.82)
    sheet.stack(cell, "Metal2", "TopMetal1", tap_tab, track_a["tap"], size=WIRE)

    # reset devices, 1.5 um inside their rings to clear the oxide and well spacings
    row_a, row_b, diode_y = 4.5, 11.0, 19.5
    sheet.ring(cell, "ptap1", 1.4, 2.2, 16.08, 25.7)     # bottom bar on the VSS rail
    sheet.ring(cell, "ntap1", 3.9, 17.0, 13.58, 23.0)    # xmp's well, on IN through its source
    ring_right, well_bottom = 15.58, 17.5
    xmns = nmos(pen, 4, 4, 2, 4.4, row_a)
    xmnd = nmos(pen, 4, 4, 2, 4.4, row_b, gate="bottom")
    oxide_over(pen, [xmns, xmnd])
    xmp = pmos(pen, 1, 4, 1, 6.4, diode_y)
    pen.extend([xmp.strips[0]], well_bottom)
    sheet.stack(cell, "Metal1", "Metal2", xmp.x(1), diode_y + 0.5, size=WIRE)
    pen.hwire("Metal2", xmp.x(1), ring_right, diode_y + 0.5)
    sheet.stack(cell, "Metal1", "Metal2", ring_right, diode_y + 0.5, size=WIRE)

    # tie the electrode to the outer sources of xmns and the well of xmp
    electrode_y = 5.5
    pen.strap(xmns.sources, electrode_y, left=WIRE / 2)
    pen.vwire("Metal2", xmns.x(0), electrode_y, well_bottom)
    sheet.stack(cell, "Metal1", "Metal2", xmns.x(0), well_bottom, size=WIRE)

    # join the drain of xmns to both sources of xmnd
    nsrc_y = 12.0
    sheet.stack(cell, "Metal1", "Metal2", xmns.x(1), 7.0, size=WIRE)
    pen.vwire("Metal2", xmns.x(1), 7.0, nsrc_y)
    pen.hwire("Metal2", xmns.x(1), xmnd.x(2), nsrc_y)
    sheet.stack(cell, "Metal1", "Metal2", xmnd.x(2), nsrc_y, size=WIRE)
    pen.bus(xmnd.sources, xmnd.top + 0.2, xmnd.top + 0.6)

    # join the pair's facing gate bars and take both reset gates to the filters
    pen.rect("Metal1", xmns.gate[0], xmns.gate[1], xmns.gate[2], xmnd.gate[3])
    gn_y = (xmns.gate[1] + xmnd.gate[3]) / 2
    pen.riser(xmns.finger(1), gn_y, track_b["gn"], "Metal1")
    pen.hwire("Metal2", xmns.finger(1), filter_n["near"][0], track_b["gn"])
    pen.riser(7.5, xmp.gate_y, track_b["gp"], "Metal1")
    pen.hwire("Metal2", 7.5, filter_p["near"][0], track_b["gp"])
    pen.vwire("Metal2", filter_p["near"][0], track_b["gp"], track_b["gn"])

    # fold the follower into rows of 7 and 6 fingers beside the source pair
    xmf = [nmos(pen, 4, 4, 7, 18.0, row_a), nmos(pen, 4, 4, 6, 18.0, row_b)]
    vdd_x, supply_y = 16.8, 14.0
    pen.strap(xmf[0].drains, 7.5, left=vdd_x)
    pen.strap(xmf[1].drains, supply_y, left=xmnd.x(1))
    sheet.stack(cell, "Metal1", "Metal2", xmnd.x(1), supply_y, size=WIRE)
    pen.riser(vdd_x, 7.5, track_b["vdd"])
    sheet.stack(cell, "Metal2", "Metal3", vdd_x, supply_y, size=WIRE)
    shift_x = xmf[0].right + 0.66
    for row in xmf:
        pen.bus(row.sources, row.bottom - 0.6, row.bottom - 0.2, right=shift_x + 0.15)
    pen.riser(20.0, xmf[0].gate_y, track_b["gaten"], "Metal1")
    sheet.stack(cell, "Metal1", "Metal3", 20.0, xmf[1].gate_y, size=WIRE)

    # place the diode above the follower, level with xmp
    xmpd = pmos(pen, 1, 4, 13, 18.5, diode_y, gate="bottom")
    well_tap = pen.tap("ntap1", 18.2, diode_y + 2.5, 76.0, diode_y + 3.5)
    pen.rect("NWell", 17.7, diode_y - 0.9, 76.5, diode_y + 3.9)
    pen.extend(xmpd.sources, well_tap[1] + 0.02)
    pen.strap(xmpd.drains, diode_y + 0.5, right=77.2)
    gate_to(pen, xmpd, 77.2)
    sheet.stack(cell, "Metal1", "Metal2", 77.0, xmpd.gate_y, size=WIRE)
    pen.rect("Metal2", 76.8, xmpd.gate_y - 0.1, 77.2, diode_y + 0.7)
    pen.riser(77.0, diode_y + 0.5, track_b["gatep"])

    # take both follower rows up to the diode's sources and well
    pen.riser(shift_x, row_a - 0.4, midpoint(well_tap)[1], "Metal1", "Metal1")
    sheet.stack(cell, "Metal1", "Metal3", shift_x, row_b - 0.4, size=WIRE)

    # place the replica beside the follower, row for row
    xmrep = [nmos(pen, 4, 4, 7, xmf[0].right + 1.36, row_a), nmos(pen, 4, 4, 6, xmf[0].right + 1.36, row_b)]
    oxide_over(pen, xmf + xmrep)
    replica_x = xmrep[0].right + 0.76
    vcm_riser = replica_x + 1.2
    for row, drain_y in zip(xmrep, (6.5, 13.0)):
        pen.bus(row.sources, row.bottom - 0.6, row.bottom - 0.2, right=vcm_riser + 0.2)
        pen.strap(row.drains, drain_y, right=replica_x)
        gate_to(pen, row, replica_x + 0.2)
        sheet.stack(cell, "Metal1", "Metal2", replica_x, row.gate_y, size=WIRE)
    pen.vwire("Metal2", replica_x, 6.5, xmrep[1].gate_y)
    pen.riser(replica_x, 6.5, track_b["qrep"])

    # run VCM from its port along the rail
    vcm_pin = 100.0
    pen.riser(vcm_riser, row_a - 0.4, track_b["vcm"], "Metal1")
    sheet.stack(cell, "Metal1", "Metal3", vcm_riser, row_b - 0.4, size=WIRE)
    pen.vwire("Metal3", vcm_riser, 0.6, row_a - 0.4)
    pen.hwire("Metal3", vcm_riser, vcm_pin, 0.6)

    # plan the precharge group: source arrays, switches, low and high comparators, inverter
    bld_x, bhd_x, nbias_x = 88.6, 89.4, 90.2       # risers pass between filter_n's plate and filter_p's resistor
    pdd_x, pud_x, switch_x = 143.6, 144.4, 145.2
    qrep_x = 148.0
    low_x, high_x, inverter_x = 149.6, 215.0, 280.5
    lines = {"qrep": 9.2, "gaten": 10.6}
    pair_y, whon_y = 11.6, 12.6
    well_bottom_y, well_top_y = 13.0, 30.7
    tail_y, input_y, pmos_y, mirror_y = 3.4, 7.0, 14.2, 27.0

    # tie the PMOS well to channel B's VDD track
    pen.rect("NWell", bld_x, well_bottom_y, inverter_x + 2.9, well_top_y)
    vdd_tap = pen.tap("ntap1", bld_x + 0.4, 29.4, inverter_x + 2.5, 30.4)
    for x in range(95, int(inverter_x), 20):
        pen.rect("Metal1", x - 0.2, vdd_tap[3] - 0.1, x + 0.2, track_b["vdd"] + 0.2)
        sheet.stack(cell, "Metal1", "Metal2", x, track_b["vdd"], size=WIRE)

    # draw xpdn and xpup as four rows of ten 1/4 um units, gates on a spine at the left
    def array(kind, x, y):
        units = [Mos(pen, kind, 1, 4, 10, x, y + 2.4 * k) for k in range(4)]
        pen.rect("Metal1", x - 1.3, units[0].gate[1], x - 0.5, units[-1].gate[3])
        for unit in units:
            pen.rect("Metal1", x - 1.3, unit.gate[1], unit.gate[2], unit.gate[3])
            pen.bus(unit.sources, unit.bottom - 0.6, unit.bottom - 0.2, right=unit.right + 1.3)
        return units

    xpdn = array("nmosHV", bld_x + 0.9, tail_y)
    xpup = array("pmosHV", bhd_x + 0.9, pmos_y)

    # join the array sources to the rail and the well tap
    pen.rect("Metal1", xpdn[0].right + 0.5, RAIL - 0.1, xpdn[0].right + 1.3, xpdn[-1].bottom - 0.2)
    pen.rect("Metal1", xpup[0].right + 0.5, xpup[0].bottom - 0.6, xpup[0].right + 1.3, vdd_tap[1] + 0.1)

    # place the switches beside the arrays, xpds in the top row clear of the low comparator
    xpds = nmos(pen, 1, 10, 1, switch_x, xpdn[3].bottom)
    xpus = pmos(pen, 1, 10, 1, switch_x, pmos_y)
    oxide_over(pen, xpdn + [xpds])
    oxide_over(pen, xpup + [xpus])
    for units, switch, x in ((xpdn, xpds, pdd_x), (xpup, xpus, pud_x)):
        for unit in units:
            if unit.bottom == switch.bottom:
                pen.strap(unit.drains + [switch.strips[0]], unit.middle)
            else:
                pen.strap(unit.drains, unit.middle, right=x)
        pen.vwire("Metal2", x, units[0].middle, units[-1].middle)

    # drop gaten onto both switch drains and qrep onto its line
    gaten_x = xpds.x(1)
    pen.riser(gaten_x, lines["gaten"] + 0.2, track_b["gaten"], "Metal1")    # low on the drain to join the line
    sheet.stack(cell, "Metal1", "Metal3", gaten_x, xpus.middle, size=WIRE)
    pen.riser(qrep_x, lines["qrep"], track_b["qrep"])

    # draw a window comparator: 12 + 1 + 12 input row over its tail, mirror under the tap
    def comparator(x, big, small):
        left = nmos(pen, 1, 2, 12, x, input_y)
        single = nmos(pen, 1, 2, 1, left.right + 1.5, input_y)
        right = nmos(pen, 1, 2, 12, single.right + 1.5, input_y)
        tail = nmos(pen, 1, 10, 1, (x + right.right - 10.68) / 2, tail_y)
        oxide_over(pen, [tail, left, single, right])

        # tie the tail between rail and sources
        pen.extend([tail.strips[0]], RAIL - 0.1)
        pen.bus(left.sources + single.sources + right.sources, input_y - 0.6, input_y - 0.2)
        for y in (tail.middle, input_y - 0.4):
            sheet.via(cell, "Metal1", "Metal2", tail.x(1), y)
        pen.vwire("Metal2", tail.x(1), tail.middle, input_y - 0.4)
        sheet.stack(cell, "Metal1", "Metal3", tail.finger(0), tail.gate_y, size=WIRE)

        # take each gate up to its line
        stubs = {big: [], small: []}
        for device, net in ((left, big), (single, small), (right, big)):
            stub_x = device.finger(len(device.strips) // 2 - 1)
            pen.rect("Metal1", stub_x - 0.2, device.gate[1], stub_x + 0.2, lines[net] + 0.2)
            sheet.stack(cell, "Metal1", "Metal2", stub_x, lines[net], size=WIRE)
            stubs[net].append(stub_x)

        # stack the mirror over the inner drains
        diode = pmos(pen, 1, 4, 1, left.x(11) - 4.53, mirror_y, gate="bottom")
        output = pmos(pen, 1, 4, 1, single.x(1) - 4.53, mirror_y, gate="bottom")
        oxide_over(pen, [diode, output])
        pen.extend([diode.strips[0], output.strips[0]], vdd_tap[1] + 0.1)
        pen.extend([diode.strips[1]], diode.gate[3])
        pen.rect("Metal1", diode.gate[2], diode.gate[1], output.gate[0], diode.gate[3])

        # join the halves and rise to the mirror
        drain_y = input_y + 0.5
        pen.strap(left.drains, drain_y)
        pen.strap(right.drains, drain_y)
        for strip_x in (left.x(11), right.x(1)):
            for y in (drain_y, pair_y):
                sheet.stack(cell, "Metal2", "Metal3", strip_x, y, size=WIRE)
        pen.hwire("Metal2", left.x(11), right.x(1), pair_y)
        pen.vwire("Metal3", right.x(1), drain_y, pair_y)
        pen.vwire("Metal3", left.x(11), drain_y, diode.middle)
        sheet.stack(cell, "Metal1", "Metal3", left.x(11), diode.middle, size=WIRE)
        pen.vwire("Metal3", single.x(1), drain_y, output.middle)
        for y in (drain_y, output.middle):
            sheet.stack(cell, "Metal1", "Metal3", single.x(1), y, size=WIRE)
        return {"tail": tail.finger(0), "out": single.x(1), "stubs": stubs}

    low = comparator(low_x, "gaten", "qrep")
    high = comparator(high_x, "qrep", "gaten")
    for net, x in (("gaten", gaten_x), ("qrep", qrep_x)):
        pen.hwire("Metal2", x, max(low["stubs"][net] + high["stubs"][net]), lines[net])

    # place the inverter; xhins shares its diffusion with xhinn's source
    xhinn = nmos(pen, 1, 1, 1, inverter_x, tail_y)
    xhins = nmos(pen, 1, 10, 1, inverter_x - 10.38, tail_y)
    xhin = pmos(pen, 1, 1, 1, inverter_x, pmos_y, gate="bottom")
    pen.extend([xhins.strips[0]], RAIL - 0.1)
    pen.extend([xhin.strips[0]], vdd_tap[1] + 0.1)

    # run nbias to the tails and xhins
    nbias_y = xpdn[0].gate_y
    pen.hwire("Metal3", nbias_x, xhins.finger(0), nbias_y)
    sheet.stack(cell, "Metal1", "Metal3", xhins.finger(0), nbias_y, size=WIRE)

    # drive the pull-up switch
    wlo_y = xpus.gate_y
    sheet.stack(cell, "Metal1", "Metal2", xpus.finger(0), wlo_y, size=WIRE)
    sheet.stack(cell, "Metal2", "Metal3", low["out"], wlo_y, size=WIRE)
    pen.hwire("Metal2", xpus.finger(0), low["out"], wlo_y)

    # drive the pull-down switch through the inverter
    who_x = xhin.finger(0)
    pen.riser(who_x, xhinn.gate_y, xhin.gate_y, "Metal1", "Metal1")
    sheet.stack(cell, "Metal2", "Metal3", high["out"], xhin.gate_y, size=WIRE)
    pen.hwire("Metal2", high["out"], who_x, xhin.gate_y)
    for device in (xhinn, xhin):
        sheet.via(cell, "Metal1", "Metal2", device.x(1), device.middle)
    pen.vwire("Metal2", xhin.x(1), xhinn.middle, xhin.middle)
    sheet.stack(cell, "Metal1", "Metal2", xpds.finger(0), xpds.gate_y, size=WIRE)
    pen.vwire("Metal2", xpds.finger(0), xpds.gate_y, whon_y)
    pen.hwire("Metal2", xpds.finger(0), xhin.x(1), whon_y)

    # channel B and the risers to channel A
    pen.hwire("Metal2", 16.8, vdd_trunk, track_b["vdd"])
    pen.hwire("Metal2", 20.0, risers["gaten"], track_b["gaten"])
    pen.hwire("Metal2", 77.0, risers["gatep"], track_b["gatep"])
    pen.hwire("Metal2", replica_x, risers["qrep"], track_b["qrep"])
    pen.hwire("Metal2", filter_n["vcm"], risers["vcm"], track_b["vcm"])
    for name, x in risers.items():
        pen.riser(x, track_b[name], track_a[name])

    # boost, PMOS pair and load under VDD
    boost_x = vint[0] + 1.1
    bias_x = boost_x + 23.5
    loop_x = bias_x + 111.0
    xbl1 = pmos(pen, 4, 2, 1, boost_x, band_top - 4.6, gate="bottom")
    xbl2 = pmos(pen, 4, 2, 1, boost_x + 5.0, band_top - 4.6, gate="bottom")
    xbhp1 = pmos(pen, 2, 4, 1, boost_x + 9.5, band_top - 2.6, gate="bottom")
    xbhp2 = pmos(pen, 1, 4, 1, boost_x + 15.5, band_top - 2.6, gate="bottom")
    oxide_over(pen, [xbl1, xbl2, xbhp1, xbhp2])
    pen.rect("NWell", boost_x - 1.0, band_top - 5.4, bias_x - 1.5, band_top + 0.5)
    tailbl_y = band_top - 0.45
    pen.extend([xbl1.strips[1], xbl2.strips[0]], tailbl_y)
    pen.rect("Metal1", xbl1.strips[1][0], tailbl_y - 0.1, xbl2.strips[0][2], tailbl_y + 0.1)
    pen.extend([xbhp1.strips[0], xbhp2.strips[0]], band_top + 0.1)
    pen.extend([xbhp1.strips[1]], xbhp1.gate[3])
    pen.rect("Metal1", xbhp1.gate[2], xbhp1.gate[1], xbhp2.gate[0], xbhp1.gate[3])

    # boost, NMOS pair and load under a tap row
    boost_vss = pen.tap("ptap1", boost_x - 0.5, band_top - 6.8, boost_x + 21.0, band_top - 5.8)
    pen.rect("Metal1", boost_vss[2], boost_vss[1], boost_x + 21.2, boost_vss[3])
    xbh1 = nmos(pen, 4, 2, 1, boost_x, band_top - 11.9, gate="bottom")
    xbh2 = nmos(pen, 4, 2, 1, boost_x + 5.0, band_top - 11.9, gate="bottom")
    xbln1 = nmos(pen, 2, 4, 1, boost_x + 9.5, band_top - 9.9, gate="bottom")
    xbln2 = nmos(pen, 1, 4, 1, boost_x + 15.5, band_top - 9.9, gate="bottom")
    oxide_over(pen, [xbh1, xbh2, xbln1, xbln2])
    tailbh_y = band_top - 7.55
    pen.extend([xbh1.strips[1], xbh2.strips[0]], tailbh_y)
    pen.rect("Metal1", xbh1.strips[1][0], tailbh_y - 0.15, xbh2.strips[0][2], tailbh_y + 0.15)
    pen.extend([xbln1.strips[0], xbln2.strips[0]], boost_vss[1] + 0.1)
    pen.extend([xbln1.strips[1]], xbln1.gate[3])
    pen.rect("Metal1", xbln1.gate[2], xbln1.gate[1], xbln2.gate[0], xbln1.gate[3])

    # boost inputs: VINT up from the attenuator, the references from the left edge
    gate_to(pen, xbl1, vint[0] - 0.2)
    gate_to(pen, xbh1, vint[0] - 0.2)
    sheet.stack(cell, "Metal1", "Metal3", *vint, size=WIRE)
    pen.vwire("Metal3", vint[0], vint[1], xbl1.gate_y)
    sheet.stack(cell, "Metal1", "Metal3", vint[0], xbl1.gate_y, size=WIRE)
    sheet.stack(cell, "Metal1", "Metal3", vint[0], xbh1.gate_y, size=WIRE)
    pen.hwire("Metal2", WIRE / 2, vint[0], vint[1])

    vrefl_y, vrefh_y, ibias_y = band_top - 5.8, band_top - 13.0, band_top - 17.4
    for device, y in ((xbl2, vrefl_y), (xbh2, vrefh_y)):
        x = device.x(0) + 1.0
        pen.hwire("Metal2", WIRE / 2, x, y)
        pen.vwire("Metal2", x, y, device.gate_y)
        sheet.stack(cell, "Metal1", "Metal2", x, device.gate_y, size=WIRE)

    # boost drains and loads
    pen.riser(xbl2.x(1), band_top - 4.2, midpoint(boost_vss)[1], "Metal1", "Metal1")

    load_x = xbln1.left - 0.8
    gate_to(pen, xbln1, load_x - 0.2)
    pen.riser(xbl1.x(0), band_top - 3.4, band_top - 9.6, "Metal1")
    pen.hwire("Metal2", xbl1.x(0), load_x, band_top - 9.6)
    pen.vwire("Metal2", load_x, band_top - 9.6, xbln1.gate_y)
    sheet.stack(cell, "Metal1", "Metal2", load_x, xbln1.gate_y, size=WIRE)

    sheet.stack(cell, "Metal1", "Metal2", xbh1.x(0), band_top - 11.4, size=WIRE)
    pen.hwire("Metal2", xbh1.x(0), boost_x + 14.8, band_top - 11.4)
    pen.riser(boost_x + 14.8, band_top - 11.4, xbhp1.gate_y, "Metal2", "Metal1")

    sheet.stack(cell, "Metal1", "Metal2", xbh2.x(1), band_top - 8.4, size=WIRE)
    pen.hwire("Metal2", xbh2.x(1), boost_x + 8.5, band_top - 8.4)
    pen.vwire("Metal2", boost_x + 8.5, band_top - 8.4, band_top - 2.1)
    pen.hwire("Metal2", boost_x + 8.5, xbhp1.x(0), band_top - 2.1)
    sheet.stack(cell, "Metal1", "Metal2", xbhp1.x(0), band_top - 2.1, size=WIRE)

    boost_out = xbhp2.x(1)
    sheet.stack(cell, "Metal1", "Metal3", boost_out, band_top - 2.1, size=WIRE)
    sheet.stack(cell, "Metal1", "Metal3", xbln2.x(1), band_top - 9.4, size=WIRE)
    pen.riser(boost_out, band_top - 2.1, track_a["gaten"])
    pen.riser(boost_x + 21.0, midpoint(boost_vss)[1], track_a["vss"], "Metal1")

    # bias mirrors, 1/10 um PMOS units in rows of ten (xptf 1/5 um): xpbl and xptf, xpref, xpnb, xprep
    rows = []
    for k in range(8):
        y = band_top - 1.8 - 2.4 * k
        if k == 0:
            rows.append([pmos(pen, 1, 10, 1, bias_x, y), pmos(pen, 1, 5, 1, bias_x + 93.42, y)])
        else:
            rows.append([pmos(pen, 1, 10, 1 if k == 7 else 10, bias_x, y)])
    xpbl, xptf = rows[0]
    xprep = rows[7][0]
    ibias_spine = pen.rect("Metal1", bias_x - 1.3, xprep.gate[1], bias_x - 0.5, rows[0][0].gate[3])
    vdd_spine = pen.rect("Metal1", bias_x + 104.6, band_top - 23.0, bias_x + 105.4, band_top + 0.1)
    for row in rows:
        pen.bus([s for unit in row for s in unit.sources], row[0].bottom - 0.6, row[0].bottom - 0.2,
                right=vdd_spine[2])
        pen.rect("Metal1", ibias_spine[0], row[0].gate[1], row[-1].gate[2], row[0].gate[3])
    for row in rows[1:6]:
        pen.strap(row[0].drains, row[0].middle, left=ibias_spine[0] + 0.1)
        sheet.stack(cell, "Metal1", "Metal2", bias_x - 0.9, row[0].middle, size=WIRE)
    pen.strap(rows[6][0].drains, rows[6][0].middle, right=bias_x + 106.6)
    pen.strap(xprep.drains, xprep.middle, right=bias_x + 107.8)
    pen.riser(bias_x + 107.6, xprep.middle, track_a["qrep"])
    pen.tap("ntap1", bias_x - 0.2, band_top - 23.2, bias_x + 105.4, band_top - 22.2)
    pen.rect("NWell", bias_x - 2.0, band_top - 23.5, bias_x + 106.0, band_top + 0.5)
    pen.hwire("Metal2", WIRE / 2, bias_x - 0.9, ibias_y)
    sheet.stack(cell, "Metal1", "Metal2", bias_x - 0.9, ibias_y, size=WIRE)

    # bleed of the high boost's diode under the last row, source on the well tap
    xbhl = pmos(pen, 0.5, 40, 1, bias_x + 2.0, band_top - 20.9)
    oxide_over(pen, [unit for row in rows for unit in row] + [xbhl])
    pen.extend([xbhl.strips[0]], band_top - 22.5)
    pen.rect("Metal1", ibias_spine[0], xbhl.gate[1], ibias_spine[2], xprep.gate[3])
    pen.rect("Metal1", ibias_spine[0], xbhl.gate[1], xbhl.gate[2], xbhl.gate[3])

    # take bhd down to xpup along Metal4 and the first riser
    high_y = band_top - 6.0
    for x in (boost_x + 14.8, bhd_x):
        sheet.stack(cell, "Metal3", "Metal4", x, high_y, size=WIRE)
    pen.hwire("Metal4", boost_x + 14.8, bhd_x, high_y)
    pen.riser(bhd_x, xpup[-1].gate_y, high_y, "Metal1", "Metal3")
    sheet.stack(cell, "Metal1", "Metal2", xbhl.x(1), xbhl.middle, size=WIRE)
    pen.hwire("Metal2", xbhl.x(1), bhd_x, xbhl.middle)
    sheet.stack(cell, "Metal2", "Metal3", bhd_x, xbhl.middle, size=WIRE)

    # tail of the low boost pair
    tail_x = (xbl1.strips[1][2] + xbl2.strips[0][0]) / 2
    sheet.stack(cell, "Metal1", "Metal2", xpbl.x(1), xpbl.middle, size=WIRE)
    pen.hwire("Metal2", tail_x, xpbl.x(1), xpbl.middle)
    pen.vwire("Metal2", tail_x, xpbl.middle, tailbl_y)
    sheet.stack(cell, "Metal1", "Metal2", tail_x, tailbl_y, size=WIRE)

    # bias NMOS: reference and its copies
    pen.tap("ptap1", bias_x - 1.3, band_top - 25.0, bias_x + 104.1, band_top - 24.0)
    xnref = nmos(pen, 1, 10, 10, bias_x, band_top - 27.0)
    xnbh = nmos(pen, 1, 10, 1, bias_x, band_top - 29.4)
    xnf = nmos(pen, 1, 10, 2, bias_x + 83.04, band_top - 29.4)
    xbll = nmos(pen, 0.5, 40, 1, bias_x + 12.0, band_top - 28.9)    # top and gate bar level with xnbh
    oxide_over(pen, [xnref, xnbh, xnf, xbll])
    pen.tap("ptap1", bias_x - 1.3, band_top - 31.3, bias_x + 104.1, band_top - 30.3)
    pen.rect("Metal1", bias_x - 1.3, band_top - 31.2, bias_x - 0.5, band_top - 24.1)
    nbias_spine = pen.rect("Metal1", bias_x + 104.6, xnbh.gate[1], bias_x + 105.4, xnref.gate[3])
    for row in ([xnref], [xnbh, xbll, xnf]):
        pen.bus([s for unit in row for s in unit.sources], row[0].bottom - 0.6, row[0].bottom - 0.2,
                left=bias_x - 1.3)
        pen.rect("Metal1", row[0].gate[0], row[0].gate[1], nbias_spine[2], row[0].gate[3])
    pen.strap(xnref.drains, xnref.middle, right=nbias_spine[2] - 0.1)
    sheet.stack(cell, "Metal1", "Metal2", bias_x + 105.0, xnref.middle, size=WIRE)
    pen.rect("Metal1", nbias_spine[2], xnref.gate[1], bias_x + 106.6, xnref.gate[3])
    pen.riser(bias_x + 106.4, rows[6][0].middle, xnref.gate_y, "Metal2", "Metal1")
    pen.strap(xnf.drains, xnf.middle, right=bias_x + 109.0)
    pen.riser(bias_x + 108.8, xnf.middle, track_a["gatep"])
    pen.riser(bias_x - 0.9, band_top - 30.8, track_a["vss"], "Metal1")

    # take nbias down to the comparator tails
    pen.riser(nbias_x, nbias_y, xnref.gate_y, "Metal3", "Metal1")

    # take bld down to xpdn along Metal4 and the second riser, the bleed joining on the way
    low_y = band_top - 8.0
    for x in (xbl1.x(0), bld_x):
        sheet.stack(cell, "Metal3", "Metal4", x, low_y, size=WIRE)
    pen.hwire("Metal4", xbl1.x(0), bld_x, low_y)
    pen.riser(bld_x, xpdn[-1].gate_y, low_y, "Metal1", "Metal3")
    sheet.stack(cell, "Metal1", "Metal2", xbll.x(1), xbll.middle, size=WIRE)
    pen.hwire("Metal2", xbll.x(1), bld_x, xbll.middle)
    sheet.stack(cell, "Metal2", "Metal3", bld_x, xbll.middle, size=WIRE)

    # tail of the high boost pair
    sheet.stack(cell, "Metal1", "Metal2", xnbh.x(1), xnbh.middle, size=WIRE)
    pen.hwire("Metal2", tail_x, xnbh.x(1), xnbh.middle)
    pen.riser(tail_x, xnbh.middle, tailbh_y, "Metal2", "Metal1")

    # loop filter, mirror load on VDD across the top of its column
    load_y = band_top - 12.0
    xpm1 = pmos(pen, 5.6, 28, 1, loop_x + 10.0, load_y, gate="bottom")
    xpm2 = pmos(pen, 5.6, 28, 1, xpm1.right + 1.82, load_y, gate="bottom")
    oxide_over(pen, [xpm1, xpm2])
    pen.rect("NWell", xpm1.left - 0.7, load_y - 0.8, xpm2.right + 0.62, band_top + 0.5)
    pen.extend([xpm1.strips[0], xpm2.strips[0]], band_top + 0.1)
    pen.extend([xpm1.strips[1]], xpm1.gate[3])
    pen.rect("Metal1", xpm1.gate[0], xpm1.gate[1], xpm2.gate[2], xpm1.gate[3])
    loop_out = xpm2.x(1)
    pen.riser(loop_out, xpm2.middle, track_a["gaten"], "Metal1")

    # loop filter, input pair under the load in a well of its own tied to the tail
    pair_y = load_y - 17.3                     # wells 1.8 um apart
    xm1 = pmos(pen, 14, 14, 4, loop_x + 8.6, pair_y)
    xm2 = pmos(pen, 14, 14, 4, xm1.right + 2.32, pair_y)
    oxide_over(pen, [xm1, xm2])
    tailf = pen.tap("ntap1", xm1.left - 0.5, pair_y - 2.0, xm2.right + 0.5, pair_y - 1.0)
    pen.rect("NWell", xm1.left - 1.0, pair_y - 2.3, xm2.right + 1.0, pair_y + 14.7)
    pen.extend(xm1.sources + xm2.sources, tailf[3] - 0.1)
    tail_x = loop_x + 0.6
    sheet.stack(cell, "Metal1", "Metal2", xptf.x(1), xptf.middle, size=WIRE)
    pen.hwire("Metal2", xptf.x(1), tail_x, xptf.middle)
    pen.vwire("Metal2", tail_x, xptf.middle, pair_y - 1.5)
    pen.rect("Metal1", tail_x - 0.2, tailf[1], tailf[0] + 0.2, tailf[3])
    sheet.stack(cell, "Metal1", "Metal2", tail_x, pair_y - 1.5, size=WIRE)
    tap_x, vcm_x = xm1.left + 10.0, xm2.left + 31.0
    pen.riser(tap_x, track_a["tap"], xm1.gate_y, "Metal2", "Metal1")
    pen.riser(vcm_x, track_a["vcm"], xm2.gate_y, "Metal2", "Metal1")

    # loop filter, NMOS mirrors of 2.4/12 um units in rows of five, xnd1 beside xnd2
    unit_w, unit_l = 2.4, 12
    array = 5 * (unit_l + 0.38) + 0.3
    fd_y = pair_y - 3.2
    fd1_x, fd2_x = loop_x - 0.9, loop_x + 2 * array + 3.3
    for device, spine_x in ((xm1, fd1_x), (xm2, fd2_x)):
        pen.strap(device.drains, device.middle)
        pen.vwire("Metal2", device.x(1), device.middle, fd_y)
        pen.hwire("Metal2", device.x(1), spine_x, fd_y)
        sheet.stack(cell, "Metal1", "Metal2", spine_x, fd_y, size=WIRE)
    mirror_rows = []
    for k in range(5):
        y = fd_y - 4.9 - (unit_w + 1.4) * k
        mirror_rows.append([nmos(pen, unit_w, unit_l, 5, loop_x, y),
                            nmos(pen, unit_w, unit_l, 5, loop_x + array + 2.4, y)])

    # outputs below, each a single 11.2/56 um finger under its own diode
    output_y = mirror_rows[-1][0].bottom - 2.8 - 11.2
    xno1 = nmos(pen, 11.2, 56, 1, loop_x, output_y)
    xno2 = nmos(pen, 11.2, 56, 1, loop_x + array + 2.4, output_y)
    mirror_rows.append([xno1, xno2])
    oxide_over(pen, [unit for row in mirror_rows for unit in row])
    pen.tap("ptap1", loop_x - 0.2, fd_y - 1.5, fd2_x - 0.7, fd_y - 0.5)

    # extra tie above the outputs, since the array is taller than LU.b allows; it sits under the
    # array's ThickGateOx, so it ends 0.3 um inside it (TGO.a)
    for row in (mirror_rows[4],):
        pen.tap("ptap1", loop_x + 0.1, row[0].bottom - 2.0, row[1].right - 0.3, row[0].bottom - 1.0)
    bottom_tap = pen.tap("ptap1", loop_x - 0.2, output_y - 2.1, fd2_x - 0.7, output_y - 1.1)

    # gate spines, and VSS down the middle, passing between xno1 and xno2
    fd1_spine = pen.rect("Metal1", fd1_x - 0.4, xno1.gate[1], fd1_x + 0.4, fd_y + 0.2)
    fd2_spine = pen.rect("Metal1", fd2_x - 0.4, xno1.gate[1], fd2_x + 0.4, fd_y + 0.2)
    lowest_bus = mirror_rows[-2][0].bottom - 0.6
    middle_x = loop_x + array + 1.2
    pen.rect("Metal1", middle_x - 0.5, lowest_bus, middle_x + 0.5, fd_y - 0.6)
    pen.rect("Metal1", middle_x - 0.3, bottom_tap[1], middle_x + 0.3, lowest_bus + 0.4)
    for left, right in mirror_rows:
        pen.bus(left.sources + right.sources, left.bottom - 0.6, left.bottom - 0.2)
        pen.rect("Metal1", fd1_spine[0], left.gate[1], left.gate[2], left.gate[3])
        pen.rect("Metal1", right.gate[0], right.gate[1], fd2_spine[2], right.gate[3])
    for left, right in mirror_rows[:-1]:
        pen.strap(left.drains, left.middle, left=fd1_spine[0] + 0.1)
        sheet.stack(cell, "Metal1", "Metal2", fd1_x, left.middle, size=WIRE)
        pen.strap(right.drains, right.middle, right=fd2_spine[2] - 0.1)
        sheet.stack(cell, "Metal1", "Metal2", fd2_x, right.middle, size=WIRE)

    # gaten straight down to channel A, fm straight up to the load's gate
    pen.riser(xno1.x(1), xno1.middle, track_a["gaten"], "Metal1")
    pen.riser(xno2.x(1), xno2.middle, xpm1.gate_y, "Metal1", "Metal1")
    pen.rect("Metal1", xpm2.gate[2] - 0.1, xpm2.gate[1], xno2.x(1) + 0.2, xpm2.gate[3])
    vss_y = midpoint(bottom_tap)[1]
    for x in (loop_x + 20.0, loop_x + 45.0, loop_x + 90.0):
        sheet.stack(cell, "Metal1", "Metal2", x, vss_y, size=WIRE)
        pen.vwire("Metal2", x, vss_y, track_a["vss"])

    # channel A
    for name, points in (("gaten", [boost_out, filter_n["far"][0], xno1.x(1), loop_out, risers["gaten"], gaten_tab]),
                         ("tap", [tap[0], tap_tab, tap_x]),
                         ("gatep", [filter_p["far"][0], risers["gatep"], bias_x + 108.8]),
                         ("qrep", [risers["qrep"], bias_x + 107.6]),
                         ("vcm", [vcm[0], risers["vcm"], vcm_x]),
                         ("vss", [boost_x + 21.0, vss_trunk])):
        pen.hwire("Metal2", min(points), max(points), track_a[name])
    pen.riser(*filter_n["far"], track_a["gaten"], "Metal3")
    pen.riser(*filter_p["far"], track_a["gatep"], "Metal3")

    # ports
    def edge(y):
        return 0.0, round(y - PAD / 2, 3), PAD, round(y + PAD / 2, 3)

    ports = {
        "IN": ("Metal2", edge(electrode_y)),
        "VINT": ("Metal2", edge(vint[1])),
        "VCM": ("Metal3", (vcm_pin - PAD / 2, 0.0, vcm_pin + PAD / 2, PAD)),
        "VREFL": ("Metal2", edge(vrefl_y)),
        "VREFH": ("Metal2", edge(vrefh_y)),
        "IBIAS": ("Metal2", edge(ibias_y)),
        "VDD": ("Metal2", (0.0, band_top, width, height)),
        "VSS": ("Metal2", (0.0, 0.0, width, RAIL)),
    }
    sheet.label(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    run(draw, "reset")
