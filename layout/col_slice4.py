import sys
from pathlib import Path

import drawing
from drawing import DIFF, LI, LICON, MCON, MET1, MET2, NPC, NWELL, POLY, TAP, VIA

PITCH = 3.5
SLICES = 4
CELL_LEFT = -0.3
CELL_RIGHT = SLICES * PITCH + 0.3
TAP_LEFT = 0.1
TAP_RIGHT = SLICES * PITCH - 0.1
VSS_STRAP = -0.8
SAE_STRAP = SLICES * PITCH + 0.65
VDD_STRAP = SLICES * PITCH + 1.15

# TRACKS (from the slice centre)
BL_X = 1.455
OUT_X = 1.015

# Stretch lines (y, extra height): every edge above a line moves up by its extra height, which
# opens the spacing across it without redrawing the rows above.
STRETCH = [(-8.6, 0.05), (-9.05, 0.05), (-10.3, 1.2), (-11.95, 0.68), (-14.1, 0.05), (-22.3, 0.02),
           (-26.1, 0.05), (-33.15, 0.02), (-33.46, 0.42)]

bands = []  # (bottom, top, kind) for wells and implants
origin = 0.0
in_place = False  # y is final: no drawn y lands inside the gap a stretch line opens


def stretch(y):
    return y + sum(extra for line, extra in STRETCH if y > line)


def place(x0, y0, x1, y1, absolute=False):
    """Slice coordinates to the cell's: x from the slice centre at origin, y through STRETCH."""
    shift = 0.0 if absolute else origin
    if not in_place:
        y0, y1 = stretch(y0), stretch(y1)
    return x0 + shift, y0, x1 + shift, y1


canvas = drawing.Canvas(place)
box, wire, label = canvas.box, canvas.wire, canvas.label
licon_column, mcon, via, stack, pad = canvas.licon_column, canvas.mcon, canvas.via, canvas.stack, canvas.pad
row, link = canvas.row, canvas.link


def tap_row(bottom, kind):
    top = bottom + 0.41
    box(TAP, TAP_LEFT, bottom, TAP_RIGHT, top, absolute=True)
    x = TAP_LEFT + 0.12
    while x + 0.17 <= TAP_RIGHT - 0.12 + 1e-9:
        box(LICON, x, bottom + 0.12, x + 0.17, bottom + 0.29, absolute=True)
        x += 0.34
    strap = VSS_STRAP if kind == "PT" else VDD_STRAP
    left, right = (strap - 0.15, TAP_RIGHT + 0.3) if kind == "PT" else (TAP_LEFT, strap + 0.15)
    box(LI, left, bottom, right, top, absolute=True)
    box(MCON, strap - 0.085, bottom + 0.12, strap + 0.085, bottom + 0.29, absolute=True)
    bands.append((bottom, top, kind))


def band(bottom, top, kind):
    bands.append((bottom, top, kind))


