"""Draws bocrin_column_far, the farthest column of the Bocrin array, for sky130A."""

import argparse
import pathlib

import gdstk

# sky130 layers (drawing, label and pin purposes)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
POLY = (66, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

CUT = 0.17
VIA_CUT = 0.15

# bitcell pitch, and the tap rows at both ends of the array
CELL_WIDTH = 6.62
CELL_HEIGHT = 1.085
TAP_HEIGHT = 1.42
ROWS = 16

# the two VGND met1 lines, joined in the upper tap row
VGND_LEFT = 1.30
VGND_RIGHT = 5.15


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size=CUT):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def poly_contact(cell, x, y, pad="y", land="y"):
    """Poly contact at (x, y) with its pad, NPC and li landing, each long in the direction given."""
    cut(cell, LICON, x, y)
    ex, ey = (0.08, 0.05) if pad == "x" else (0.05, 0.08)
    box(cell, POLY, x - 0.085 - ex, y - 0.085 - ey, x + 0.085 + ex, y + 0.085 + ey)
    box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    if land == "x":
        box(cell, LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    else:
        box(cell, LI, x - 0.085, y - 0.17, x + 0.085, y + 0.17)


def via_stack(cell, x, y, mcon=True):
    """mcon and via1 on one spot, with met1 sized for both."""
    if mcon:
        cut(cell, MCON, x, y)
    box(cell, MET1, x - 0.13, y - 0.165, x + 0.13, y + 0.165)
    cut(cell, VIA, x, y, VIA_CUT)
    box(cell, MET2, x - 0.165, y - 0.13, x + 0.165, y + 0.13)


def bitcell():
    """One 8T cell between a bitline contact row (y = 0) and a VGND contact row (y = CELL_HEIGHT).

    Neighbours above and below are mirror images, so each contact row is drawn whole and shared.
    The two latch halves are mirror images about x = 2.515; only the cross-coupling differs,
    because the two wires must cross: q reaches the right gate in li below the drain row, and the
    left gate reaches up to the qb drain row.
    """
    cell = gdstk.Cell("bocrin_bitcell")
    h = CELL_HEIGHT
    axis = 2.515

    def mirror(x):
        return 2 * axis - x

    # wells and implants
    box(cell, NWELL, 1.355, 0, 3.675, h)
    box(cell, PSDM, 1.41, 0, 2.08, h)
    box(cell, PSDM, 2.95, 0, 3.62, h)
    box(cell, NSDM, 0, 0, 1.41, h)
    box(cell, NSDM, 3.62, 0, CELL_WIDTH, h)

    # latch halves: access and pull-down strip, pull-up strip
    for side in (1, -1):
        def at(x):
            return x if side == 1 else mirror(x)

        # access and pull-down share a strip, 0.42 wide under WL and 0.64 under the pull-down gate
        # (W of bocrin_bitcell.spice), with the step on the outer edge where the WL contact sits.
        # The step is as close to the pull-down gate as the 0.25 diffusion overhang allows, to
        # keep the q node small for its junction leakage in sleep.
        box(cell, DIFF, at(0.595), -0.125, at(1.015), 0.545)
        box(cell, DIFF, at(0.375), 0.545, at(1.015), h + 0.125)
        # pull-up, 0.42 wide under a 0.5 gate
        box(cell, DIFF, at(1.535), -0.125, at(1.955), 0.915)

        # access gate (WL) and its contact
        box(cell, POLY, at(0.185), 0.14, at(1.145), 0.29)
        poly_contact(cell, at(0.32), 0.27)
        via_stack(cell, at(0.32), 0.27)
        box(cell, NPC, at(0.135), 0, at(0.505), 0.485)

        # pull-down gate, riser and pull-up gate
        box(cell, POLY, at(0.245), 0.795, at(1.24), 0.945)
        box(cell, POLY, at(1.09), 0.5, at(1.24), 0.945)
        box(cell, POLY, at(1.09), 0.5, at(1.405), 0.65)

        # bitline, drain and ground contacts
        cut(cell, LICON, at(0.805), 0)
        cut(cell, LICON, at(0.805), 0.655)
        cut(cell, LICON, at(0.695), h)
        cut(cell, LICON, at(1.745), 0)
        cut(cell, LICON, at(1.745), 0.79)
        box(cell, LI, at(0.635), -0.085, at(0.975), 0.085)
        cut(cell, MCON, at(0.805), 0)
        box(cell, LI, at(0.64), 0.57, at(0.97), 0.74)

    # pull-up gates with the cross-coupling pads
    box(cell, POLY, 1.405, 0.15, 2.41, 0.65)
    box(cell, POLY, 2.62, 0.15, mirror(1.405), 0.65)
    poly_contact(cell, 2.275, 0.79, land="x")
    poly_contact(cell, 2.755, 0.34, land="x")
    box(cell, NPC, 2.09, 0.155, 2.94, h)

    # q: left drains, then down and across to the right gate
    box(cell, LI, 0.64, 0.57, 1.83, 0.74)
    box(cell, LI, 1.58, 0.705, 1.91, 0.875)
    box(cell, LI, 1.66, 0.255, 1.83, 0.875)
    box(cell, LI, 1.66, 0.255, 2.92, 0.425)
    # qb: right drains across to the left gate pad
    box(cell, LI, 2.11, 0.705, 3.45, 0.875)
    box(cell, LI, 3.12, 0.57, 4.39, 0.74)

    # supply rows
    # The VGND row is split into two li bars, each with its own met1 line, because it must stay
    # clear of the pull-up drain contacts that the short cell brings within li spacing.
    box(cell, LI, 1.58, -0.085, 3.45, 0.085)
    cut(cell, MCON, axis, 0)
    for x0, x1, x in ((0.53, 1.385, VGND_LEFT), (4.17, 5.94, VGND_RIGHT)):
        box(cell, LI, x0, h - 0.085, x1, h + 0.085)
        cut(cell, MCON, x, h)

    # read stack, 0.84 wide: WRL gate next to the BRL row, q gate shared with the right pull-down
    box(cell, DIFF, 5.185, -0.125, 6.025, h + 0.125)
    box(cell, POLY, 3.79, 0.795, 6.155, 0.945)
    box(cell, POLY, 5.055, 0.14, 6.435, 0.29)
    poly_contact(cell, 6.30, 0.30)
    box(cell, NPC, 6.115, 0, 6.485, 0.485)
    for x in (5.435, 5.775):
        cut(cell, LICON, x, 0)
        cut(cell, LICON, x, h)
    box(cell, LI, 5.27, -0.085, 5.94, 0.085)
    cut(cell, MCON, 5.605, 0)
    cut(cell, MCON, 6.30, 0.30)
    box(cell, MET1, 6.17, 0.135, 6.43, 0.835)
    cut(cell, VIA, 6.30, 0.67, VIA_CUT)

    # vertical met1: BL, VGND, VDD, VSS, BLB, VGND, BRL
    for x in (0.805, VGND_LEFT, axis, mirror(1.745), mirror(0.805), VGND_RIGHT, 5.605):
        box(cell, MET1, x - 0.115, -0.145, x + 0.115, h + 0.145)

    # horizontal met2: WL and WRL
    box(cell, MET2, 0, 0.14, CELL_WIDTH, 0.40)
    box(cell, MET2, 0, 0.54, CELL_WIDTH, 0.80)
    return cell


def label(cell, layer, text, x0, y0, x1, y1):
    """Pin shape and text for a port on met1 or met2."""
    box(cell, PIN[layer], x0, y0, x1, y1)
    for purpose in (LABEL[layer], PIN[layer]):
        cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=purpose[0], texttype=purpose[1]))


