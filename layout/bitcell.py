import drawing
from drawing import DIFF, LI, LICON, MET1, NSDM, NWELL, POLY, PSDM

# Cell coordinates: x from the column centre, y from the edge that holds the bitline contacts
# (shared with the mirrored row below) up to the VDD edge (shared with the mirrored row above).
WIDTH = 3.5  # column pitch
HEIGHT = 2.3  # row pitch
BL_X = 1.455  # BL met1 track at -BL_X, BLB at +BL_X, as in col_slice4
WL_Y = (0.14, 0.29)  # wordline poly, across the whole cell width
WL_STRAP_Y = 0.275  # centre of the met2 wordline strap and of its contacts in a strap column
VSS_RAIL_Y = 0.84  # centre of the met2 VSS rail, on the centre VSS contact's stack
VSS_LI_Y = (0.335, 0.505)  # li1 VSS rail joining the pull-down sources
VDD_LI_Y = (2.13, 2.3)  # li1 VDD rail along the VDD edge
Q_X = -0.715  # Q (the node the BL access device drives): li1 strip from x Q_X -+ 0.085,
Q_LI_Y = (0.675, 1.94)  # over these y, 0.17 above the li1 VSS rail
NWELL_Y = 1.43  # n-well from here to the VDD edge

# Rows, from the bitline edge up
PD_ROW = (0.63, 1.05)  # two 0.42 fingers a pull-down
PU_ROW = (1.645, 2.065)
GATE_Y = 1.325  # poly bars joining the fingers, and the gate contacts
PD_FINGERS = (0.27, 1.01)  # inner edges of the inner and outer gate fingers
ACCESS = (0.505, 0.925)  # access diffusion, from the column centre


class Placed(drawing.Canvas):
    """Forwards to a canvas with the cell at (x, y), mirrored in y when asked."""

    def __init__(self, target, x, y, mirrored):
        super().__init__()
        self.target, self.x, self.y, self.sign = target, x, y, -1 if mirrored else 1

    def box(self, layer, x0, y0, x1, y1, **options):
        self.target.box(layer, self.x + x0, self.y + self.sign * y0, self.x + x1, self.y + self.sign * y1)

    def label(self, text, x, y, layer=drawing.MET1_TEXT, **options):
        self.target.label(text, self.x + x, self.y + self.sign * y, layer)


def draw(canvas, x=0.0, y=0.0, mirrored=False):
    """One cell with its column centre at x and its bitline edge at y; mirrored cells grow down."""
    cell = Placed(canvas, x, y, mirrored)
    box = cell.box
    half = WIDTH / 2

    # ACCESS DEVICES
    for side in (-1, 1):
        inner, outer = ACCESS
        middle = side * (inner + outer) / 2
        box(DIFF, side * inner, -0.145, side * outer, PD_ROW[0])
        box(LICON, middle - 0.085, -0.085, middle + 0.085, 0.085)
        box(LI, middle - side * 0.085, -0.165, side * (BL_X + 0.165), 0.165)
        cell.mcon(side * BL_X, 0.0)
        box(MET1, side * BL_X - 0.115, 0.0, side * BL_X + 0.115, HEIGHT)
    box(POLY, -half, WL_Y[0], half, WL_Y[1])

    # PULL-DOWN FINGERS
    # Each pull-down is two 0.42 fingers around its drain, sources at the centre and the cell
    # edges, so the row is half as tall as one 0.84 device.
    box(DIFF, -half, PD_ROW[0], half, PD_ROW[1])
    for contact in (-BL_X, Q_X, 0.0, -Q_X, BL_X):
        cell.licon_column(contact, *PD_ROW)
    for side in (-1, 1):
        inner, outer = PD_FINGERS
        box(POLY, side * inner, PD_ROW[0] - 0.13, side * (inner + 0.15), PU_ROW[1] + 0.13)
        box(POLY, side * outer, PD_ROW[0] - 0.13, side * (outer + 0.15), GATE_Y + 0.075)
        box(POLY, side * inner, GATE_Y - 0.075, side * (outer + 0.15), GATE_Y + 0.075)

    # PULL-UPS
    # The drain contacts' li1 reaches sideways rather than up, to keep clear of the VDD rail.
    box(DIFF, -0.86, PU_ROW[0], 0.86, PU_ROW[1])
    middle = sum(PU_ROW) / 2
    for contact in (Q_X, 0.0, -Q_X):
        box(LICON, contact - 0.085, middle - 0.085, contact + 0.085, middle + 0.085)
    for side in (-1, 1):
        box(LI, side * -Q_X - 0.165, middle - 0.085, side * -Q_X + 0.165, middle + 0.085)

    # CROSS-COUPLING
    # Q reaches the right gate on li1; QB reaches the left gate's contact, out beyond Q, on met1.
    for side in (-1, 1):
        box(LI, side * -Q_X - 0.085, Q_LI_Y[0], side * -Q_X + 0.085, Q_LI_Y[1])
    left_gate = -(PD_FINGERS[1] + 0.075)
    right_gate = PD_FINGERS[0] + 0.075
    cell.pad(left_gate, GATE_Y)
    cell.pad(right_gate, GATE_Y)
    box(LI, Q_X - 0.085, GATE_Y - 0.085, right_gate + 0.085, GATE_Y + 0.085)
    cell.mcon(left_gate, GATE_Y)
    cell.mcon(-Q_X, GATE_Y)
    box(MET1, left_gate - 0.115, GATE_Y - 0.115, -Q_X + 0.115, GATE_Y + 0.115)

    # SUPPLIES
    box(LI, -half, VSS_LI_Y[0], half, VSS_LI_Y[1])
    for contact in (-BL_X, 0.0, BL_X):
        box(LI, contact - 0.085, VSS_LI_Y[0], contact + 0.085, PD_ROW[0] + 0.1)
    cell.stack(0.0, VSS_RAIL_Y)
    box(LI, -half, VDD_LI_Y[0], half, VDD_LI_Y[1])
    box(LI, -0.085, middle - 0.165, 0.085, VDD_LI_Y[0])

    # WELL AND IMPLANTS
    box(NWELL, -half, NWELL_Y, half, HEIGHT)
    box(PSDM, -half, PU_ROW[0] - 0.125, half, HEIGHT)
    # The pull-down diffusion runs on to both cell edges, so its nsdm reaches 0.13 past them
    # (nsd.5a, 0.125); in a row it lies over the neighbour's own.
    box(NSDM, -half - 0.13, -0.27, half + 0.13, PU_ROW[0] - 0.125)