# COLUMN SLICE
def slice_devices():
    global in_place
    # DATA INVERTER
    row(-0.365, -1.11, 0.42, [("DW_B", 0.29), 0.15, ("VDD", 0.29)])
    row(-0.365, -2.23, 0.42, [("DW_B", 0.29), 0.15, ("VSS", 0.29)])
    link(0, 0.15, -2.23, -1.53)
    box(POLY, -0.075, -2.045, 0.695, -1.715)
    pad(0.56, -1.88)
    box(LI, -0.305, -2.6, -0.135, -1.16)
    box(LI, 0.135, -1.4, 0.305, -0.5)  # to n-tap above
    box(LI, 0.135, -3.2, 0.305, -2.5)  # to p-tap below
    mcon(0.56, -1.88)
    mcon(-0.22, -2.44)
    wire(MET1, [(0.56, -1.88), (0.56, -3.0), (0.735, -3.0), (0.735, -3.825)], 0.23)
    wire(MET1, [(-0.22, -2.44), (-0.22, -3.0), (-0.735, -3.0), (-0.735, -3.825)], 0.23)

    # WRITE DRIVER
    row(-1.1, -4.1, 2.0, [("BL", 0.29), 0.15, ("~NBL", 0.34), 0.15, ("VSS", 0.34), 0.15,
                          ("~NBLB", 0.34), 0.15, ("BLB", 0.29)])
    for side in (-1, 1):
        box(POLY, side * 0.81, -4.0, side * 0.66, -3.7)
        pad(side * 0.735, -3.825)
        mcon(side * 0.735, -3.825)
        box(LI, side * 1.54, -5.185, side * 0.87, -5.015)
        mcon(side * BL_X, -5.1)
    box(LI, -0.085, -4.3, 0.085, -3.2)
    box(POLY, -0.32, -6.54, 0.32, -6.21)
    pad(0, -6.375, "h")
    stack(0, -6.375)

    # PRECHARGE
    row(-0.61, -7.57, 1.0, [("BL", 0.29), 0.15, ("VDD", 0.34), 0.15, ("BLB", 0.29)])
    box(LI, -0.085, -7.9, 0.085, -7.0)
    box(POLY, -0.32, -9.01, 0.32, -8.68)
    pad(0, -8.845, "h")
    stack(0, -8.845)
    row(-0.365, -9.12, 1.0, [("BL", 0.29), 0.15, ("BLB", 0.29)])
    for side in (-1, 1):
        box(LI, side * 1.54, -8.155, side * 0.38, -7.985)
        mcon(side * BL_X, -8.07)
        box(LI, side * 1.54, -9.705, side * 0.135, -9.535)
        mcon(side * BL_X, -9.62)

    # LATCH PRECHARGE
    latch_precharge()

    # ACCESS DEVICES
    access_devices()

    # LATCH
    row(-0.685, -12.0, 2.0, [("OUT", 0.29), 0.25, ("VDD", 0.29), 0.25, ("OUTB", 0.29)])
    box(LI, -0.085, -12.2, 0.085, -10.8)
    row(-0.685, -15.0, 2.0, [("OUT", 0.29), 0.25, ("TAIL", 0.29), 0.25, ("OUTB", 0.29)])
    row(-0.685, -17.5, 2.0, [("OUTB", 0.29), 0.25, ("TAIL", 0.29), 0.25, ("OUT", 0.29)])
    for side in (-1, 1):
        link(side * 0.27, 0.25, -15.0, -14.0)
    box(NPC, -0.455, -14.91, 0.455, -14.09)
    pad(-0.27, -14.275, "h")
    pad(0.27, -14.725, "h")
    box(LI, -0.27, -14.36, OUT_X + 0.085, -14.19)
    box(LI, -OUT_X - 0.085, -14.81, 0.27, -14.64)
    mcon(OUT_X, -14.275)
    mcon(-OUT_X, -14.725)
    for side in (-1, 1):
        for y in (-13.0, -16.0):
            box(LI, side * (OUT_X + 0.085), y - 0.085, side * 0.455, y + 0.085)
            mcon(side * OUT_X, y)
    for side, y in ((-1, -18.0), (1, -19.0)):
        mcon(side * 0.54, y)
        via(side * 0.54, y)
        wire(MET2, [(side * 0.54, y), (-side * OUT_X, y)], 0.32)
        via(-side * OUT_X, y)
    box(LI, -0.085, -20.5, 0.085, -15.2)
    for side in (-1, 1):
        box(POLY, side * 0.635, -19.94, side * 0.145, -19.61)
        pad(side * 0.5, -19.775, "h")
        box(LI, side * (OUT_X + 0.085), -19.86, side * 0.5, -19.69)
        mcon(side * OUT_X, -19.775)
    for side in (-1, 1):
        wire(MET1, [(side * OUT_X, -11.6), (side * OUT_X, -23.15)], 0.23)

    # ACCESS LINE
    # ACCESS runs down the centre line to load OUT and OUTB alike, and splits around the
    # footswitch's SAE contact on both sides.
    wire(MET1, [(0, -11.75), (0, -21.6)], 0.23)
    wire(MET1, [(-0.45, -21.6), (0.45, -21.6)], 0.23)
    for side in (-1, 1):
        wire(MET1, [(side * 0.45, -21.6), (side * 0.45, -22.55)], 0.23)
    wire(MET1, [(-0.45, -22.55), (0.45, -22.55)], 0.23)
    wire(MET1, [(0, -22.55), (0, -24.2)], 0.23)
    wire(MET1, [(-1.12, -24.2), (1.12, -24.2)], 0.23)
    mcon(-1.12, -24.2)

    # FOOTSWITCH
    row(-0.585, -20.3, 1.5, [("VSS", 0.29), 0.15, ("TAIL", 0.29), 0.15, ("VSS", 0.29)])
    box(POLY, -0.295, -22.24, 0.295, -21.91)
    pad(0, -22.075, "h")
    stack(0, -22.075)
    for side in (-1, 1):
        box(LI, side * 0.355, -22.5, side * 0.525, -21.6)

    # SENSING INVERTERS
    row(-0.705, -23.45, 0.84, [("OUT_LOW", 0.29), 0.15, ("VSS", 0.53), 0.15, ("OUTB_LOW", 0.29)])
    row(-0.705, -24.99, 0.42, [("OUT_LOW", 0.29), 0.15, ("SENSE_SUPPLY", 0.53), 0.15, ("OUTB_LOW", 0.29)])
    box(LI, -0.085, -23.6, 0.085, -22.6)
    for side in (-1, 1):
        link(side * 0.34, 0.15, -24.99, -24.29)
        box(POLY, side * 0.415, -23.32, side * 0.265, -23.0)
        pad(side * 0.34, -23.15)
        box(LI, side * (OUT_X + 0.085), -23.235, side * 0.34, -23.065)
        mcon(side * OUT_X, -23.15)
        box(LI, side * 0.645, -25.3, side * 0.475, -23.6)
        mcon(side * 0.56, -25.2)

    # SENSE ENABLE INVERTER AND ACCESS DRIVER
    sense_enable()
    for side in (-1, 1):  # sources to the taps
        box(LI, side * 1.645, -23.7, side * 1.475, -22.6)
        box(LI, side * 1.645, -27.5, side * 1.475, -25.2)

    # SENSING SUPPLY HEADER
    row(-0.145, -26.21, 0.84, [("SENSE_SUPPLY", 0.29), 0.15, ("VDD", 0.29)])
    box(POLY, 0.145, -26.21, 0.295, -25.75)
    pad(0.22, -25.915, "h")
    box(LI, 0.355, -27.5, 0.525, -26.8)
    mcon(0, -25.2)
    mcon(0, -26.6)
    wire(MET1, [(0, -25.2), (0, -26.6)], 0.23)

    # SET AND RESET GATES
    row(-1.385, -28.21, 0.42, [("VDD", 0.29), 0.15, ("RESET_B", 0.53), 0.15, ("VDD", 0.53), 0.15,
                               ("SET_B", 0.53), 0.15, ("VDD", 0.29)])
    row(-1.385, -29.49, 0.84, [("RESET_B", 0.29), 0.15, ("~NRESET", 0.53), 0.15, ("VSS", 0.53), 0.15,
                               ("~NSET", 0.53), 0.15, ("SET_B", 0.29)])
    for x in (-1.02, -0.34, 0.34, 1.02):
        link(x, 0.15, -29.49, -28.63)
    for x in (-1.24, 0, 1.24):
        box(LI, x - 0.085, -28.4, x + 0.085, -27.6)
    box(POLY, -0.415, -29.13, 0.415, -28.8)
    pad(0, -28.965, "h")
    stack(0, -28.965)
    for side in (-1, 1):
        pad(side * 1.02, -28.965)
        mcon(side * 1.02, -28.965)
        wire(MET1, [(side * 0.56, -25.2), (side * 0.56, -28.965), (side * 1.02, -28.965)], 0.23)
        box(LI, side * 0.765, -29.49, side * 0.595, -28.4)
        box(LI, side * 1.325, -29.49, side * 0.595, -29.32)
        box(LI, side * 1.325, -29.7, side * 1.155, -29.32)
        mcon(side * 1.24, -29.91)
    box(LI, -0.085, -31.0, 0.085, -30.0)

    # SR LATCH
    # Only the HOLD_QB pull-down stack and the two set pfets are on the path to Q, so the HOLD_Q
    # pull-down stack and the two feedback pfets stay at 0.42 um. Each row is one diffusion with
    # steps at least 0.08 from the nearest gate poly.
    row(-1.385, -31.54, 0.84, [("HOLD_QB", 0.29), 0.15, ("~NHOLDQB", 0.53), 0.15, ("~VSS", 0.45)])
    row(-0.265, -31.54, 0.42, [("~VSS", 0.53), 0.15, ("~NHOLDQ", 0.53), 0.15, ("HOLD_Q", 0.29)])
    licon_column(0, -32.38, -31.54)

    # The pfet row grows into the stretch line at -33.46, so it is drawn in final coordinates to
    # keep its contacts off the line.
    in_place = True
    top = stretch(-33.25)
    row(-1.385, top, 0.42, [("VDD", 0.29), 0.15, ("~HOLD_QB", 0.53)])
    row(0.415, top, 0.42, [("~HOLD_Q", 0.53), 0.15, ("VDD", 0.29)])
    row(-0.865, top, 0.84, [("~HOLD_QB", 0.45), 0.15, ("VDD", 0.53), 0.15, ("~HOLD_Q", 0.45)])
    for side in (-1, 1):
        licon_column(side * 0.68, top - 0.84, top)
        box(LI, side * 1.24 - 0.085, -34.2, side * 1.24 + 0.085, top - 0.3)
    in_place = False
    for x in (-1.02, -0.34):
        link(x, 0.15, -33.25, -32.38)
    for x in (0.34, 1.02):
        link(x, 0.15, -33.25, -31.96)
    box(LI, -0.085, -31.8, 0.085, -30.9)
    box(LI, -0.085, -34.2, 0.085, -33.5)
    for side in (-1, 1):
        wire(MET1, [(side * 1.24, -29.91), (side * 1.24, -31.34), (side * 0.34, -31.34), (side * 0.34, -32.94)], 0.23)
        pad(side * 0.34, -32.94)
        mcon(side * 0.34, -32.94)
        pad(side * 1.02, -32.94)
        box(LI, side * 0.765, -33.5, side * 0.595, -32.4)
        box(LI, side * 1.325, -32.57, side * 0.595, -32.4)
        box(LI, side * 1.325, -32.57, side * 1.155, -32.2 if side < 0 else -31.85)

    # Cross-coupling: HOLD_QB on met1 below the pads, HOLD_Q on met2 below that
    mcon(1.02, -32.94)
    mcon(-0.68, -33.34, tall=False)
    wire(MET1, [(-0.68, -33.34), (1.1, -33.34)], 0.23)
    wire(MET1, [(1.02, -32.94), (1.02, -33.34)], 0.23)
    box(LI, 0.595, -33.84, 0.765, -33.3)
    stack(0.68, -33.755)
    wire(MET2, [(0.68, -33.755), (-1.3, -33.755)], 0.32)
    via(-1.3, -33.755)
    box(LI, -1.385, -33.025, -1.02, -32.855)
    mcon(-1.3, -32.94)
    wire(MET1, [(-1.3, -33.755), (-1.3, -32.94)], 0.23)

    # Q DRIVER
    row(-0.365, -34.88, 1.5, [("Q", 0.29), 0.15, ("VDD", 0.29)])
    row(-0.365, -37.58, 0.75, [("Q", 0.29), 0.15, ("VSS", 0.29)])
    link(0, 0.15, -37.58, -36.38)
    box(POLY, -0.075, -37.395, 0.695, -37.065)
    pad(0.56, -37.23)
    mcon(0.56, -37.23)
    wire(MET1, [(1.1, -33.34), (1.1, -37.23), (0.56, -37.23)], 0.14)
    box(LI, 0.135, -35.1, 0.305, -34.3)
    box(LI, 0.135, -39.1, 0.305, -38.2)
    box(LI, -0.305, -38.3, -0.135, -35.1)
    mcon(-0.22, -36.0)
    box(MET1, -0.38, -36.16, -0.06, -35.84)

    # BITLINES
    for side in (-1, 1):
        wire(MET1, [(side * BL_X, 0.0), (side * BL_X, -11.68)], 0.23)