def tap_row():
    """Substrate and well taps next to a bitline contact row at y = 0, placed at both array ends."""
    cell = gdstk.Cell("bocrin_column_taps")

    # implants over the diffusion ends of the array
    box(cell, NSDM, 0, 0, 1.41, 0.26)
    box(cell, NSDM, 3.62, 0, CELL_WIDTH, 0.26)
    box(cell, PSDM, 1.41, 0, 2.08, 0.26)
    box(cell, PSDM, 2.95, 0, 3.62, 0.26)

    # ptaps on both sides of the well, tied by one li strip to VSS
    box(cell, PSDM, 0, 0.26, 1.03, 0.93)
    box(cell, PSDM, 4.0, 0.26, CELL_WIDTH, 0.93)
    box(cell, TAP, 0.25, 0.395, 0.905, 0.805)
    box(cell, TAP, 4.125, 0.395, 6.37, 0.805)
    for x in (0.42, 0.76, 4.30, 4.64, 4.98, 5.32, 5.66, 6.00):
        cut(cell, LICON, x, 0.60)
    box(cell, LI, 0.25, 0.515, 6.165, 0.685)
    cut(cell, MCON, 3.285, 0.60)

    # ntap in the well to VDD
    box(cell, NWELL, 1.355, 0, 3.675, 1.325)
    box(cell, NSDM, 1.03, 0.26, 4.0, 1.27)
    box(cell, TAP, 1.535, 0.395, 3.495, 1.145)
    for x in (2.175, 2.515, 2.855):
        cut(cell, LICON, x, 0.94)
    box(cell, LI, 2.01, 0.855, 3.02, 1.025)
    cut(cell, MCON, 2.515, 0.94)

    for x in (VGND_LEFT, 2.515, 3.285, VGND_RIGHT):
        box(cell, MET1, x - 0.115, 0, x + 0.115, TAP_HEIGHT)
    return cell


