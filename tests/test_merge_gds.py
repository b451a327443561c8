"""Tests of the routed block's GDS merge."""

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from flow import merge_gds, platform
from skordel.template import layer

CASES = Path(__file__).resolve().parent / "cases"

# DEF files are kept out of the tree, so the probe block is written here.
BLOCK = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN probe_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2880 10080 ) ;
COMPONENTS 2 ;
    - cell0 probe_1 + PLACED ( 960 0 ) N ;
    - cell1 probe_1 + PLACED ( 960 5040 ) FS ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 1200 360 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( cell0 A ) ( cell1 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1200 0 ) ( 1200 8040 ) ;
END NETS
END DESIGN
"""


def setup(tmp_path, text=BLOCK, with_gds=True, cell_name="probe_1"):
    tech = CASES / "platform" / "tech.lef"
    (tmp_path / "gds.map").write_text(platform.gds_map(platform.layers(tech.read_text())))
    described = {"tech_lef": str(tech), "lef": [str(CASES / "merge" / "probe_1.lef")], "gds_map": str(tmp_path / "gds.map")}
    (tmp_path / "platform.json").write_text(json.dumps(described))
    (tmp_path / "gds").mkdir()
    if with_gds:
        layout = kdb.Layout()
        cell = layout.create_cell(cell_name)
        cell.shapes(layout.layer(*layer("Activ"))).insert(kdb.Box(300, 600, 660, 1400))
        cell.shapes(layout.layer(*layer("Metal1"))).insert(kdb.Box(95, 1895, 865, 2105))
        layout.write(str(tmp_path / "gds" / "probe_1.gds"))
    (tmp_path / "block.def").write_text(text)


def merge(tmp_path):
    return merge_gds.merge(tmp_path / "block.def", tmp_path / "platform.json", tmp_path / "gds", tmp_path / "block.gds")


def test_cells_as_drawn_and_pins_labelled(tmp_path):
    setup(tmp_path)
    assert merge(tmp_path)[0] == "probe_block"
    layout = kdb.Layout()
    layout.read(str(tmp_path / "block.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["probe_block"]
    top = layout.cell("probe_block")

    # the cells' own GDS, both rows
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(*layer("Activ"))))
    assert (activ ^ kdb.Region([kdb.Box(1260, 600, 1620, 1400), kdb.Box(1260, 8680, 1620, 9480)])).is_empty()

    # pin on metal, pin shape and name
    pin = kdb.Box(1100, 0, 1300, 720)
    for name in ("Metal2", "Metal2.pin"):
        assert (kdb.Region(pin) - kdb.Region(top.shapes(layout.layer(*layer(name))))).is_empty()
    texts = [shape.text for shape in top.shapes(layout.layer(*layer("Metal2.text"))).each() if shape.is_text()]
    assert any(text.string == "A" and pin.contains(text.trans.disp.to_p()) for text in texts)


def test_missing_cell_gds_fails(tmp_path):
    setup(tmp_path, with_gds=False)
    with pytest.raises(merge_gds.MergeError, match="no GDS for probe_1"):
        merge(tmp_path)


def test_cell_gds_of_another_cell_fails(tmp_path):
    setup(tmp_path, cell_name="probe_2")
    with pytest.raises(merge_gds.MergeError, match="no cell probe_1"):
        merge(tmp_path)


@pytest.mark.parametrize("text, reason", [
    (BLOCK.replace("END DESIGN\n", ""), "cut off"),
    (BLOCK.replace("+ PLACED ( 1200 360 ) N ;", "+ PLACED ( 1200 360 ) S ;"), "turned"),
    (BLOCK[:BLOCK.index("PINS 1")] + BLOCK[BLOCK.index("NETS 1"):], "no PINS"),
    (BLOCK.replace("LAYER Metal2 ( -100", "LAYER Activ ( -100"), "no metal"),
])
def test_bad_block_fails(tmp_path, text, reason):
    setup(tmp_path, text)
    with pytest.raises(merge_gds.MergeError, match=reason):
        merge(tmp_path)
    assert not (tmp_path / "block.gds").exists()


def test_command_fails_on_missing_def(tmp_path):
    setup(tmp_path)
    with pytest.raises(SystemExit) as stop:
        merge_gds.main([str(tmp_path / "absent.def"), str(tmp_path / "block.gds"),
                        "--platform", str(tmp_path / "platform.json"), "--gds", str(tmp_path / "gds")])
    assert "merge_gds:" in str(stop.value.code)
