"""Cell sizes against the template, from the generators and from the committed LEF."""

import importlib
import pkgutil
from pathlib import Path

import klayout.db as kdb
import pytest

import skordel.cells
from skordel import pinrule
from skordel import template as tpl
from skordel.template import layer

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "template"
GENERATORS = sorted(module.name for module in pkgutil.iter_modules(skordel.cells.__path__)
                    if module.name.startswith("skordel_"))
LEFS = sorted(path for path in (ROOT / "lef").glob("*.lef") if path.stem != tpl.site)


def lef_sizes(path):
    macros = pinrule.parse(path.read_text(), str(path))
    half = tpl.rules.grid / 2
    return {name: (macro.width * half, macro.height * half) for name, macro in macros.items()}


def test_generators_exist():
    assert GENERATORS


@pytest.mark.parametrize("name", GENERATORS)
def test_boundary(name):
    cell = importlib.import_module(f"skordel.cells.{name}").build()
    index = cell.layout.find_layer(*layer("prBoundary"))
    assert index is not None, f"{name} has no prBoundary"
    box = kdb.Region(cell.top.begin_shapes_rec(index)).bbox().to_dtype(cell.layout.dbu)
    assert (box.left, box.bottom) == (0, 0)
    assert tpl.size_error(box.width(), box.height()) is None


def test_lef_files_exist():
    assert LEFS


@pytest.mark.parametrize("path", LEFS, ids=lambda path: path.stem)
def test_lef_size(path):
    for name, (width, height) in lef_sizes(path).items():
        assert tpl.size_error(width, height) is None, name


@pytest.mark.parametrize("case, fails", [("fits", False), ("tall", True), ("short", True), ("wide", True)])
def test_size_cases(case, fails):
    (width, height), = lef_sizes(CASES / f"{case}.lef").values()
    assert (tpl.size_error(width, height) is not None) == fails


def test_garbled_lef_fails():
    with pytest.raises(pinrule.PinRuleError):
        pinrule.parse("MACRO broken\n  SIZE 0.48 BY ;\nEND broken\n", "garbled")


# flexcell canvas values, with the numbers the template held before it took them
CANVAS = [
    ("tap_width", 0.30),
    ("nmos_well_space", 0.31),
    ("pmos_well_enclosure", 0.31),
    ("psd_pmos_enclosure", (0.18, 0.30)),
    ("metal1_landing_width", 0.21),
]
BANDS = [
    ("nmos_bottom", 0.48),
    ("nmos_top", 2.21),
    ("pmos_bottom", 2.83),
    ("pmos_top", 4.56),
    ("ntap_bottom", 4.89),
    ("psd_top", 4.86),
    ("pmos_side_margin", 0.18),
    ("pin_bar_height", 0.21),
]


@pytest.mark.parametrize("name, value", CANVAS + BANDS)
def test_canvas_numbers(name, value):
    assert getattr(tpl, name) == value


def test_canvas_against_rules():
    rules = tpl.rules
    assert tpl.tap_width == round(rules.cont + 2 * rules.cont_activ_enclosure, 3)
    assert tpl.nmos_well_space == max(rules.well_activ_space, rules.psd_ngate_space)
    assert tpl.pmos_well_enclosure == max(rules.well_activ_enclosure, rules.psd_pgate_enclosure)
    assert tpl.psd_pmos_enclosure == (rules.psd_activ_enclosure, rules.psd_pgate_enclosure)
    assert tpl.metal1_landing_width == round(rules.via1 + 2 * rules.via1_metal1_enclosure[0], 3)