def strip(cell, x, top, width, items):
    """Vertical diffusion strip centred on x, from y = top downwards, with contact rows and gates.

    items: ("c", name) contact row, ("g", length, name) gate, ("d", length) bare diffusion.
    Returns the centre y of each contact row and the (bottom, top) of each gate.
    """
    rows, gates = {}, {}
    y = top - 0.06
    previous = None
    for item in items:
        if item[0] == "c":
            if previous == "g":
                y -= 0.055
            rows[item[1]] = y - 0.085
            y -= CUT
        elif item[0] == "g":
            if previous == "c":
                y -= 0.055
            elif previous == "g":
                y -= 0.28
            gates[item[2]] = (y - item[1], y)
            y -= item[1]
        else:
            y -= item[1]
        previous = item[0]
    bottom = y - 0.06 if previous == "c" else y - 0.25
    box(cell, DIFF, x - width / 2, bottom, x + width / 2, top)
    count = max(1, int((width - 0.12 - CUT) / 0.34 + 1e-9) + 1)
    for row in rows.values():
        for k in range(count):
            cut(cell, LICON, x + (k - (count - 1) / 2) * 0.34, row)
    return rows, gates


def contact_bar(cell, x, y, width):
    """li over a contact row of a strip of this width."""
    count = max(1, int((width - 0.12 - CUT) / 0.34 + 1e-9) + 1)
    half = max(0.17, (count - 1) * 0.17 + 0.165)
    box(cell, LI, x - half, y - 0.085, x + half, y + 0.085)