def latch_precharge():
    """Pull-ups of OUT and OUTB, drawn in the gap above the n-tap below the equaliser."""
    global in_place
    bottom = stretch(-10.3) + 0.11  # implant edge 0.02 below the gap
    top = bottom + 0.42
    middle = (bottom + top) / 2
    pad_y = top + 0.32  # licon.9 with psdm.5a: poly contact 0.235 from P diffusion
    sae_y = stretch(-11.265)
    pre_y = stretch(-8.845)
    out_y = stretch(-11.6)
    in_place = True

    row(-1.16, top, 0.42, [("OUT", 0.29), 0.15, ("~PCH_OUT", 0.25), 0.15, ("VDD", 0.64), 0.15,
                           ("~PCH_OUTB", 0.25), 0.15, ("OUTB", 0.29)])
    box(LI, -0.085, stretch(-10.93) + 0.2, 0.085, middle)  # to n-tap below

    # SAE gates to the SAE line below the n-tap
    box(POLY, -0.47, top + 0.13, 0.47, pad_y + 0.165)
    pad(0, pad_y)
    mcon(0, pad_y)
    wire(MET1, [(0, pad_y), (0, sae_y)], 0.23)
    via(0, sae_y)

    # PRE_B gates to the PRE_B line above the equaliser, and the outputs down to their tracks
    for side in (-1, 1):
        box(POLY, side * 0.72, top, side * 0.87, pad_y + 0.165)
        pad(side * 0.95, pad_y)
        mcon(side * 0.95, pad_y)
        wire(MET1, [(side * 0.95, pad_y), (side * 0.95, pre_y)], 0.23)
        via(side * 0.95, pre_y)
        mcon(side * OUT_X, middle)
        wire(MET1, [(side * OUT_X, middle), (side * OUT_X, out_y)], 0.23)

    in_place = False


