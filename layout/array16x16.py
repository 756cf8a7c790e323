import sys
from pathlib import Path

import bitcell
import drawing
from bitcell import HEIGHT, WIDTH
from drawing import LI, LICON, MET1, MET2, MET2_TEXT, NPC, NSDM, NWELL, POLY, PSDM, TAP

ROWS = 16
GROUPS = 4
COLUMNS_PER_GROUP = 4
STRAP_WIDTH = 2.4
GROUP_PITCH = STRAP_WIDTH + COLUMNS_PER_GROUP * WIDTH  # 16.4, the col_slice4 pitch

# STRAP COLUMN (from the group's left edge)
VDD_STRAP = (1.0, 1.3)  # where col_slice4's straps arrive from below
VSS_STRAP = (1.45, 1.75)
WL_CONTACT_X = 0.5
N_TAP = (1.15, HEIGHT - 0.385)  # inside the row, so the array's edge rows need no well outside
P_TAP = (1.6, bitcell.VSS_RAIL_Y)


def column_centre(column):
    group, index = divmod(column, COLUMNS_PER_GROUP)
    return STRAP_WIDTH + GROUP_PITCH * group + WIDTH * index + WIDTH / 2


def row_edge(row, rows):
    """The y of a row's bitline edge, and whether the row is mirrored (grows down from it)."""
    level = rows - 1 - row  # row 0 at the top
    if level % 2 == 0:
        return (level + 1) * HEIGHT, True
    return level * HEIGHT, False


def strap_column(cell):
    """One row of a strap column, in cell coordinates from the group's left edge."""
    box = cell.box

    # WORDLINE CONTACT
    # The poly line runs on through the strap column, so a missing contact only lengthens it.
    box(POLY, 0.0, bitcell.WL_Y[0], STRAP_WIDTH, bitcell.WL_Y[1])
    x, y = WL_CONTACT_X, bitcell.WL_STRAP_Y
    box(POLY, x - 0.135, bitcell.WL_Y[0], x + 0.135, bitcell.WL_Y[0] + 0.3)
    box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    cell.stack(x, y)

    # SUBSTRATE TAP
    x, y = P_TAP
    box(TAP, x - 0.205, y - 0.205, x + 0.205, y + 0.205)
    box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    box(PSDM, x - 0.33, y - 0.33, x + 0.33, y + 0.33)
    cell.stack(x, y)

    # WELL TAP
    x, y = N_TAP
    box(TAP, x - 0.205, y - 0.205, x + 0.205, y + 0.205)
    box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(LI, x - 0.085, y - 0.165, x + 0.085, bitcell.VDD_LI_Y[0])
    box(NSDM, x - 0.33, y - 0.33, x + 0.33, HEIGHT)
    box(LI, 0.0, bitcell.VDD_LI_Y[0], STRAP_WIDTH, bitcell.VDD_LI_Y[1])
    cell.mcon(x, y)

    # WELL
    box(NWELL, 0.0, bitcell.NWELL_Y, STRAP_WIDTH, HEIGHT)


def draw(canvas, rows=ROWS, groups=GROUPS):
    """The array with its bottom-left corner at (0, 0)."""
    width = groups * GROUP_PITCH
    height = rows * HEIGHT
    columns = groups * COLUMNS_PER_GROUP

    # CELLS AND STRAP COLUMNS
    for row in range(rows):
        edge, mirrored = row_edge(row, rows)
        for group in range(groups):
            left = group * GROUP_PITCH
            strap_column(bitcell.Placed(canvas, left, edge, mirrored))
        for column in range(columns):
            bitcell.draw(canvas, column_centre(column), edge, mirrored)

        # Row lines on met2: the wordline strap and VSS
        sign = -1 if mirrored else 1
        for middle in (bitcell.WL_STRAP_Y, bitcell.VSS_RAIL_Y):
            y = edge + sign * middle
            canvas.box(MET2, 0.0, y - 0.16, width, y + 0.16)
        canvas.label(f"WL{row}", 0.1, edge + sign * bitcell.WL_STRAP_Y, MET2_TEXT)

    # SUPPLY STRAPS
    for group in range(groups):
        left = group * GROUP_PITCH
        canvas.box(MET1, left + VDD_STRAP[0], 0.0, left + VDD_STRAP[1], height)
        canvas.box(MET1, left + VSS_STRAP[0], 0.0, left + VSS_STRAP[1], height)
    canvas.label("VDD", sum(VDD_STRAP) / 2, HEIGHT / 2)
    canvas.label("VSS", sum(VSS_STRAP) / 2, HEIGHT / 2)

    # BITLINE PORTS
    for column in range(columns):
        centre = column_centre(column)
        canvas.label(f"BL{column}", centre - bitcell.BL_X, 0.1)
        canvas.label(f"BLB{column}", centre + bitcell.BL_X, 0.1)


def main(path, name="array16x16", rows=ROWS, groups=GROUPS):
    canvas = drawing.Canvas()
    draw(canvas, rows, groups)
    drawing.write(path, canvas.cell(name))


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/array16x16.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    main(str(target))
