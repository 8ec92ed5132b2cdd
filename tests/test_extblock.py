import klayout.db as db
import pytest

from layout.extblock import EXTBLOCK, GATPOLY, POLYRES, PSD, SALBLOCK, add_extblock


def um(layout, value):
    return round(value / layout.dbu)


def write_units(path, centres, extblock=False):
    """rppd units as Magic writes them: heads on GatPoly, body on PolyRes, 1 um by 4 um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for x in centres:
        def box(layer, x1, y1, x2, y2):
            top.shapes(layout.layer(*layer)).insert(
                db.Box(um(layout, x + x1), um(layout, y1), um(layout, x + x2), um(layout, y2)))
        box(POLYRES, -0.5, -2.0, 0.5, 2.0)
        box(GATPOLY, -0.5, 2.0, 0.5, 2.43)
        box(GATPOLY, -0.5, -2.43, 0.5, -2.0)
        box(SALBLOCK, -0.7, -2.0, 0.7, 2.0)
        box(PSD, -0.68, -2.61, 0.68, 2.61)
        if extblock:
            box(EXTBLOCK, -0.7, -2.7, 0.7, 2.7)
    layout.write(str(path))


def read_layers(path, *layers):
    """The layout comes back too, because the regions read from it live only as long as it."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return layout, [db.Region(top.begin_shapes_rec(layout.layer(*layer))) for layer in layers]


def test_neighbours_share_one_block_with_the_enclosure(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write_units(source, [0.0, 1.48])
    add_extblock(str(source), str(target))

    layout, (block, heads, bodies) = read_layers(target, EXTBLOCK, GATPOLY, POLYRES)
    poly = (heads + bodies).merged()
    assert heads.count() == 4 and bodies.count() == 2
    assert block.count() == 1
    assert (poly.sized(um(layout, 0.18)) - block).is_empty()
    # Bridging the 0.48 um gap reaches about 0.3 um from the poly corners, and no further
    assert (block - poly.sized(um(layout, 0.31))).is_empty()


def test_units_far_apart_keep_their_own_blocks(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write_units(source, [0.0, 5.0])
    add_extblock(str(source), str(target))
    layout, (block,) = read_layers(target, EXTBLOCK)
    assert block.count() == 2


def test_layout_without_rppd_is_refused(tmp_path):
    source = tmp_path / "in.gds"
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(*GATPOLY)).insert(db.Box(0, 0, 130, 2000))
    layout.write(str(source))
    with pytest.raises(SystemExit, match="no rppd body"):
        add_extblock(str(source), str(tmp_path / "out.gds"))


def test_layout_with_extblock_already_is_refused(tmp_path):
    source = tmp_path / "in.gds"
    write_units(source, [0.0], extblock=True)
    with pytest.raises(SystemExit, match="already holds"):
        add_extblock(str(source), str(tmp_path / "out.gds"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        add_extblock(str(tmp_path / "absent.gds"), str(tmp_path / "out.gds"))