def access_devices():
    """Access pair, 1 um wide, with ACCESS on a poly line of its own above them."""
    global in_place
    top = stretch(-11.47)
    middle = top - 0.5
    line_y = stretch(-11.265)
    bar_y = stretch(-11.75)
    in_place = True

    for side in (-1, 1):
        outer, inner = ("BL", "OUT") if side < 0 else ("BLB", "OUTB")
        row(-1.6 if side < 0 else 0.87, top, 1.0,
            [(outer if side < 0 else inner, 0.29), 0.15, (inner if side < 0 else outer, 0.29)])
        box(POLY, side * 1.31, top, side * 1.16, line_y + 0.075)
        mcon(side * BL_X, middle)
        mcon(side * OUT_X, middle)
        box(MET1, side * BL_X - 0.115, top - 1.07, side * BL_X + 0.115, top)

    # ACCESS pads either side of the VDD strip, joined below the SAE via
    box(POLY, -1.31, line_y - 0.075, 1.31, line_y + 0.075)
    for side in (-1, 1):
        pad(side * 0.5, line_y, "h")
        mcon(side * 0.5, line_y)
    wire(MET1, [(-0.5, line_y), (-0.5, bar_y), (0.5, bar_y), (0.5, line_y)], 0.23)

    in_place = False


