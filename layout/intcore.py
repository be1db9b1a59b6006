# Integrator core layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ota_int  # noqa: E402
import reset  # noqa: E402
from draw import centre, run  # noqa: E402

CF_SIDE = 25.8      # the cmim unit that C_D uses ten times
GAP = 38.0          # between the amplifier and the reset block, room for C_F and the IN route
IN_TRACK = 119.0    # IN riser between the amplifier and C_F
VDD_TRACK = 151.0   # VDD riser between C_F and the reset block
VINT_TRACK = 136.0  # VINT strip up from C_F's bottom plate


def moved(box, dx, dy):
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


def draw(sheet):
    cell = sheet.cell("intcore")

    # Place the amplifier at the origin and the reset block to its right, rails aligned
    amplifier, amplifier_ports = ota_int.draw(sheet, labels=False)
    sheet.place(cell, amplifier, 0, 0)
    amplifier_width = amplifier.dbbox().right
    reset_x = amplifier_width + GAP
    branch, branch_ports = reset.draw(sheet, labels=False)
    sheet.place(cell, branch, reset_x, 0)
    ports = {name: (layer, box) for name, (layer, box) in amplifier_ports.items()}
    branch_ports = {name: (layer, moved(box, reset_x, 0)) for name, (layer, box) in branch_ports.items()}

    # Place C_F level with the inverting input, top plate on IN
    inn = amplifier_ports["INN"][1]
    inn_y = (inn[1] + inn[3]) / 2
    cap_x, cap_y = IN_TRACK + 4.0, inn_y - CF_SIDE / 2
    sheet.place(cell, sheet.device("cmim", w=f"{CF_SIDE}u", l=f"{CF_SIDE}u"), cap_x, cap_y)

    # Take the top plate out to the left on TopMetal1 and down to Metal3 beside the amplifier
    sheet.rect(cell, "TopMetal1", IN_TRACK - 0.82, inn_y - 1.6, cap_x + 1.0, inn_y + 1.6)
    sheet.stack(cell, "Metal3", "TopMetal1", IN_TRACK, inn_y, 2, 2)
    sheet.rect(cell, "Metal3", inn[0], inn[1], IN_TRACK + 0.5, inn[3])

    # Run IN down to the reset devices on Metal3, then across to the reset block's port
    target = branch_ports["IN"][1]
    in_y = (target[1] + target[3]) / 2
    sheet.rect(cell, "Metal3", IN_TRACK - 0.5, in_y - 0.5, IN_TRACK + 0.5, inn_y + 0.5)
    sheet.rect(cell, "Metal3", IN_TRACK - 0.5, in_y - 0.5, target[2], in_y + 0.5)
    sheet.stack(cell, "Metal2", "Metal3", centre(target), in_y, 2, 2)
    ports["IN"] = ("Metal3", (IN_TRACK - 0.5, inn_y - 0.5, IN_TRACK + 0.5, inn_y + 0.5))

    # Bring the bottom plate up as VINT on Metal5, away from every IN route
    top = branch_ports["VDD"][1][3]
    sheet.rect(cell, "Metal5", VINT_TRACK - 1.0, cap_y + CF_SIDE, VINT_TRACK + 1.0, top)
    ports["VINT"] = ("Metal5", (VINT_TRACK - 1.0, top - 2.0, VINT_TRACK + 1.0, top))

    # Join the rails: VSS along the bottom, VDD up a Metal3 riser to the reset block's rail
    low = amplifier_ports["VSS"][1]
    sheet.rect(cell, "Metal2", low[2] - 1.0, low[1], reset_x + 1.0, low[3])
    high = amplifier_ports["VDD"][1]
    sheet.rect(cell, "Metal2", high[2] - 1.0, high[1], VDD_TRACK + 1.0, high[3])
    rail = branch_ports["VDD"][1]
    sheet.rect(cell, "Metal2", VDD_TRACK - 1.0, rail[1], reset_x + 1.0, rail[3])
    sheet.rect(cell, "Metal3", VDD_TRACK - 1.0, high[1], VDD_TRACK + 1.0, rail[3])
    for y in ((high[1] + high[3]) / 2, (rail[1] + rail[3]) / 2):
        sheet.stack(cell, "Metal2", "Metal3", VDD_TRACK, y, 2, 2)

    # Label the ports where the leaves bring them out
    ports["AMP"] = amplifier_ports["OUT"]
    ports["VCMF"] = amplifier_ports["INP"]
    ports["IB_INT"] = amplifier_ports["IBIAS"]
    ports["SENSE"] = branch_ports["VINT"]
    ports["IB_RST"] = branch_ports["IBIAS"]
    for name in ("VCM", "VREFL", "VREFH"):
        ports[name] = branch_ports[name]
    for name in ("INN", "INP", "OUT", "IBIAS"):
        ports.pop(name)
    for name, (layer, box) in ports.items():
        sheet.pin(cell, layer, name, *box)
    return cell, ports


if __name__ == "__main__":
    run(draw, "intcore")
