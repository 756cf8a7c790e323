import datetime

import gdstk

# LAYERS (sky130A.map)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET1_TEXT = (68, 5)
MET2_TEXT = (69, 5)
MET3_TEXT = (70, 5)

GRID = 0.005

# A fixed date in the GDS header, so that a redraw gives the same bytes
STAMP = datetime.datetime(2026, 1, 1)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# BANDS
# Device bands are (bottom, top, kind): P and NT lie in the n-well, N and PT outside it.
BAND_IMPLANT = {"P": PSDM, "NT": NSDM, "N": NSDM, "PT": PSDM}
BAND_WELL = {"P": True, "NT": True, "N": False, "PT": False}


def band_edges(ordered, top, bottom):
    """Implant and well edges between bands ordered from the top, from top down to bottom. An
    n-well edge keeps 0.18 inside to its own diffusion and 0.34 to the other."""
    edges = [top]
    for upper, lower in zip(ordered, ordered[1:]):
        gap_top, gap_bottom = upper[0], lower[1]
        if gap_top - gap_bottom < 0.25:
            raise ValueError(f"bands at {upper} and {lower} are too close")
        if BAND_WELL[upper[2]] != BAND_WELL[lower[2]]:
            inside, outside = 0.18, 0.34
            if BAND_WELL[upper[2]]:
                low, high = gap_bottom + outside, gap_top - inside
            else:
                low, high = gap_bottom + inside, gap_top - outside
            if low > high + 1e-9:
                raise ValueError(f"no room for the n-well edge between {upper} and {lower}")
            edges.append((low + high) / 2)
        else:
            edges.append((gap_top + gap_bottom) / 2)
    edges.append(bottom)
    return edges


def unplaced(x0, y0, x1, y1, **options):
    return x0, y0, x1, y1


class Canvas:
    """Shapes and labels of one cell.

    place(x0, y0, x1, y1, **options) maps a box as drawn to the cell's coordinates; a script
    that draws repeated strips or stretches its rows passes its own.
    """

    def __init__(self, place=unplaced):
        self.place = place
        self.shapes = {}
        self.labels = []

    def box(self, layer, x0, y0, x1, y1, **options):
        x0, y0, x1, y1 = self.place(x0, y0, x1, y1, **options)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.setdefault(layer, []).append(
            gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def wire(self, layer, points, width):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def label(self, text, x, y, layer=MET1_TEXT, **options):
        x, y, _, _ = self.place(x, y, x, y, **options)
        self.labels.append(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    # CONTACTS
    def licon_column(self, x, y0, y1):
        """Diffusion contacts between y0 and y1 with li1 over them."""
        count = max(1, int((y1 - y0 - 0.16 + 0.17 + 1e-9) / 0.34))
        span = count * 0.34 - 0.17
        start = (y0 + y1) / 2 - span / 2
        for index in range(count):
            bottom = start + index * 0.34
            self.box(LICON, x - 0.085, bottom, x + 0.085, bottom + 0.17)
        self.box(LI, x - 0.085, start - 0.08, x + 0.085, start + span + 0.08)

    def mcon(self, x, y, tall=True):
        self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if tall:
            self.box(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)
        else:
            self.box(MET1, x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def via(self, x, y):
        self.box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def stack(self, x, y):
        """li1 up to met2."""
        self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.via(x, y)

    def pad(self, x, y, along="v"):
        """Poly contact pad centred on (x, y)."""
        self.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if along == "v":
            self.box(LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
        else:
            self.box(LI, x - 0.175, y - 0.085, x + 0.175, y + 0.085)
        self.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    # DEVICES
    def row(self, left, top, width, parts):
        """One diffusion strip with vertical gates.

        parts runs left to right: ("net", length) for a region, a bare number for a gate of
        that length. A net starting with "~" is left uncontacted.
        """
        bottom = top - width
        x = left
        for part in parts:
            if isinstance(part, tuple):
                net, length = part
                if not net.startswith("~"):
                    self.licon_column(x + length / 2, bottom, top)
                x += length
            else:
                self.box(POLY, x, bottom - 0.13, x + part, top + 0.13)
                x += part
        self.box(DIFF, left, bottom, x, top)

    def link(self, x, length, low, high):
        """Gate poly running on across the gap between two rows."""
        self.box(POLY, x - length / 2, low, x + length / 2, high)

    # OUTPUT
    def cell(self, name, library=None):
        """The merged shapes as a gdstk cell. Neighbouring npc pieces are closed into one strip."""
        cell = gdstk.Cell(name)
        for layer, polygons in self.shapes.items():
            merged = gdstk.boolean(polygons, [], "or", layer=layer[0], datatype=layer[1])
            if layer == NPC:
                merged = gdstk.offset(merged, 0.135, join="miter", layer=layer[0], datatype=layer[1])
                merged = gdstk.offset(merged, -0.135, join="miter", layer=layer[0], datatype=layer[1])
            cell.add(*merged)
        cell.add(*self.labels)
        if library is not None:
            library.add(cell)
        return cell


def write(path, *cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(*cells)
    library.write_gds(str(path), timestamp=STAMP)