def sense_enable():
    """SAE inverter on the right of the slice, ACCESS driver on the left. Their outer sources meet
    across the slice edge and share one diffusion there."""
    global in_place
    n_top = stretch(-23.45)
    p_top = stretch(-24.99)
    sae_y = stretch(-24.64)
    header_y = stretch(-25.915)
    pad_y = p_top - 2.05  # driver gate contact under its pfet, clear of licon.9
    in_place = True

    # SAE INVERTER
    row(0.975, n_top, 0.84, [("SAE_B", 0.29), 0.15, ("VSS", 0.29)])
    row(0.975, p_top, 0.84, [("SAE_B", 0.29), 0.15, ("VDD", 0.29)])
    box(DIFF, 1.705, n_top - 0.84, 1.795, n_top)
    box(DIFF, 1.705, p_top - 0.84, 1.795, p_top)
    link(1.34, 0.15, p_top, n_top - 0.84)
    box(POLY, 1.265, sae_y - 0.165, 1.695, sae_y + 0.165)
    pad(1.56, sae_y)
    stack(1.56, sae_y)

    # ACCESS DRIVER
    row(-1.705, n_top, 0.84, [("VSS", 0.29), 0.15, ("ACCESS", 0.29)])
    row(-1.705, p_top, 1.68, [("VDD", 0.29), 0.15, ("ACCESS", 0.29)])
    link(-1.34, 0.15, p_top, n_top - 0.84)
    box(LI, -1.205, p_top - 0.5, -1.035, n_top - 0.5)
    box(POLY, -1.415, pad_y, -1.265, p_top - 1.68)
    pad(-1.2, pad_y)

    # SAE_B to the header and round the driver pfet to its gate
    box(LI, 1.035, header_y - 0.085, 1.205, n_top - 0.5)
    box(LI, -0.685, header_y - 0.085, 1.205, header_y + 0.085)
    box(LI, -0.685, pad_y - 0.085, -0.515, header_y + 0.085)
    box(LI, -1.2, pad_y - 0.085, -0.515, pad_y + 0.085)

    in_place = False


def slice_labels(index):
    label(f"BL{index}", -BL_X, -0.1)
    label(f"BLB{index}", BL_X, -0.1)
    label(f"DW{index}", 0.735, -3.3)
    label(f"Q{index}", -0.22, -36.0)
    if index == 0:
        label("WEN", 0, -6.375)
        label("PRE_B", 0, -8.845)


