import sys
from pathlib import Path

import bitcell
import drawing
from drawing import DIFF, LI, LICON, MCON, MET1, MET2, MET2_TEXT, NSDM, NWELL, POLY, PSDM, TAP

# COLUMN
ROWS = 16
ACTIVE_ROWS = 8
COLUMN_HEIGHT = ROWS * bitcell.HEIGHT
STRAP_WIDTH = 2.4  # tap column left of the cells
CELL_X = STRAP_WIDTH + bitcell.WIDTH / 2
PAD_X = 1.9  # wordline contacts, and the RWL spine over them
IMPLANT_SPLIT = 1.5  # p-tap implant left of it, the cells' nsdm right of it
RWL_Y = -2 * bitcell.HEIGHT

# TRACKS
WIDTH = STRAP_WIDTH + bitcell.WIDTH
RBL_X = round(CELL_X - bitcell.BL_X, 3)
VDD_STRAP = round(CELL_X + bitcell.BL_X, 3)  # the BLB track
VSS_STRAP = 0.4
DET_X = 1.51
SEB_X = 2.6
SAE_X = 4.0
DONE_X = 4.9
TAP_LEFT = 0.7
TAP_RIGHT = 5.3

# The periphery is placed by hand around RBL and the BLB track.
if (RBL_X, VDD_STRAP) != (2.695, 5.605):
    raise ValueError("the bitline tracks moved: redraw the periphery around them")

bands = []  # (bottom, top, kind) for wells and implants
shift = 0.0  # periphery y origin in the cell


def place(x0, y0, x1, y1):
    return x0, y0 + shift, x1, y1 + shift


canvas = drawing.Canvas(place)
box, wire, label = canvas.box, canvas.wire, canvas.label
licon_column, mcon, via, stack, pad = canvas.licon_column, canvas.mcon, canvas.via, canvas.stack, canvas.pad
row = canvas.row


def tap(left, right, top):
    bottom = top - 0.41
    box(TAP, left, bottom, right, top)
    x = left + 0.12
    while x + 0.17 <= right - 0.12 + 1e-9:
        box(LICON, x, bottom + 0.12, x + 0.17, bottom + 0.29)
        x += 0.34


def tap_row(top, kind):
    bottom = top - 0.41
    tap(TAP_LEFT, TAP_RIGHT, top)
    strap = VSS_STRAP if kind == "PT" else VDD_STRAP
    left, right = (strap - 0.15, TAP_RIGHT) if kind == "PT" else (TAP_LEFT, strap + 0.15)
    box(LI, left, bottom, right, top)
    box(MCON, strap - 0.085, bottom + 0.12, strap + 0.085, bottom + 0.29)
    bands.append((bottom, top, kind))
    return bottom


def gate_bar(x0, x1, edge, pad_x, side="top"):
    """Poly joining gates x0..x1 beyond one diffusion edge, with its contact pad at pad_x."""
    sign = 1 if side == "top" else -1
    low, high = sorted((edge + sign * 0.13, edge + sign * 0.47))
    box(POLY, min(x0, pad_x - 0.135), low, max(x1, pad_x + 0.135), high)
    pad_y = edge + sign * 0.335
    pad(pad_x, pad_y)
    return pad_y


def to_track(x, y, track):
    """Drain column at (x, y) onto a met2 track over a met1 strap."""
    mcon(x, y)
    wire(MET1, [(x, y), (track, y)], 0.32)
    via(track, y)


def supply_column(x, y0, y1):
    box(LI, x - 0.085, min(y0, y1), x + 0.085, max(y0, y1))


def tie(pad_x, pad_y, supply_x):
    """Gate pad onto a supply column beside it, as tall as the pad's li."""
    box(LI, min(pad_x, supply_x) - 0.085, pad_y - 0.175, max(pad_x, supply_x) + 0.085, pad_y + 0.175)


