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
