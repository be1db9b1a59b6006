# Differentiator layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ota_diff  # noqa: E402
from draw import MIM_PLATE, RAIL, Pen, centre, midpoint, nmos, oxide_over, pmos, run, size, wide_stripe  # noqa: E402

# C_D: ten 25.8 um units in two columns of five, inside a ring of dummy units
UNIT = 25.8
UNIT_PITCH = UNIT + MIM_PLATE
ARRAY_X, ARRAY_Y = 4.0, 4.0   # lower left MIM of the ring
COLUMNS, ROWS = 4, 7
MARGIN = 4.0                  # VINT plate beyond the ring, where the dummies' top plates drop to it
EXIT_ROW, EXIT_SHIFT = 5, 3.8  # the right column opens above row 4 for the summing node
CFD_X, CFD_Y, CFD_SIDE = 121.0, 93.0, 24.5

# summing node
SUM_X = (116.5, 119.0)        # TopMetal1 from the exit down past C_FD
EXIT_Y = (139.14, 141.46)     # TopMetal1 between the dummies, 1.64 um from their plates
INN_STACK = (122.0, 140.3)
LOW_STACK = (117.75, 89.8)

# amplifier, its INN level with the exit
AMP_X, AMP_Y = 125.0, 120.1
VCM_X = 123.8                 # Metal3 from the amplifier's INP down to the trim logic and the bottom edge

# trim resistors and switches
FIELD_X, FIELD_TOP = 117.0, 72.0
RESISTORS = [("xr0", 27.5, 1), ("xr1", 55.28, 1), ("xr2", 110.83, 3), ("xrf", 656.4, 22)]
SWITCH_Y = 76.0
SWITCH_X = (117.5, 123.0, 129.5)
HIGH, LOW = SWITCH_Y + 7.5, SWITCH_Y + 2.5   # strap levels on the switches
GATE_X = (120.3, 125.8, 132.3)             # Metal4 gate lines from the switches down to the inverters
GATE_TURN = (31.0, 32.5, 34.0)

# trim logic under the resistors
NMOS_Y, VDD_ROW, VCM_ROW = 3.4, 11.5, 24.5
VDD_RAIL = 15.0
PULL_X = (126.0, 138.0, 150.0)
BIT_X = (163.0, 171.0, 179.0)
IBIAS_LINE = 19.5
VCM_LINE = 28.0

# edges
WIDTH = 200.0
OUT_Y = (101.0, 105.0)        # C_FD's bottom plate to the right edge
VSS_RISER, VDD_RISER, IBIAS_X = 190.5, 192.5, AMP_X + ota_diff.IBIAS_X


def moved(box, dx, dy):
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