# PERIPHERY
def periphery():
    """Bitline load, replica precharge, detectors and drivers, top edge at y = 0."""
    tracks = {}

    # RBL PULL-UPS
    # The equaliser dummy and the replica precharge share one diffusion; the SA access dummy
    # sits beside them.
    top = -0.8
    row(2.085, top, 1.0, [("VDD", 0.29), 0.15, ("RBL", 0.34), 0.15, ("VDD", 0.29)])
    middle = top - 0.5
    mcon(RBL_X, middle)
    pre_y = gate_bar(2.375, 2.525, top, 1.8)
    stack(1.8, pre_y)
    box(MET2, 0.0, pre_y - 0.16, 1.96, pre_y + 0.16)
    label("RPRE_B", 0.2, pre_y, layer=MET2_TEXT)
    tie_y = gate_bar(2.865, 3.015, top, 2.94)
    tie(2.94, tie_y, 3.16)
    supply_column(3.16, middle, tie_y)
    row(3.8, middle + 0.21, 0.42, [("RBL", 0.29), 0.15, ("VDD", 0.29)])
    tie_y = gate_bar(4.09, 4.24, middle + 0.21, 4.165)
    tie(4.165, tie_y, 4.385)
    supply_column(4.385, middle, tie_y)
    mcon(3.945, middle)
    wire(MET1, [(RBL_X, middle), (3.945, middle)], 0.23)
    bands.append((top - 1.0, top, "P"))

    tap_top = top - 1.0 - 0.4
    for x in (2.23, 3.16, 4.385):
        supply_column(x, middle, tap_top - 0.2)
    tap_bottom = tap_row(tap_top, "NT")

    # DETECTOR PULL-UPS
    top = tap_bottom - 0.8
    row(0.9, top, 0.84, [("VDD", 0.29), 0.15, ("DET", 0.34), 0.15, ("VDD", 0.29)])
    row(2.95, top, 2.0, [("VDD", 0.29), 0.15, ("DONE", 0.34), 0.15, ("VDD", 0.34), 0.15,
                         ("DONE", 0.34), 0.15, ("VDD", 0.29)])
    rbl_y = gate_bar(1.19, 4.86, top, RBL_X)
    mcon(RBL_X, rbl_y)
    to_track(DET_X, top - 0.42, DET_X)
    tracks["DET"] = [top - 0.42]
    done_y = top - 1.0
    mcon(3.56, done_y)
    to_track(4.54, done_y, DONE_X)
    wire(MET1, [(3.56, done_y), (4.54, done_y)], 0.32)
    tracks["DONE"] = [done_y]
    for x in (1.045, 1.975, 3.095, 4.05, 5.005):
        supply_column(x, top - 0.4, tap_bottom + 0.2)
    bands.append((top - 2.0, top, "P"))

    # DETECTOR PULL-DOWNS AND THE WRITE STACK DUMMY
    top = top - 2.0 - 0.9
    row(1.365, top, 0.84, [("DET", 0.29), 0.15, ("VSS", 0.29)])
    row(3.1, top, 0.42, [("VSS", 0.29), 0.15, ("DONE", 0.29)])
    rbl_y = gate_bar(1.655, 3.54, top, RBL_X)
    mcon(RBL_X, rbl_y)
    det_y = top - 0.42
    mcon(DET_X, det_y)
    via(DET_X, det_y)
    tracks["DET"].append(det_y)
    to_track(3.685, top - 0.21, DONE_X)
    upper = top

    top = top - 0.84 - 0.4
    row(2.085, top, 1.0, [("VSS", 0.29), 0.15, ("RBL", 0.34), 0.15, ("VSS", 0.29)])
    bottom = top - 1.0
    mcon(RBL_X, top - 0.5)
    tie_y = gate_bar(2.375, 3.015, bottom, RBL_X, side="bottom")
    box(LI, 2.145, tie_y - 0.085, 3.245, tie_y + 0.085)
    tap_top = bottom - 0.8
    supply_column(1.95, upper - 0.42, top - 0.5)
    box(LI, 1.865, top - 0.585, 2.315, top - 0.165)
    supply_column(3.245, upper - 0.21, top - 0.5)
    for x in (2.23, 3.16):
        supply_column(x, top - 0.5, tap_top - 0.2)
    bands.append((upper - 0.84, upper, "N"))
    bands.append((bottom, top, "N"))
    tap_bottom = tap_row(tap_top, "PT")

    # RBL down from the column to the write stack dummy
    wire(MET1, [(RBL_X, 0.3), (RBL_X, top - 0.5)], 0.23)

    # SAE DRIVER PULL-UPS
    top = tap_bottom - 0.8
    row(0.9, top, 1.0, [("VDD", 0.29), 0.15, ("SEB", 0.34), 0.15, ("VDD", 0.29)])
    row(2.9, top, 1.75, [("VDD", 0.29), 0.15, ("SAE", 0.34), 0.15, ("VDD", 0.34), 0.15,
                         ("SAE", 0.34), 0.15, ("VDD", 0.29)])
    det_y = gate_bar(1.19, 1.83, top, DET_X)
    stack(DET_X, det_y)
    tracks["DET"].append(det_y)
    seb_y = gate_bar(3.19, 4.81, top, SEB_X)
    stack(SEB_X, seb_y)
    tracks["SEB"] = [seb_y]
    to_track(DET_X, top - 0.5, SEB_X)  # the SEB drain sits under the DET track
    tracks["SEB"].append(top - 0.5)
    sae_y = top - 0.875
    mcon(3.51, sae_y)
    mcon(4.49, sae_y)
    wire(MET1, [(3.51, sae_y), (4.49, sae_y)], 0.32)
    via(SAE_X, sae_y)
    tracks["SAE"] = [sae_y]
    bands.append((top - 1.75, top, "P"))

    tap_top = top - 1.75 - 0.4
    for x in (1.045, 1.975, 3.045, 4.0, 4.955):
        supply_column(x, top - 0.5, tap_top - 0.2)
    tap_bottom = tap_row(tap_top, "NT")

    # SAE DRIVER PULL-DOWNS
    bottom = tap_bottom - 0.6 - 0.75
    row(0.9, bottom + 0.5, 0.5, [("VSS", 0.29), 0.15, ("SEB", 0.34), 0.15, ("VSS", 0.29)])
    row(2.9, bottom + 0.75, 0.75, [("VSS", 0.29), 0.15, ("SAE", 0.34), 0.15, ("VSS", 0.34), 0.15,
                                   ("SAE", 0.34), 0.15, ("VSS", 0.29)])
    det_y = gate_bar(1.19, 1.83, bottom, DET_X, side="bottom")
    stack(DET_X, det_y)
    tracks["DET"].append(det_y)
    seb_y = gate_bar(3.19, 4.81, bottom, SEB_X, side="bottom")
    stack(SEB_X, seb_y)
    tracks["SEB"].append(seb_y)
    to_track(DET_X, bottom + 0.25, SEB_X)
    sae_y = bottom + 0.375
    mcon(3.51, sae_y)
    mcon(4.49, sae_y)
    wire(MET1, [(3.51, sae_y), (4.49, sae_y)], 0.32)
    via(SAE_X, sae_y)
    bands.append((bottom, bottom + 0.75, "N"))

    tap_top = bottom - 0.8
    for x in (1.045, 1.975, 3.045, 4.0, 4.955):
        supply_column(x, bottom + 0.3, tap_top - 0.2)
    tap_bottom = tap_row(tap_top, "PT")
    edge = tap_bottom - 0.2

    # TRACKS
    for name, x in (("DET", DET_X), ("SEB", SEB_X)):
        ys = tracks[name]
        wire(MET2, [(x, min(ys)), (x, max(ys))], 0.2)
    for name, x in (("SAE", SAE_X), ("DONE", DONE_X)):
        wire(MET2, [(x, max(tracks[name])), (x, edge + 0.1)], 0.2)
        box(MET2, x - 0.1, edge, x + 0.1, edge + 0.3)
        label(name, x, edge + 0.15, layer=MET2_TEXT)
    return edge