def periphery():
    """Precharges, keeper, sense inverter and write drivers below the lower tap row (y = 0 here).

    Returns the cell, its bottom edge and the y of its met2 lines. The periphery runs its own
    supply rails in met2 (VDD, VSS) beside the control lines PRE_N, RPRE_N and WEN, all across the
    full width so that columns abut.
    """
    cell = gdstk.Cell("bocrin_column_periphery")
    w = CELL_WIDTH

    # PMOS well, joined to the tap row's well
    box(cell, NWELL, 1.355, -0.465, 3.675, 0.095)
    box(cell, NWELL, 0, -3.275, w, -0.465)

    # Widths and lengths below are those of bocrin_column.spice.

    # bitline precharges (PRE_N) and the read bitline strip: precharge (RPRE_N), keeper tail (gate
    # on VSS, L = 1.0) and keeper (SO), BRL contacted at both ends
    top = -0.665
    pre = {}
    for name, x in (("BL", 0.805), ("BLB", 4.225)):
        pre[name] = strip(cell, x, top, 0.42, [("c", name), ("g", 0.15, "PRE_N"), ("c", "VDD")])
        box(cell, PSDM, x - 0.335, top - 0.845, x + 0.335, top + 0.125)
    rows, gates = strip(cell, 5.605, top, 0.42, [
        ("c", "BRL"), ("g", 0.15, "RPRE_N"), ("c", "VDD"), ("g", 1.0, "VSS"), ("d", 0.28),
        ("g", 0.15, "SO"), ("c", "BRL_LOW")])
    box(cell, PSDM, 5.27, -3.22, 5.94, top + 0.125)
    y_source = rows["VDD"]

    # PRE_N gate across both bitline precharges, contacted left of the VDD track
    low, high = pre["BL"][1]["PRE_N"]
    box(cell, POLY, 0.465, low, 4.565, high)
    poly_contact(cell, 2.13, pre["BL"][0]["BL"])
    via_stack(cell, 2.13, pre["BL"][0]["BL"])

    # RPRE_N gate with its contact outside the strip, down to its own met2 track
    low, high = gates["RPRE_N"]
    box(cell, POLY, 5.265, low, 6.435, high)
    y_rpre = -0.97
    poly_contact(cell, 6.30, y_rpre, pad="x")
    cut(cell, MCON, 6.30, y_rpre)
    box(cell, MET1, 6.17, -1.555, 6.43, y_rpre + 0.165)
    y_rpre_line = -1.39
    cut(cell, VIA, 6.30, y_rpre_line, VIA_CUT)

    # keeper tail gate to VSS
    low, high = gates["VSS"]
    box(cell, POLY, 5.265, low, 6.435, high)
    y_vss_top = -1.88
    cut(cell, LICON, 6.30, y_vss_top)
    box(cell, NPC, 6.115, y_vss_top - 0.185, 6.485, y_vss_top + 0.185)
    box(cell, LI, 6.215, y_vss_top - 0.17, 6.385, y_vss_top + 0.17)
    via_stack(cell, 6.30, y_vss_top)

    # keeper gate from SO, contacted on the SO track
    low, high = gates["SO"]
    box(cell, POLY, 4.865, low, 5.945, high)
    poly_contact(cell, 5.0, (low + high) / 2)
    cut(cell, MCON, 5.0, (low + high) / 2)

    # precharge sources and the keeper tail source on one VDD bar
    box(cell, LI, 0.635, y_source - 0.085, 5.775, y_source + 0.085)
    cut(cell, MCON, 2.515, y_source)
    for name, x in (("BL", 0.805), ("BLB", 4.225)):
        contact_bar(cell, x, pre[name][0][name], 0.42)
        cut(cell, MCON, x, pre[name][0][name])
    for name in ("BRL", "BRL_LOW"):
        contact_bar(cell, 5.605, rows[name], 0.42)
        cut(cell, MCON, 5.605, rows[name])

    # sense pull-up, hvt and 1.68 wide, with an ntap on its VDD bar
    p_rows, p_gates = strip(cell, 2.515, -1.645, 1.68, [("c", "VDD"), ("g", 0.15, "BRL"), ("c", "SO")])
    box(cell, PSDM, 1.55, -2.49, 3.48, -1.52)
    box(cell, HVTP, 1.495, -2.545, 3.535, -1.465)
    y_p = p_rows["VDD"]
    box(cell, TAP, 0.45, -1.935, 1.25, -1.655)
    box(cell, NSDM, 0.325, -2.06, 1.375, -1.53)
    for x in (0.68, 1.02):
        cut(cell, LICON, x, y_p)
    box(cell, LI, 0.515, y_p - 0.085, 3.36, y_p + 0.085)
    cut(cell, MCON, 2.515, y_p)
    low, high = p_gates["BRL"]
    box(cell, POLY, 1.545, low, 3.835, high)
    poly_contact(cell, 3.70, y_p, land="x")
    box(cell, LI, 3.535, y_p - 0.085, 5.69, y_p + 0.085)
    cut(cell, MCON, 5.605, y_p)
    y_so = p_rows["SO"]
    box(cell, LI, 1.67, y_so - 0.085, 5.085, y_so + 0.085)
    cut(cell, MCON, 5.0, y_so)

    # NMOS: write stacks of 1.26 under BL and BLB (WEN next to the bitline), sense pull-down with
    # its 2.0 long tail
    top = -3.615
    box(cell, NSDM, 0, -7.235, w, -3.49)
    stacks = {}
    for name, x, data in (("BL", 0.88, "DATA_N"), ("BLB", 4.225, "DATA")):
        stacks[name] = strip(cell, x, top, 1.26, [
            ("c", name), ("g", 0.15, "WEN"), ("d", 0.28), ("g", 0.15, data), ("c", "VSS")])
    s_rows, s_gates = strip(cell, 6.09, top, 0.42, [
        ("c", "SO"), ("g", 0.15, "BRL"), ("d", 0.75), ("g", 2.0, "VDD"), ("c", "VSS")])

    rows_bl, gates_bl = stacks["BL"]
    rows_blb, gates_blb = stacks["BLB"]
    # WEN is contacted level with the drain row, clear of the data contacts below
    low, high = gates_bl["WEN"]
    box(cell, POLY, 0.12, low, 4.985, high)
    y_wen = rows_bl["BL"]
    poly_contact(cell, 2.90, y_wen)
    via_stack(cell, 2.90, y_wen)
    low, high = gates_bl["DATA_N"]
    box(cell, POLY, 0.12, low, 1.95, high)
    y_data = (low + high) / 2
    poly_contact(cell, 1.785, y_data, pad="x")
    low, high = gates_blb["DATA"]
    box(cell, POLY, 3.155, low, 4.985, high)
    poly_contact(cell, 3.32, y_data, pad="x")
    for x in (1.785, 3.32):
        cut(cell, MCON, x, y_data)

    contact_bar(cell, 0.88, rows_bl["BL"], 1.26)
    cut(cell, MCON, 0.805, rows_bl["BL"])
    contact_bar(cell, 4.225, rows_blb["BLB"], 1.26)
    cut(cell, MCON, 4.225, rows_blb["BLB"])
    y_stack_vss = rows_bl["VSS"]
    box(cell, LI, 0.115, y_stack_vss - 0.085, 1.385, y_stack_vss + 0.085)
    cut(cell, MCON, 0.2, y_stack_vss)
    contact_bar(cell, 4.225, y_stack_vss, 1.26)
    cut(cell, MCON, 4.565, y_stack_vss)

    # sense pull-down: BRL gate contacted below the SO row, tail gate to VDD
    low, high = s_gates["BRL"]
    box(cell, POLY, 5.47, low, 6.43, high)
    y_brl = -4.30
    box(cell, POLY, 5.47, y_brl, 5.74, high)
    poly_contact(cell, 5.605, y_brl, land="x")
    cut(cell, MCON, 5.605, y_brl)
    low, high = s_gates["VDD"]
    box(cell, POLY, 5.44, low, 6.43, high)
    y_tail = -5.80
    poly_contact(cell, 5.605, y_tail)
    via_stack(cell, 5.605, y_tail)
    y_sense = s_rows["SO"]
    box(cell, LI, 4.915, y_sense - 0.085, 6.255, y_sense + 0.085)
    cut(cell, MCON, 5.0, y_sense)
    y_sense_vss = s_rows["VSS"]

    # substrate taps along the bottom, VSS rail over them; the tap starts 0.125 in from the cell
    # edge, where the psdm ends, for psdm's enclosure of tap (psd.5a)
    y_tap = -7.565
    box(cell, PSDM, 0, -7.895, w, -7.235)
    box(cell, TAP, 0.125, y_tap - 0.205, 6.37, y_tap + 0.205)
    for k in range(18):
        cut(cell, LICON, 0.285 + 0.34 * k, y_tap)
    box(cell, LI, 0.115, y_tap - 0.085, 6.3, y_tap + 0.085)
    box(cell, LI, 5.925, y_tap, 6.255, y_sense_vss + 0.085)
    for x in (0.2, 4.565):
        via_stack(cell, x, y_tap)

    # met1: bitlines down to their drivers, supplies, per-column data and sense output
    box(cell, MET1, 0.69, rows_bl["BL"] - 0.145, 0.92, 0)
    box(cell, MET1, 4.11, rows_blb["BLB"] - 0.145, 4.34, 0)
    box(cell, MET1, 5.49, y_brl - 0.165, 5.72, 0)
    box(cell, MET1, 2.40, y_tail - 0.165, 2.63, 0)
    box(cell, MET1, 3.17, y_vss_top - 0.165, 3.40, 0)
    box(cell, MET1, 0.085, y_tap, 0.315, y_vss_top)
    box(cell, MET1, 4.45, y_tap, 4.68, y_stack_vss + 0.145)
    for x in (0.2, 3.285):
        via_stack(cell, x, y_vss_top, mcon=False)
    via_stack(cell, 2.515, y_tail, mcon=False)
    bottom = -8.0
    for x in (1.785, 3.32, 5.0):
        box(cell, MET1, x - 0.115, bottom, x + 0.115, y_data if x != 5.0 else y_so + 0.145)
    for x in (1.785, 3.32):
        box(cell, MET1, x - 0.13, y_data - 0.165, x + 0.13, y_data + 0.165)

    # met2 rails and control lines across the column
    rails = {"PRE_N": pre["BL"][0]["BL"], "RPRE_N": y_rpre_line, "VSS": y_vss_top,
             "WEN": y_wen, "VDD": y_tail, "VSS_TAP": y_tap}
    for y in rails.values():
        box(cell, MET2, 0, y - 0.13, w, y + 0.13)
    return cell, bottom, rails


