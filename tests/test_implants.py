"""Diffusion and taps enclosed by 0.125 um of their own implant (nsd.5a and psd.5a of the SKY130
rules), on the GDS of every drawn block. The KLayout deck that signoff runs (sky130A_mr.drc) has no
such rule, and signoff's Magic DRC did not report a diffusion that ended on its nsdm edge, so this
check stands in for both. As the rules do, it exempts an edge where the diffusion butts diffusion
under the other implant; it exempts any part of the 0.125 um ring over such diffusion, so it can
miss a short enclosure right beside a butted tap."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from drawing import DIFF, NSDM, PSDM, TAP  # noqa: E402

ENCLOSURE = 0.125
BLOCKS = ["col_slice4", "array16x16", "replica_sae"]


def draw(block, folder):
    """The block's GDS as its script in folder draws it."""
    path = folder / f"{block}.gds"
    subprocess.run([sys.executable, str(folder / "layout" / f"{block}.py"), str(path)], check=True)
    return path


def short_enclosures(path, block):
    """Pieces of the 0.125 um ring around each implant's diffusion and taps that the implant
    leaves uncovered, as (rule, x, y) at each piece's centre."""
    cell = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == block)

    def shapes(layer):
        return cell.get_polygons(layer=layer[0], datatype=layer[1])

    active = gdstk.boolean(shapes(DIFF), shapes(TAP), "or")
    implanted = {NSDM: gdstk.boolean(active, shapes(NSDM), "and"),
                 PSDM: gdstk.boolean(active, shapes(PSDM), "and")}
    found = []
    for rule, implant, other in (("nsd.5a", NSDM, PSDM), ("psd.5a", PSDM, NSDM)):
        ring = gdstk.offset(implanted[implant], ENCLOSURE, join="miter")
        bare = gdstk.boolean(gdstk.boolean(ring, shapes(implant), "not"), implanted[other], "not")
        for piece in bare:
            if piece.area() > 1e-6:
                (x0, y0), (x1, y1) = piece.bounding_box()
                found.append((rule, round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
    return found


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    (folder / "layout").symlink_to(ROOT / "layout")
    return {block: draw(block, folder) for block in BLOCKS}


@pytest.mark.parametrize("block", BLOCKS)
def test_implant_encloses_diffusion(drawn, block):
    assert short_enclosures(drawn[block], block) == []


def test_cell_nsdm_on_its_edge_is_found(tmp_path):
    """tests/faults/bitcell_nsdm_at_edge.patch stops the cell's nsdm on its edges: the array's
    group edges and the replica column's right edge must be found."""
    subprocess.run(["cp", "-r", str(ROOT / "layout"), str(tmp_path)], check=True)
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "bitcell_nsdm_at_edge.patch")],
                   cwd=tmp_path, check=True)
    for block, edges in (("array16x16", [2.4, 16.4, 18.8, 32.8, 35.2, 49.2, 51.6, 65.6]),
                         ("replica_sae", [5.9])):
        found = [x for rule, x, y in short_enclosures(draw(block, tmp_path), block) if rule == "nsd.5a"]
        for edge in edges:
            assert any(abs(x - edge) < 0.1 for x in found), (block, edge)