# WHOLE CELL
def draw():
    global origin
    for index in range(SLICES):
        origin = PITCH / 2 + index * PITCH
        slice_devices()
        slice_labels(index)
    origin = 0.0

    # TAPS
    tap_row(-0.71, "NT")
    tap_row(-3.46, "PT")
    tap_row(-7.17, "NT")
    tap_row(-10.93, "NT")
    tap_row(-22.8, "PT")
    tap_row(-27.81, "NT")
    tap_row(-31.14, "PT")
    tap_row(-34.48, "NT")
    tap_row(-39.39, "PT")

    # DEVICE BANDS
    for bottom, top, kind in [(-1.53, -1.11, "P"), (-2.65, -2.23, "N"), (-6.1, -4.1, "N"),
                              (-10.12, -7.57, "P"), (-14.0, -11.47, "P"), (-21.8, -15.0, "N"),
                              (-24.29, -23.45, "N"), (-27.05, -24.99, "P"), (-28.63, -28.21, "P"),
                              (-30.33, -29.49, "N"), (-32.38, -31.54, "N"), (-33.67, -33.25, "P"),
                              (-36.38, -34.88, "P"), (-38.33, -37.58, "N")]:
        band(bottom, top, kind)

    wells_and_implants()

    # LATCH SHIELDS
    # Magic couples the OUT and OUTB tracks of neighbouring slices across the strip edge (0.4 fF)
    # and the outer tracks of the end slices to the straps, so a VSS line runs along every edge.
    for index in range(SLICES + 1):
        x = index * PITCH
        box(MET1, x - 0.115, -23.6, x + 0.115, -12.0, absolute=True)
        box(LI, x - 0.085, -22.5, x + 0.085, -12.1, absolute=True)
        box(MCON, x - 0.085, -22.68, x + 0.085, -22.51, absolute=True)

    # SUPPLY AND SENSE ENABLE STRAPS
    top, bottom = -0.2, -39.49
    box(MET1, VSS_STRAP - 0.15, bottom, VSS_STRAP + 0.15, top, absolute=True)
    box(MET1, VDD_STRAP - 0.15, bottom, VDD_STRAP + 0.15, top, absolute=True)
    box(MET1, SAE_STRAP - 0.15, -29.2, SAE_STRAP + 0.15, -11.0, absolute=True)
    # A VSS line carries the last latch shield on up beside the SAE strap. Without it the SAE edge
    # coupled into BLB3 alone and moved that slice's offset by about 1.5 mV before ACCESS isolated
    # the latch.
    box(MET1, SLICES * PITCH + 0.085, -12.3, SLICES * PITCH + 0.315, -10.9, absolute=True)
    for y in (-11.265, -22.075, -24.64, -28.965):
        box(MET2, 0.0, y - 0.16, SAE_STRAP + 0.16, y + 0.16, absolute=True)
        box(VIA, SAE_STRAP - 0.075, y - 0.075, SAE_STRAP + 0.075, y + 0.075, absolute=True)
    box(MET2, PITCH / 2 - 0.16, -6.535, PITCH * (SLICES - 0.5) + 0.16, -6.215, absolute=True)
    # PRE_B reaches out to the latch precharge gates of the end slices
    box(MET2, PITCH / 2 - 1.11, -9.005, PITCH * (SLICES - 0.5) + 1.11, -8.685, absolute=True)
    label("VSS", VSS_STRAP, -20.0)
    label("VDD", VDD_STRAP, -20.0)
    label("SAE", SAE_STRAP, -20.0)


def wells_and_implants():
    """Full-width stripes: each band gets its implant, the p-type bands their n-well."""
    ordered = sorted(bands, key=lambda item: -item[1])
    edges = drawing.band_edges(ordered, ordered[0][1] + 0.2, ordered[-1][0] - 0.2)
    for (bottom, top, kind), upper_edge, lower_edge in zip(ordered, edges, edges[1:]):
        box(drawing.BAND_IMPLANT[kind], CELL_LEFT, lower_edge, CELL_RIGHT, upper_edge, absolute=True)
        if drawing.BAND_WELL[kind]:
            box(NWELL, CELL_LEFT, lower_edge, CELL_RIGHT, upper_edge, absolute=True)


def main(path):
    draw()
    drawing.write(path, canvas.cell("col_slice4"))


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/col_slice4.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    main(str(target))