def draw_capacitor(sheet, pen):
    """C_D and its dummy ring on one VINT plate; returns the TopMetal1 of the summing node's exit."""
    unit = sheet.device("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    top = 0.0
    for column in range(COLUMNS):
        for row in range(ROWS):
            x = ARRAY_X + column * UNIT_PITCH
            y = ARRAY_Y + row * UNIT_PITCH + (EXIT_SHIFT if column == COLUMNS - 1 and row >= EXIT_ROW else 0)
            sheet.place(pen.cell, unit, x, y)
            top = max(top, y + UNIT)
            if column in (1, 2) and 1 <= row <= ROWS - 2:
                continue

            # Drop each dummy's top plate outward onto the VINT plate
            middle_x, middle_y = x + UNIT / 2, y + UNIT / 2
            if column in (0, COLUMNS - 1):
                side = -1 if column == 0 else 1
                edge = x if column == 0 else x + UNIT
                pen.rect("TopMetal1", edge - side * 0.3, middle_y - 3, edge + side * 3.5, middle_y + 3)
                sheet.via(pen.cell, "Metal5", "TopMetal1", edge + side * 2.2, middle_y, 2, 2)
            else:
                side = -1 if row == 0 else 1
                edge = y if row == 0 else y + UNIT
                pen.rect("TopMetal1", middle_x - 3, edge - side * 0.3, middle_x + 3, edge + side * 3.5)
                sheet.via(pen.cell, "Metal5", "TopMetal1", middle_x, edge + side * 2.2, 2, 2)

    # One bottom plate under the ring, out to the left edge
    right = ARRAY_X + (COLUMNS - 1) * UNIT_PITCH + UNIT
    pen.rect("Metal5", 0, ARRAY_Y - MARGIN, right + MARGIN, top + MARGIN)

    # Join the active top plates and open the exit to the right
    left = ARRAY_X + UNIT_PITCH + 0.3
    plate_right = ARRAY_X + 2 * UNIT_PITCH + UNIT - 0.3
    pen.rect("TopMetal1", left, ARRAY_Y + UNIT_PITCH + 0.3, plate_right, ARRAY_Y + (ROWS - 2) * UNIT_PITCH + UNIT - 0.3)
    pen.rect("TopMetal1", plate_right - 3.0, EXIT_Y[0], INN_STACK[0] + 1.0, EXIT_Y[1])
    return right + MARGIN, top + MARGIN


def draw_resistors(sheet, pen):
    """R_FD as four bent rppd strips with every end but OUT along the top; returns the ends of each."""
    x = FIELD_X
    heads = {}
    for name, length, bends in RESISTORS:
        device = sheet.device("rppd", w="2u", l=size(wide_stripe(length, bends, 2.0)), b=bends)
        body = sheet.place(pen.cell, device, x, FIELD_TOP, 0, True)
        ends = sorted(sheet.shapes(body, "Metal1"), key=lambda box: (box[1], box[0]))
        heads[name] = ends
        x = sheet.bbox(body)[2] + 0.8
    return heads


def draw_switches(sheet, pen, heads):
    """The trim switches over the resistor heads, in a well of their own on VCM."""
    switches = [pmos(pen, 10, 0.4, 4, x, SWITCH_Y) for x in SWITCH_X]
    oxide_over(pen, switches)
    pen.rect("NWell", 116.6, SWITCH_Y - 0.7, 133.8, 89.3)
    well_tap = pen.tap("ntap1", 117.0, 88.0, 133.4, 89.0)
    sheet.stack(pen.cell, "Metal1", "Metal3", VCM_X, midpoint(well_tap)[1], size=0.6)
    xs0, xs1, xs2 = switches

    # Strap sum and t2 high, t1 and t3 low
    pen.strap([xs0.strips[1], xs0.strips[3]], HIGH, left=LOW_STACK[0] - 0.2)
    pen.strap(xs0.strips[0::2] + xs1.strips[0::2], LOW)
    pen.strap(xs1.strips[1::2] + xs2.strips[1::2], HIGH)
    pen.strap(xs2.strips[0::2], LOW, right=134.7)

    # Join the heads of neighbouring resistors
    sum_head, t1_head = heads["xr0"]
    t1_next, t2_head = heads["xr1"]
    t2_next, t3_head = heads["xr2"]
    t3_next = heads["xrf"][1]
    for first, second in ((t1_head, t1_next), (t2_head, t2_next), (t3_head, t3_next)):
        pen.rect("Metal1", first[0], first[1], second[2], first[3])
    head_y = (sum_head[1] + sum_head[3]) / 2

    # Tie each tap to its strap, the summing node on Metal3 over the t1 strap
    for x, level in ((121.8, LOW), (127.8, HIGH), (134.5, LOW)):
        sheet.via(pen.cell, "Metal1", "Metal2", x, head_y)
        pen.vwire("Metal2", x, head_y, level)
    sum_x = centre(sum_head)
    sheet.stack(pen.cell, "Metal1", "Metal3", sum_x, head_y, size=0.4)
    pen.vwire("Metal3", sum_x, head_y, HIGH)
    sheet.stack(pen.cell, "Metal2", "Metal3", sum_x, HIGH, size=0.4)
    pen.vwire("Metal2", LOW_STACK[0], HIGH, LOW_STACK[1])

    # Take each gate bar up to a Metal4 stack above it
    for switch, x in zip(switches, GATE_X):
        pen.rect("Metal1", x - 0.2, switch.gate[1], x + 0.2, 87.3)
        sheet.stack(pen.cell, "Metal1", "Metal4", x, 87.1, size=0.4)


def draw_trim_logic(sheet, pen):
    """Pin inverters, gate inverters and pulls under the resistors, between a VSS and a VDD rail."""
    cell = pen.cell

    # Lay VSS along the bottom edge and VDD over the PMOS row
    for y, tap, left, right in ((0.0, "ptap1", 116.0, WIDTH), (VDD_RAIL, "ntap1", 125.0, VDD_RISER + 1.0)):
        pen.tap(tap, left + 0.3, y + 0.3, right - 0.3, y + RAIL - 0.3)
        pen.rect("Metal1", left, y, right, y + RAIL)
        pen.rect("Metal2", left, y, right, y + RAIL)
        for x in range(int(left) + 2, int(right) - 1, 6):
            sheet.via(cell, "Metal1", "Metal2", x, y + RAIL / 2, 2, 2)
    pen.rect("NWell", 125.0, VDD_ROW - 0.7, VDD_RISER + 1.0, VDD_RAIL + RAIL + 0.3)

    # Place the pulls, the NMOS mirror under its PMOS feed
    pulln, pull1, pull0 = (nmos(pen, 1, 10, 1, x, NMOS_Y) for x in PULL_X)
    pullp, pull2 = (pmos(pen, 1, 10, 1, x, VDD_ROW, gate="bottom") for x in PULL_X[:2])
    pen.rect("Metal1", pulln.gate[0], pulln.gate[1], pull0.gate[2], pulln.gate[3])
    pen.rect("Metal1", pulln.strips[1][0], NMOS_Y + 1, pulln.strips[1][2], pulln.gate[3])
    pen.rect("Metal1", pullp.gate[0], pullp.gate[1], pull2.gate[2], pullp.gate[3])
    reference_x = centre(pulln.strips[1])
    for y in (NMOS_Y + 0.5, VDD_ROW + 0.5):
        sheet.via(cell, "Metal1", "Metal2", reference_x, y)
    pen.vwire("Metal2", reference_x, NMOS_Y + 0.5, VDD_ROW + 0.5)

    # Place each bit's pin inverter on VDD and its gate inverter on VCM
    pins = []
    nmos_row, vdd_row, vcm_row = [pulln, pull1, pull0], [pullp, pull2], []
    for bit, x in enumerate(BIT_X):
        gate_x = x + 3.0
        pin_n, pin_p = nmos(pen, 1, 0.45, 1, x, NMOS_Y), pmos(pen, 2, 0.4, 1, x, VDD_ROW, gate="bottom")
        gate_n, gate_p = nmos(pen, 1, 0.45, 1, gate_x, NMOS_Y), pmos(pen, 2, 0.4, 1, gate_x, VCM_ROW, gate="bottom")
        nmos_row += [pin_n, gate_n]
        vdd_row.append(pin_p)
        vcm_row.append(gate_p)

        # Bring TRIM from the bottom edge to the pin inverter's gates
        pen.rect("Metal1", pin_n.gate[0], pin_n.gate[1], pin_n.gate[2], pin_p.gate[3])
        pen.rect("Metal1", x - 1.0, 7.8, pin_n.gate[2], 8.2)
        sheet.stack(cell, "Metal1", "Metal3", x - 0.8, 8.0, size=0.4)
        pen.rect("Metal3", x - 1.1, 0.0, x - 0.5, 12.2 if bit == 2 else 8.2)
        pins.append(("Metal3", (x - 1.1, 0.0, x - 0.5, 1.2)))

        # Join trim_n from its drains to the gate inverter's gates
        for device, y in ((pin_n, NMOS_Y + 0.5), (pin_p, VDD_ROW + 1.0)):
            sheet.via(cell, "Metal1", "Metal2", centre(device.strips[1]), y)
            pen.hwire("Metal2", centre(device.strips[1]), x + 1.3, y)
        pen.vwire("Metal2", x + 1.3, NMOS_Y + 0.5, VDD_ROW + 1.0)
        pen.rect("Metal1", gate_n.gate[0], gate_n.gate[1], gate_n.gate[2], 6.7)
        sheet.via(cell, "Metal1", "Metal2", gate_x + 0.54, 6.5)
        pen.hwire("Metal2", x + 1.3, gate_x + 0.54, 6.5)
        pen.rect("Metal1", gate_x - 0.6, gate_p.gate[1], gate_p.gate[2], gate_p.gate[3])
        sheet.stack(cell, "Metal1", "Metal3", gate_x - 0.4, gate_p.gate_y, size=0.4)
        pen.vwire("Metal3", gate_x - 0.4, 6.5, gate_p.gate_y)
        sheet.stack(cell, "Metal2", "Metal3", gate_x - 0.4, 6.5, size=0.4)

        # Take the switch gate from both drains to its Metal4 line
        line_x = gate_x + 0.95
        sheet.stack(cell, "Metal1", "Metal3", line_x, NMOS_Y + 0.5, size=0.4)
        sheet.stack(cell, "Metal1", "Metal3", line_x, VCM_ROW + 1.0, size=0.4)
        pen.vwire("Metal3", line_x, NMOS_Y + 0.5, GATE_TURN[bit])
        sheet.stack(cell, "Metal3", "Metal4", line_x, GATE_TURN[bit], size=0.4)
        pen.hwire("Metal4", GATE_X[bit], line_x, GATE_TURN[bit])
        pen.vwire("Metal4", GATE_X[bit], GATE_TURN[bit], 87.1)

    # Tie the sources to their rails
    for device in nmos_row:
        pen.extend([device.strips[0]], RAIL - 0.1)
    for device in vdd_row:
        pen.extend([device.strips[0]], VDD_RAIL + 0.1)
    oxide_over(pen, nmos_row)
    oxide_over(pen, vdd_row)
    oxide_over(pen, vcm_row)

    # VCM well for the gate inverters, tied to the VCM line
    pen.rect("NWell", vcm_row[0].left - 0.7, VCM_ROW - 0.7, vcm_row[-1].right + 1.0, VCM_LINE + 0.8)
    vcm_tap = pen.tap("ntap1", vcm_row[0].left - 0.4, VCM_LINE - 0.5, vcm_row[-1].right + 0.7, VCM_LINE + 0.5)
    pen.extend([device.strips[0] for device in vcm_row], vcm_tap[1] + 0.1)
    sheet.stack(cell, "Metal1", "Metal2", vcm_tap[0] + 0.4, VCM_LINE, size=0.4)
    pen.hwire("Metal2", VCM_X, vcm_tap[0] + 0.4, VCM_LINE)
    sheet.stack(cell, "Metal2", "Metal3", VCM_X, VCM_LINE, size=0.6)

    # Join the pull drains to their pins, TRIM1 and TRIM2 on Metal4 over the inverters
    drain = centre(pull0.strips[1])
    sheet.via(cell, "Metal1", "Metal2", drain, NMOS_Y + 0.5)
    pen.hwire("Metal2", drain, BIT_X[0] - 0.8, NMOS_Y + 0.5)
    sheet.stack(cell, "Metal2", "Metal3", BIT_X[0] - 0.8, NMOS_Y + 0.5, size=0.4)
    for device, y, bit in ((pull1, NMOS_Y + 0.5, 1), (pull2, VDD_ROW + 0.5, 2)):
        drain = centre(device.strips[1])
        sheet.stack(cell, "Metal1", "Metal4", drain, y, size=0.4)
        pen.hwire("Metal4", drain, BIT_X[bit] - 0.8, y)
        sheet.stack(cell, "Metal3", "Metal4", BIT_X[bit] - 0.8, y, size=0.4)

    # Run IBIAS to the gates of the pull feed
    sheet.stack(cell, "Metal1", "Metal3", pull2.gate[2] - 0.8, pull2.gate_y, size=0.4)
    pen.vwire("Metal3", pull2.gate[2] - 0.8, pull2.gate_y, IBIAS_LINE)
    sheet.stack(cell, "Metal2", "Metal3", pull2.gate[2] - 0.8, IBIAS_LINE, size=0.4)
    pen.hwire("Metal2", pull2.gate[2] - 0.8, IBIAS_X, IBIAS_LINE)
    sheet.stack(cell, "Metal2", "Metal3", IBIAS_X, IBIAS_LINE, size=0.6)
    return {f"TRIM{bit}": pin for bit, pin in enumerate(pins)}


def draw(sheet, labels=True):
    cell = sheet.cell("differentiator")
    pen = Pen(sheet, cell)
    ports = {}

    # Place C_D on the left, its plate reaching the left edge as VINT
    draw_capacitor(sheet, pen)
    ports["VINT"] = ("Metal5", (0.0, 98.0, 2.0, 102.0))

    # Place the amplifier to the right, INN level with the exit
    amplifier, amplifier_ports = ota_diff.draw(sheet, labels=False)
    sheet.place(cell, amplifier, AMP_X, AMP_Y)
    inner = {name: moved(box, AMP_X, AMP_Y) for name, (layer, box) in amplifier_ports.items()}

    # Run the summing node from the exit to INN, and down past C_FD to the switches
    sheet.stack(cell, "Metal2", "TopMetal1", *INN_STACK)
    inn = inner["INN"]
    pen.rect("Metal2", INN_STACK[0] - 0.3, inn[1], inn[2], inn[3])
    sheet.place(cell, sheet.device("cmim", w=f"{CFD_SIDE}u", l=f"{CFD_SIDE}u"), CFD_X, CFD_Y)
    pen.rect("TopMetal1", SUM_X[0], LOW_STACK[1] - 0.9, SUM_X[1], EXIT_Y[1])
    pen.rect("TopMetal1", SUM_X[0], CFD_Y + 1.0, CFD_X + 0.8, CFD_Y + CFD_SIDE - 1.0)
    sheet.stack(cell, "Metal2", "TopMetal1", *LOW_STACK)

    # Run VCM from INP down to the switch well, the gate inverters and the bottom edge
    inp = inner["INP"]
    pen.rect("Metal2", VCM_X - 0.3, inp[1], inp[2], inp[3])
    inp_y = (inp[1] + inp[3]) / 2
    sheet.stack(cell, "Metal2", "Metal3", VCM_X, inp_y, size=0.6)
    pen.rect("Metal3", VCM_X - 0.3, 0.0, VCM_X + 0.3, inp_y + 0.3)
    ports["VCM"] = ("Metal3", (VCM_X - 0.3, 0.0, VCM_X + 0.3, 1.2))

    # Draw the resistors, the switches and the trim logic
    heads = draw_resistors(sheet, pen)
    draw_switches(sheet, pen, heads)
    ports.update(draw_trim_logic(sheet, pen))

    # Take C_FD's bottom plate to the right edge as OUT, and xrf's far end up to it
    pen.rect("Metal5", CFD_X + CFD_SIDE, OUT_Y[0], WIDTH, OUT_Y[1])
    out_x, out_y = midpoint(heads["xrf"][0])
    sheet.stack(cell, "Metal1", "Metal3", out_x, out_y, size=0.6)
    pen.rect("Metal3", out_x - 0.3, out_y - 0.3, out_x + 0.3, sum(OUT_Y) / 2)
    sheet.stack(cell, "Metal3", "Metal5", out_x, sum(OUT_Y) / 2, 2, 2)
    ports["OUT"] = ("Metal5", (WIDTH - 2.0, OUT_Y[0], WIDTH, OUT_Y[1]))

    # Bring the supplies and IBIAS from the amplifier down to the trim logic
    vss, vdd = inner["VSS"], inner["VDD"]
    for x, top in ((VSS_RISER, (vss[1] + vss[3]) / 2), (VDD_RISER, (vdd[1] + vdd[3]) / 2)):
        bottom = RAIL / 2 if x == VSS_RISER else VDD_RAIL + RAIL / 2
        pen.rect("Metal3", x - 0.5, bottom - 0.5, x + 0.5, top + 0.5)
        for y in (bottom, top):
            sheet.stack(cell, "Metal2", "Metal3", x, y, 2, 2)
    ibias = inner["IBIAS"]
    pen.rect("Metal3", ibias[0], 0.0, ibias[2], ibias[3])
    ports["IBIAS"] = ("Metal3", (ibias[0], 0.0, ibias[2], 1.2))
    ports["AMP"] = ("Metal3", inner["OUT"])
    ports["VDD"] = ("Metal2", (WIDTH - 2.0, vdd[1], WIDTH, vdd[3]))
    ports["VSS"] = ("Metal2", (WIDTH - 2.0, vss[1], WIDTH, vss[3]))

    # Label the ports
    sheet.label(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    run(draw, "differentiator")