def wells_and_implants(top, bottom):
    """Full-width stripes: each band gets its implant, the p-type bands their n-well."""
    merged = {}
    for low, high, kind in bands:
        key = (round(high, 3), kind)
        merged[key] = (min(low, merged.get(key, (low, high))[0]), high, kind)
    ordered = sorted(merged.values(), key=lambda item: -item[1])
    edges = drawing.band_edges(ordered, top, bottom)
    for (low, high, kind), upper_edge, lower_edge in zip(ordered, edges, edges[1:]):
        box(drawing.BAND_IMPLANT[kind], 0.0, lower_edge, WIDTH, upper_edge)
        if drawing.BAND_WELL[kind]:
            box(NWELL, 0.0, lower_edge, WIDTH, upper_edge)


# REPLICA COLUMN
def column():
    """Sixteen cells from y = 0 down, rows paired on their bitline edges, with the tap column."""
    height = bitcell.HEIGHT
    for index in range(ROWS):
        mirrored = index % 2 == 1
        edge = -(index + 1 if not mirrored else index) * height
        bitcell.draw(canvas, CELL_X, edge, mirrored)

        # Q onto the VSS rail below it
        cell = bitcell.Placed(canvas, CELL_X, edge, mirrored)
        cell.box(LI, bitcell.Q_X - 0.085, bitcell.VSS_LI_Y[1], bitcell.Q_X + 0.085, bitcell.Q_LI_Y[0])

        # Wordline out to its contact, jogged away from the partner row's wordline
        cell.box(POLY, PAD_X - CELL_X, bitcell.WL_Y[0], -bitcell.WIDTH / 2, bitcell.WL_Y[1])
        cell.box(POLY, PAD_X - CELL_X - 0.135, bitcell.WL_Y[0], PAD_X - CELL_X + 0.135, 0.5)
        cell.pad(PAD_X - CELL_X, 0.5)
        cell.mcon(PAD_X - CELL_X, 0.5)

        # VSS rail on met2 out to the strap
        cell.box(MET2, VSS_STRAP - CELL_X - 0.16, bitcell.VSS_RAIL_Y - 0.16, 0.0, bitcell.VSS_RAIL_Y + 0.16)
        cell.via(VSS_STRAP - CELL_X, bitcell.VSS_RAIL_Y)

    # WORDLINES
    pairs = range(0, ROWS, 2)
    for index in pairs:
        edge = -(index + 1) * height
        if index >= ACTIVE_ROWS:
            box(MET1, VSS_STRAP - 0.15, edge - 1.0, PAD_X + 0.115, edge + 1.0)
    spine_top = -height + 0.5
    spine_bottom = -ACTIVE_ROWS * height + 0.5 - 0.145 - 0.5
    box(MET1, PAD_X - 0.115, spine_bottom, PAD_X + 0.115, spine_top + 0.145)
    via(PAD_X, RWL_Y)
    box(MET2, 0.0, RWL_Y - 0.16, PAD_X, RWL_Y + 0.16)
    label("RWL", 0.2, RWL_Y, layer=MET2_TEXT)

    # TAPS
    well_edge = height - bitcell.NWELL_Y
    implant_edge = height - (bitcell.PU_ROW[0] - 0.125)
    for index in pairs:
        edge = -(index + 1) * height
        tap(0.55, 1.25, edge + 0.205)
        box(LI, VSS_STRAP - 0.15, edge - 0.205, 1.25, edge + 0.205)
        box(MCON, VSS_STRAP - 0.085, edge - 0.085, VSS_STRAP + 0.085, edge + 0.085)
        box(PSDM, 0.0, edge - (height - implant_edge), IMPLANT_SPLIT, edge + (height - implant_edge))
        box(NSDM, IMPLANT_SPLIT, edge - (height - implant_edge), STRAP_WIDTH, edge + (height - implant_edge))
    bottom = -COLUMN_HEIGHT
    for index in range(0, ROWS + 1, 2):
        edge = -index * height
        centre = max(min(edge, -0.385), bottom + 0.385)
        tap(0.7, 1.6, centre + 0.205)
        rail = (max(edge - 0.17, bottom), min(edge + 0.17, 0.0))
        box(LI, 0.7, min(centre - 0.205, rail[0]), STRAP_WIDTH, max(centre + 0.205, rail[1]))
        box(NSDM, 0.0, max(edge - implant_edge, bottom), STRAP_WIDTH, min(edge + implant_edge, 0.0))
        box(NWELL, 0.0, max(edge - well_edge, bottom), STRAP_WIDTH, min(edge + well_edge, 0.0))

        # VDD rail onto the BLB track
        if edge == 0.0 or edge == bottom:
            inward = -1 if edge == 0.0 else 1
            box(LI, VDD_STRAP - 0.085, min(edge, edge + inward * 0.5),
                VDD_STRAP + 0.085, max(edge, edge + inward * 0.5))
            spot = edge + inward * 0.3
        else:
            spot = edge
        box(MCON, VDD_STRAP - 0.085, spot - 0.085, VDD_STRAP + 0.085, spot + 0.085)


# WHOLE CELL
def draw():
    global shift
    column()
    shift = -COLUMN_HEIGHT - 0.2
    edge = periphery()
    wells_and_implants(0.2, edge)
    box(MET1, VSS_STRAP - 0.15, edge, VSS_STRAP + 0.15, -shift)
    box(MET1, VDD_STRAP - 0.15, edge, VDD_STRAP + 0.15, 0.3)
    label("VSS", VSS_STRAP, -3.0)
    label("VDD", VDD_STRAP, -3.0)


def main(path):
    draw()
    drawing.write(path, canvas.cell("replica_sae"))


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/replica_sae.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    main(str(target))