def column():
    top_cell = gdstk.Cell("bocrin_column_far")
    cell = bitcell()
    h = CELL_HEIGHT
    w = CELL_WIDTH

    # array: row k mirrored on odd k, so neighbours share their contact rows
    rails = {}
    for row in range(ROWS):
        if row % 2:
            top_cell.add(gdstk.Reference(cell, (0, (row + 1) * h), x_reflection=True))
            wl, wrl = (row + 1) * h - 0.27, (row + 1) * h - 0.67
        else:
            top_cell.add(gdstk.Reference(cell, (0, row * h)))
            wl, wrl = row * h + 0.27, row * h + 0.67
        rails[f"WL{row}"] = wl
        rails[f"WRL{row}"] = wrl

    # taps at both ends of the array, bitlines through the lower row to the periphery
    taps = tap_row()
    top_cell.add(gdstk.Reference(taps, (0, ROWS * h)))
    top_cell.add(gdstk.Reference(taps, (0, 0), x_reflection=True))
    top = ROWS * h + TAP_HEIGHT
    strap = ROWS * h + 0.60
    for x in (VGND_LEFT, VGND_RIGHT):
        via_stack(top_cell, x, strap, mcon=False)
    box(top_cell, MET2, VGND_LEFT - 0.165, strap - 0.13, VGND_RIGHT + 0.165, strap + 0.13)
    for x in (0.805, 4.225, 5.605):
        box(top_cell, MET1, x - 0.115, -TAP_HEIGHT, x + 0.115, 0)

    sense, bottom, periphery_rails = periphery()
    top_cell.add(gdstk.Reference(sense, (0, -TAP_HEIGHT)))
    bottom -= TAP_HEIGHT
    periphery_rails = {name: y - TAP_HEIGHT for name, y in periphery_rails.items()}

    # ports: met2 lines labelled at both sides, per-column lines at their ends
    for name, y in list(rails.items()) + list(periphery_rails.items()):
        name = "VSS" if name == "VSS_TAP" else name
        for x0 in (0, w - 0.3):
            label(top_cell, MET2, name, x0, y - 0.13, x0 + 0.3, y + 0.13)
    for name, x in (("VGND", VGND_LEFT), ("VDD", 2.515), ("VSS", 3.285)):
        label(top_cell, MET1, name, x - 0.115, top - 0.3, x + 0.115, top)
    for name, x in (("DATA_N", 1.785), ("DATA", 3.32), ("SO", 5.0)):
        label(top_cell, MET1, name, x - 0.115, bottom, x + 0.115, bottom + 0.3)
    for name, x in (("BL", 0.805), ("BLB", 4.225), ("BRL", 5.605)):
        label(top_cell, MET1, name, x - 0.115, ROWS * h - 0.6, x + 0.115, ROWS * h - 0.3)
    return top_cell, [cell, taps, sense]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/bocrin_column_far.gds")
    args = parser.parse_args()
    top_cell, cells = column()
    library = gdstk.Library("bocrin")
    library.add(top_cell, *cells)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
