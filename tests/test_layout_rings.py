"""Guard-ring checks on the generated output-stage layout (ci size): the good layout passes,
a gap cut into either ring or a missing supply label is caught."""
from pathlib import Path

import klayout.db as db
import pytest

from padriver.layout.primitives import layer_map


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> Path:
    from padriver.gen.output_stage import sized_params
    from padriver.layout.output_stage import build
    path = tmp_path_factory.mktemp("rings") / "pa_output_stage.gds"
    build(sized_params("ci")).write(str(path))
    return path


def _layer(ly, name):
    ld = layer_map()[name]
    return ly.layer(ld[0], ld[1])


def _cut(src: Path, dst: Path, box_of) -> Path:
    """Copy of `src` with a box (µm, from `box_of(layout, top)`) removed from the tie layers."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell("pa_output_stage")
    cut = db.Region(box_of(ly, top).to_itype(ly.dbu))
    for name in ("Activ.drawing", "pSD.drawing", "Cont.drawing", "Metal1.drawing"):
        shapes = top.shapes(_layer(ly, name))
        reg = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(reg)
    ly.write(str(dst))
    return dst


def _tie_bbox(ly, top, kind) -> db.DBox:
    act = db.Region(top.begin_shapes_rec(_layer(ly, "Activ.drawing")))
    psd = db.Region(top.begin_shapes_rec(_layer(ly, "pSD.drawing")))
    nw = db.Region(top.begin_shapes_rec(_layer(ly, "NWell.drawing")))
    tie = ((act & psd) - nw) if kind == "ptap" else ((act & nw) - psd)
    biggest = max(tie.merged().each(), key=lambda p: p.bbox().area())
    return biggest.bbox().to_dtype(ly.dbu)


def test_rings_pass_on_generated_layout(gds):
    from padriver.layout.checks import check_rings
    assert check_rings(gds) == []


def test_gap_in_ptap_ring_fails(gds, tmp_path):
    from padriver.layout.checks import check_rings

    def box(ly, top):  # across the left side, above the tie strip
        b = _tie_bbox(ly, top, "ptap")
        return db.DBox(b.left - 0.5, b.top - 6.0, b.left + 1.0, b.top - 5.0)
    problems = check_rings(_cut(gds, tmp_path / "gap_ptap.gds", box))
    assert any("outside the ptap ring" in p for p in problems), problems


def test_gap_in_ntap_ring_fails(gds, tmp_path):
    from padriver.layout.checks import check_rings

    def box(ly, top):  # across the left side of the n-well tie
        b = _tie_bbox(ly, top, "ntap")
        return db.DBox(b.left - 0.3, b.center().y - 0.5, b.left + 0.8, b.center().y + 0.5)
    problems = check_rings(_cut(gds, tmp_path / "gap_ntap.gds", box))
    assert any("ntap" in p for p in problems), problems


def test_unlabelled_supply_fails(gds, tmp_path):
    from padriver.layout.checks import check_rings
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("pa_output_stage")
    shapes = top.shapes(_layer(ly, "Metal1.text"))
    for s in list(shapes.each()):
        if s.is_text() and s.text_string == "vdd":
            shapes.erase(s)
    path = tmp_path / "no_vdd.gds"
    ly.write(str(path))
    problems = check_rings(path)
    assert any("ntap ring is on net" in p for p in problems), problems
