"""Wide-line spacing of the drawn blocks, notches included.

SG13G2 Layout Rules, sections 5.16 and 5.17, widen the minimum space beside a wide line: M1.e and
Mn.e beside a line over 0.3 um (Metal1) or 0.39 um (Metal2 to Metal5) with a parallel run over
1 um, M1.f and Mn.f beside a line over 10 um with a run over 10 um. The kit's KLayout deck, which
the sign-off's DRC runs, measures them as a separation between the metal and its own wide part.
Run here by the kit's run_drc.py on two 20 um Metal5 plates 0.55 um apart, it reports no M5.f,
with the plates apart and with them joined by a bridge (the two cases below). This test measures
the same rules as spaces of the merged metal, between shapes and inside one (notches). It reads
the GDS that `make test` draws first.
"""
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("tia_core", "output_buffer", "postamp")
# layer: GDS number, then (space, width over which it applies, parallel run over which it applies) in um
RULES = {
    "Metal1": (8, [("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0)]),
    **{f"Metal{n}": (number, [(f"M{n}.e", 0.24, 0.39, 1.0), (f"M{n}.f", 0.6, 10.0, 10.0)])
       for n, number in ((2, 10), (3, 30), (4, 50), (5, 67))},
}


def wide_line_misses(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    dbu = layout.dbu

    def grid(um):
        return int(round(um / dbu))

    misses = []
    for layer, (number, rules) in RULES.items():
        index = layout.find_layer(number, 0)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        for name, space, width, run in rules:
            wide = metal.sized(-grid(width / 2)).sized(grid(width / 2))
            # space_check takes notches inside one shape as well as gaps between shapes
            pairs = metal.space_check(grid(space), False, db.Metrics.Projection, None, grid(run) + 1, None)
            for pair in pairs.each():
                beside_wide = any(not wide.interacting(db.Region(edge.bbox().enlarged(1, 1))).is_empty()
                                  for edge in (pair.first, pair.second))
                if beside_wide:
                    center = pair.bbox().center().to_dtype(dbu)
                    misses.append(f"{name} at ({center.x:g}, {center.y:g})")
    return misses


@pytest.mark.parametrize("block", BLOCKS)
def test_wide_line_spacing(block):
    path = ROOT / "build" / "gds" / f"{block}.gds"
    assert path.is_file(), f"{path} is missing; make test draws it"
    assert wide_line_misses(path) == []


@pytest.mark.parametrize("bridge", [False, True], ids=["apart", "joined"])
def test_space_beside_wide_line_is_caught(tmp_path, bridge):
    # Two 20 um Metal5 plates 0.55 um apart. Joined by a 2 um bridge 4 um from the left, they are
    # one shape with a notch of 4 um run, under M5.f's 10 um, and one of 14 um run, over it.
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plates")
    metal5 = layout.layer(67, 0)
    boxes = [db.DBox(0, 0, 20, 20), db.DBox(0, 20.55, 20, 40.55)] + [db.DBox(4, 20, 6, 20.55)] * bridge
    for box in boxes:
        top.shapes(metal5).insert(box)
    path = tmp_path / "plates.gds"
    layout.write(str(path))
    assert wide_line_misses(path) == (["M5.f at (13, 20.275)"] if bridge else ["M5.f at (10, 20.275)"])
