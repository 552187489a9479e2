# Delay line layout
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "m1_label": (68, 5), "m2_label": (69, 5),
}

# Stage pitch and rows, in nm
STAGE_WIDTH = 20000
INPUT_WIDTH = STAGE_WIDTH // 2
DUMMY_WIDTH = 6400
NMOS_Y = 850
GATE_Y = 3970
PMOS_Y = 4300
CAP_Y = 13800
SWITCH_TOP = 18200
BANK_Y = 19500
VSS_RAIL = (0, 700)
VDD_RAIL = (10800, 11450)
VCTRL_RAIL = (11700, 12000)
BAND_RAILS = [(12200, 12500), (12700, 13000), (13200, 13500)]
UPPER_VSS_RAIL = (18800, 19450)

# MIM bank, relative to its lower left corner
UNIT = 3150
CAPM_ENCLOSURE = 140
VIA2_STRIP = 460  # room below a capm for a via2, clear of Magic's grown via2
PLATE_GAP = 1400  # metal 3 of another net to capm, 1.34 um in Magic
COLUMNS = [140, 140 + UNIT + CAPM_ENCLOSURE + PLATE_GAP]
STACK = (1715, 300)  # top-plate stack down to the stage node, in the empty slot
B2_TAB = 500  # lets the 4-unit plate reach its switch beside the 2-unit plate

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pack(start, end, size, space):
    count = max(1, (end - start + space) // (size + space))
    total = count * size + (count - 1) * space
    first = start + (end - start - total) // 10 * 5
    return [first + index * (size + space) for index in range(count)]


def cut_array(cell, layer, x0, y0, x1, y1, size, space):
    for x in pack(x0, x1, size, space):
        for y in pack(y0, y1, size, space):
            box(cell, layer, x, y, x + size, y + size)


# Contacts and vias, each with its own enclosures

# cut half-size, then the metal below and above it as (layer, half-width, half-height)
VIAS = {
    "via": (75, ("m1", 130, 160), ("m2", 130, 160)),
    "via2": (100, ("m2", 140, 185), ("m3", 165, 165)),
    "via3": (100, ("m3", 160, 190), ("m4", 165, 165)),
}


def via(cell, name, x, y):
    half, *metals = VIAS[name]
    box(cell, name, x - half, y - half, x + half, y + half)
    for layer, half_width, half_height in metals:
        box(cell, layer, x - half_width, y - half_height, x + half_width, y + half_height)


def mcon(cell, x, y):
    box(cell, "mcon", x - 85, y - 85, x + 85, y + 85)
    box(cell, "m1", x - 145, y - 115, x + 145, y + 115)


def poly_contact(cell, x, y):
    box(cell, "licon", x - 85, y - 85, x + 85, y + 85)
    box(cell, "poly", x - 165, y - 165, x + 165, y + 165)
    box(cell, "npc", x - 185, y - 185, x + 185, y + 185)
    box(cell, "li", x - 170, y - 85, x + 170, y + 85)
    mcon(cell, x, y)


def sd_column(cell, x, y0, y1, metal=True):
    """Licons and li over one source or drain, with a metal 1 strip on top; returns (li, m1) y spans."""
    licons = pack(y0 + 60, y1 - 60, 170, 170)
    for y in licons:
        box(cell, "licon", x - 85, y, x + 85, y + 170)
    li = (y0 - 20, y1 + 20)
    box(cell, "li", x - 85, li[0], x + 85, li[1])
    if not metal:
        return li, None
    mcons = pack(y0 + 60, y1 - 60, 170, 190)
    for y in mcons:
        box(cell, "mcon", x - 85, y, x + 85, y + 170)
    m1 = (mcons[0] - 60, mcons[-1] + 230)
    box(cell, "m1", x - 115, m1[0], x + 115, m1[1])
    return li, m1


def mos(cell, x0, y0, width, length, fingers):
    """Diffusion and gates of a transistor with vertical fingers; returns column and gate x positions."""
    span = 290 * (fingers + 1) + length * fingers
    box(cell, "diff", x0, y0, x0 + span, y0 + width)
    columns = [x0 + 145 + index * (290 + length) for index in range(fingers + 1)]
    gates = [x0 + 290 + index * (290 + length) for index in range(fingers)]
    for gate in gates:
        box(cell, "poly", gate, y0 - 130, gate + length, y0 + width + 130)
    return columns, gates


def tap_strip(cell, width, y0):
    box(cell, "tap", 180, y0, width - 180, y0 + 410)
    cut_array(cell, "licon", 280, y0 + 120, width - 280, y0 + 290, 170, 170)
    box(cell, "li", 0, y0 + 40, width, y0 + 370)
    cut_array(cell, "mcon", 280, y0 + 120, width - 280, y0 + 290, 170, 190)


def rails(cell, width):
    """Supply and control rails, taps, wells and implants across one cell."""
    for low, high in [VSS_RAIL, VDD_RAIL, VCTRL_RAIL, *BAND_RAILS, UPPER_VSS_RAIL]:
        box(cell, "m1", 0, low, width, high)
    tap_strip(cell, width, 150)
    tap_strip(cell, width, 10895)
    tap_strip(cell, width, 18900)
    box(cell, "nwell", 0, 4000, width, 11485)
    box(cell, "psdm", 0, 0, width, 700)
    box(cell, "nsdm", 0, 700, width, 3990)
    box(cell, "psdm", 0, 3990, width, 10760)
    box(cell, "nsdm", 0, 10760, width, 18770)
    box(cell, "psdm", 0, 18770, width, BANK_Y)
    box(cell, "npc", 0, GATE_Y - 185, width, GATE_Y + 185)


# Devices

def inverter(cell, x0, n_width, p_width, fingers):
    """NMOS and PMOS with a common gate contact on the gate track; returns the drain x."""
    n_columns, gates = mos(cell, x0, NMOS_Y, n_width // fingers, 150, fingers)
    mos(cell, x0, PMOS_Y, p_width // fingers, 150, fingers)
    for gate in gates:
        box(cell, "poly", gate, NMOS_Y, gate + 150, PMOS_Y)

    # Put the gate contact over the left source, clear of the drain li
    contact = n_columns[0]
    poly_contact(cell, contact, GATE_Y)
    box(cell, "poly", contact - 165, GATE_Y - 165, gates[-1] + 150, GATE_Y + 165)

    # Tie sources to the rails and join the drains
    for index, x in enumerate(n_columns):
        n_li, n_m1 = sd_column(cell, x, NMOS_Y, NMOS_Y + n_width // fingers)
        p_li, p_m1 = sd_column(cell, x, PMOS_Y, PMOS_Y + p_width // fingers)
        if index % 2 == 0:
            box(cell, "li", x - 85, 400, x + 85, n_li[1])
            box(cell, "m1", x - 115, VSS_RAIL[1] - 100, x + 115, n_m1[1])
            box(cell, "li", x - 85, p_li[0], x + 85, 11000)
            box(cell, "m1", x - 115, p_m1[0], x + 115, VDD_RAIL[0] + 100)
        else:
            box(cell, "m1", x - 115, n_m1[0], x + 115, p_m1[1])
    return n_columns[1]


def switch(cell, x0, width, band, drain_right):
    """Bank switch under its plate, gate on a band rail; returns the via point for the bank net."""
    (left, right), (gate,) = mos(cell, x0, SWITCH_TOP - width, width, 150, 1)
    source, drain = (left, right) if drain_right else (right, left)
    li, m1 = sd_column(cell, source, SWITCH_TOP - width, SWITCH_TOP)
    box(cell, "li", source - 85, li[0], source + 85, 19000)
    box(cell, "m1", source - 115, m1[0], source + 115, UPPER_VSS_RAIL[0] + 100)
    _, m1 = sd_column(cell, drain, SWITCH_TOP - width, SWITCH_TOP)
    via(cell, "via", drain, m1[1] - 160)

    rail = sum(BAND_RAILS[band]) // 2
    box(cell, "poly", gate, rail, gate + 150, SWITCH_TOP - width)
    poly_contact(cell, gate + 75, rail)
    return drain, m1[1] - 160


def nmos_cap(cell, x0, width, fingers):
    """NMOS capacitor with source and drain on vctrl and a gate bar on top; returns the bar's y."""
    columns, gates = mos(cell, x0, CAP_Y, width, 1000, fingers)
    for x in columns:
        li, _ = sd_column(cell, x, CAP_Y, CAP_Y + width, metal=False)
        box(cell, "li", x - 85, sum(VCTRL_RAIL) // 2 - 85, x + 85, li[1])
        box(cell, "mcon", x - 85, sum(VCTRL_RAIL) // 2 - 85, x + 85, sum(VCTRL_RAIL) // 2 + 85)

    # Gate bar 0.11 um above the diffusion keeps its licons 0.19 um off it
    bar = CAP_Y + width + 275
    left, right = gates[0], gates[-1] + 1000
    box(cell, "poly", left, bar - 165, right, bar + 165)
    for gate in gates:
        box(cell, "poly", gate, CAP_Y + width, gate + 1000, bar)
    licons = pack(left + 80, right - 80, 170, 170)
    for x in licons:
        box(cell, "licon", x, bar - 85, x + 170, bar + 85)
    box(cell, "npc", licons[0] - 100, bar - 185, licons[-1] + 270, bar + 185)
    box(cell, "li", licons[0] - 80, bar - 85, licons[-1] + 250, bar + 85)
    mcons = pack(licons[0], licons[-1] + 170, 170, 190)
    for x in mcons:
        box(cell, "mcon", x, bar - 85, x + 170, bar + 85)
    box(cell, "m1", mcons[0] - 60, bar - 115, mcons[-1] + 230, bar + 115)
    return bar


def mim_unit(cell, x, y):
    """One 3.15 um MIM unit: capm and a small via3 cluster with its metal 4 at the centre."""
    box(cell, "capm", x, y, x + UNIT, y + UNIT)

    # Keep metal 4 off the rest of the capm: Magic counts it as coupling to the bottom plate
    center_x, center_y = x + UNIT // 2, y + UNIT // 2
    cut_array(cell, "via3", center_x - 300, center_y - 300, center_x + 300, center_y + 300, 200, 200)
    box(cell, "m4", center_x - 365, center_y - 365, center_x + 365, center_y + 365)


def bank(cell, x0, y0, b0_x, b1_x):
    """Seven units as plates of 1, 2 and 4 on a 2 x 4 grid, the empty slot holding the top-plate stack.

    Returns the via2 points of the three plates and of the stack, in cell coordinates."""
    row_low = [VIA2_STRIP, VIA2_STRIP + UNIT + 840]
    b2_bottom = row_low[1] + UNIT + PLATE_GAP
    row_high = [b2_bottom + VIA2_STRIP, b2_bottom + VIA2_STRIP + UNIT + 840]
    left, right = COLUMNS

    # Plates: b0 alone above the stack, b1 in the right column, b2 over both
    plates = [
        (left - 140, row_low[1] - VIA2_STRIP, left + UNIT + 140, row_low[1] + UNIT + 140),
        (right - 140, 0, right + UNIT + 140, row_low[1] + UNIT + 140),
        (left - 140, b2_bottom, right + UNIT + 140 + B2_TAB, row_high[1] + UNIT + 140),
    ]
    for plate in plates:
        box(cell, "m3", x0 + plate[0], y0 + plate[1], x0 + plate[2], y0 + plate[3])
    units = [(left, row_low[1]), (right, row_low[0]), (right, row_low[1])]
    units += [(column, row) for row in row_high for column in COLUMNS]
    for x, y in units:
        mim_unit(cell, x0 + x, y0 + y)

    # Join the top plates on metal 4
    centers = [column + UNIT // 2 for column in COLUMNS]
    top = row_high[1] + UNIT // 2
    box(cell, "m4", x0 + centers[0] - 150, y0 + STACK[1], x0 + centers[0] + 150, y0 + top)
    box(cell, "m4", x0 + centers[1] - 150, y0 + row_low[0] + UNIT // 2, x0 + centers[1] + 150, y0 + top)
    middle = row_low[1] + UNIT // 2
    box(cell, "m4", x0 + centers[0], y0 + middle - 150, x0 + centers[1], y0 + middle + 150)

    # Drop the top plate to metal 2 in the empty slot
    stack = (x0 + STACK[0], y0 + STACK[1])
    box(cell, "m3", stack[0] - 250, stack[1] - 250, stack[0] + 250, stack[1] + 250)
    via(cell, "via3", *stack)
    via(cell, "via2", *stack)

    # Bottom-plate vias in the strips below the capms
    b0 = (b0_x, y0 + plates[0][1] + 165)
    b1 = (b1_x, y0 + 165)
    b2 = (x0 + plates[2][2] - 165, y0 + b2_bottom + 165)
    for point in (b0, b1, b2):
        via(cell, "via2", *point)
    return b0, b1, b2, stack


def half_stage(cell, offset, cap_width, cap_fingers):
    """Tuning loads of one node: NMOS capacitor, three switches and the MIM bank above; returns the riser x."""
    bank_x = offset + 870
    riser = bank_x + STACK[0]

    # Place each switch drain under its plate's via2
    cap_x = offset + 1480
    cap_end = cap_x + 290 * (cap_fingers + 1) + 1000 * cap_fingers
    b1_min = bank_x + COLUMNS[1] + 25  # via2 0.065 um inside the b1 plate
    b2_x = bank_x + COLUMNS[1] + UNIT + 140 + B2_TAB - 165
    drains = [switch(cell, offset + 450, 1100, 0, True),
              switch(cell, max(cap_end + 300, b1_min - 585), 2200, 1, True),
              switch(cell, b2_x - 145, 4400, 2, False)]
    bar = nmos_cap(cell, cap_x, cap_width, cap_fingers)

    # Run the bank nets and the node up on metal 2
    plates = bank(cell, bank_x, BANK_Y, drains[0][0], drains[1][0])
    for (x, low), (_, high) in zip(drains, plates):
        box(cell, "m2", x - 70, low, x + 70, high)
    stack = plates[3]
    box(cell, "m2", riser - 70, GATE_Y, riser + 70, stack[1])
    via(cell, "via", riser, GATE_Y)
    via(cell, "via", riser, bar)
    return riser


def stage():
    cell = layout.create_cell("dline_stage")
    rails(cell, STAGE_WIDTH)

    # First inverter drives mid, second drives out along the gate track
    mid = inverter(cell, 400, 2990, 7000, 2)
    out = inverter(cell, 3200, 5500, 12650, 2)
    box(cell, "m1", 0, GATE_Y - 115, 690, GATE_Y + 115)
    box(cell, "m1", mid - 115, GATE_Y - 115, 3490, GATE_Y + 115)
    box(cell, "m1", out - 115, GATE_Y - 115, STAGE_WIDTH, GATE_Y + 115)

    # Loads: mid on the left half, out on the right, a vss strap between them
    half_stage(cell, 0, 4180, 2)
    tap = half_stage(cell, STAGE_WIDTH // 2, 4400, 4)
    box(cell, "m2", tap - 70, 0, tap + 70, GATE_Y)
    strap = STAGE_WIDTH // 2 + 180
    box(cell, "m2", strap - 150, 0, strap + 150, UPPER_VSS_RAIL[1])
    via(cell, "via", strap, sum(VSS_RAIL) // 2)
    via(cell, "via", strap, sum(UPPER_VSS_RAIL) // 2)
    return cell, tap


def line_input():
    """Tap 0 loads: a tap's NMOS capacitor and bank on the input track."""
    cell = layout.create_cell("dline_input")
    rails(cell, INPUT_WIDTH)
    box(cell, "m1", 0, GATE_Y - 115, INPUT_WIDTH, GATE_Y + 115)
    node = half_stage(cell, 0, 4400, 4)
    box(cell, "m2", node - 70, 0, node + 70, GATE_Y)
    return cell, node


def dummy():
    """Tap 8 load: a stage's first inverter, and an NMOS capacitor of tap 0's size on its output."""
    cell = layout.create_cell("dline_dummy")
    rails(cell, DUMMY_WIDTH)
    drain = inverter(cell, 400, 2990, 7000, 2)
    box(cell, "m1", 0, GATE_Y - 115, 690, GATE_Y + 115)
    bar = nmos_cap(cell, 400, 4400, 4)
    via(cell, "via", drain, GATE_Y)
    via(cell, "via", drain, bar)
    box(cell, "m2", drain - 70, GATE_Y, drain + 70, bar)
    return cell


def label(cell, layer, text, x, y):
    cell.shapes(LAYER[layer]).insert(db.Text(text, x, y))


def main(path):
    top = layout.create_cell("dline")
    start, _ = line_input()
    top.insert(db.CellInstArray(start.cell_index(), db.Trans(0, 0)))
    other, tap = stage()
    for index in range(8):
        x = INPUT_WIDTH + index * STAGE_WIDTH
        top.insert(db.CellInstArray(other.cell_index(), db.Trans(x, 0)))
        label(top, "m2_label", f"tap{index + 1}", x + tap, 300)
    top.insert(db.CellInstArray(dummy().cell_index(), db.Trans(INPUT_WIDTH + 8 * STAGE_WIDTH, 0)))

    # Label the ports at the left end
    for text, y in [("in", GATE_Y), ("vss", 350), ("vdd", 11125), ("vctrl", 11850),
                    ("band0", 12350), ("band1", 12850), ("band2", 13350)]:
        label(top, "m1_label", text, 100, y)
    layout.write(path)
    box_um = top.dbbox()
    print(f"dline: {box_um.width():.2f} x {box_um.height():.2f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1])
