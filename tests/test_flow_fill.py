"""flow/fill.py on small hand-made layouts."""

import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import fill  # noqa: E402


def block(*shapes):
    """A 100 x 100 um die with the given (layer, datatype, box) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    cell.shapes(layout.layer(*fill.BOUNDARY)).insert(db.DBox(0, 0, 100, 100))
    for number, datatype, box in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    return layout, cell


def filler(layout, cell, number):
    return fill.region(layout, cell, (number, fill.FILLER))


# Empty die
def test_empty_die_gets_the_pattern_count():
    layout, cell = block()
    print("filling an empty 100 x 100 um die")
    fill.fill_block(layout, cell)

    # 19 x 24 units in the 98 um square inside the edge margin, two bars each
    assert fill.shape_count(layout, cell, (fill.GATPOLY, fill.FILLER)) == 2 * 19 * 24
    assert fill.density(layout, cell, fill.GATPOLY) == pytest.approx(19 * 24 * 2 * 4.2 * 1.0 / 1e4)
    for number in fill.METALS.values():
        assert fill.density(layout, cell, number) == pytest.approx(0.5891, abs=1e-4)


def test_fill_stays_inside_the_edge_margin():
    layout, cell = block()
    fill.fill_block(layout, cell)
    inside = db.Region(db.DBox(1, 1, 99, 99).to_itype(layout.dbu))
    for number in (fill.ACTIV, fill.GATPOLY, *fill.METALS.values()):
        assert (filler(layout, cell, number) - inside).is_empty()


# Rules between filler and drawn shapes
def test_metal_filler_keeps_its_space_to_metal():
    layout, cell = block((8, 0, (40, 40, 60, 60)))
    fill.fill_block(layout, cell)
    metal = fill.region(layout, cell, (8, 0))
    near = metal.sized(int(0.42 / layout.dbu) - 1)
    assert not filler(layout, cell, 8).is_empty()
    assert (filler(layout, cell, 8) & near).is_empty()


def test_front_fill_keeps_away_from_gatpoly_and_nwell():
    layout, cell = block((fill.GATPOLY, 0, (10, 10, 20, 12)), (fill.NWELL, 0, (50, 50, 90, 90)))
    fill.fill_block(layout, cell)
    gate = fill.region(layout, cell, (fill.GATPOLY, 0))
    nwell_edge = fill.ring(fill.region(layout, cell, (fill.NWELL, 0)), int(0.999 / layout.dbu))
    activ = filler(layout, cell, fill.ACTIV)
    assert (activ & gate.sized(int(1.099 / layout.dbu))).is_empty()
    assert (activ & nwell_edge).is_empty()
    assert (filler(layout, cell, fill.GATPOLY) & gate.sized(int(1.099 / layout.dbu))).is_empty()


def test_gatpoly_filler_crosses_activ_filler_with_end_caps():
    layout, cell = block()
    fill.fill_block(layout, cell)
    activ = filler(layout, cell, fill.ACTIV)
    bars = filler(layout, cell, fill.GATPOLY)
    # GFil.j: Activ filler edges inside GatPoly filler need 0.18 um of it beyond
    assert activ.enclosed_check(bars, int(0.18 / layout.dbu)).is_empty()
    assert not (activ & bars).is_empty()


def test_dense_pattern_is_refused():
    layout, cell = block()
    tight = [({fill.ACTIV: [(0.0, 0.0, 4.8, 4.8)]}, 5.0, 5.0, 0.42)]
    with pytest.raises(fill.FillError):
        fill.fill(layout, cell, fill.region(layout, cell, fill.BOUNDARY), tight, "TIGHT")


# Command line
def test_command_writes_a_filled_gds(tmp_path, capsys):
    layout, _ = block((8, 0, (40, 40, 60, 60)))
    given, written = tmp_path / "block.gds", tmp_path / "filled.gds"
    layout.write(str(given))
    assert fill.main([str(given), str(written)]) == 0
    printed = capsys.readouterr().out
    assert "fill: Metal1" in printed and "density" in printed
    result = db.Layout()
    result.read(str(written))
    assert fill.density(result, result.top_cell(), 8) > 0.35


@pytest.mark.parametrize("content", [None, b"not a GDS file\n"])
def test_missing_or_garbled_gds_fails(tmp_path, content):
    given = tmp_path / "block.gds"
    if content is not None:
        given.write_bytes(content)
    assert fill.main([str(given), str(tmp_path / "filled.gds")]) == 1
    assert not (tmp_path / "filled.gds").exists()


def test_layout_without_boundary_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("block").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 10))
    given = tmp_path / "block.gds"
    layout.write(str(given))
    assert fill.main([str(given), str(tmp_path / "filled.gds")]) == 1
