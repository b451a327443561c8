"""Tests of the pin rule check."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from skordel import pinrule
from skordel import template as tpl

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "pinrule"


def tracks_of(name):
    return pinrule.check_file(CASES / name)


# geometry
def test_endcap_met_passes():
    result = tracks_of("endcap_met.lef")
    assert result == {"pin_endcap_met": {"D": [tpl.metal2_track(0), tpl.metal2_track(1)]}}
    assert pinrule.failures(result) == []


def test_endcap_short_fails():
    result = tracks_of("endcap_short.lef")
    assert result == {"pin_endcap_short": {"D": [tpl.metal2_track(1)]}}
    assert pinrule.failures(result) == [("pin_endcap_short", "D", [tpl.metal2_track(1)])]


def test_side_short_fails():
    result = tracks_of("side_short.lef")
    assert result == {"pin_side_short": {"D": []}}
    assert pinrule.failures(result) == [("pin_side_short", "D", [])]


def test_rectangles_merged():
    assert tracks_of("split.lef") == {"pin_split": {"D": [tpl.metal2_track(0), tpl.metal2_track(1)]}}


def test_turned_via():
    result = tracks_of("turned.lef")
    assert result == {"pin_turned": {"D": [tpl.metal2_track(0), tpl.metal2_track(1)], "Q": []}}
    assert pinrule.failures(result) == [("pin_turned", "Q", [])]


@pytest.mark.parametrize("name", ["order_d_first.lef", "order_q_first.lef"])
def test_each_pin_counted(name):
    result = tracks_of(name)
    assert result == {"pin_order": {
        "D": [tpl.metal2_track(0), tpl.metal2_track(1), tpl.metal2_track(2)],
        "Q": [tpl.metal2_track(1)],
    }}
    assert pinrule.failures(result) == [("pin_order", "Q", [tpl.metal2_track(1)])]


def test_supplies_not_checked():
    assert set(tracks_of("endcap_met.lef")["pin_endcap_met"]) == {"D"}


# broken input
@pytest.mark.parametrize("name, message", [
    ("bad_rect_values.lef", "RECT takes 4 values, found 3"),
    ("bad_rect_cut.lef", "file ends inside the RECT statement"),
    ("bad_pin_statement.lef", "unknown statement ANTENNAGATEAREA in PIN D"),
    ("bad_no_size.lef", "MACRO pin_bad has no SIZE"),
    ("bad_macro_end.lef", "MACRO pin_bad ends with END LIBRARY"),
    ("bad_library_end.lef", "file ends without END LIBRARY"),
    ("bad_off_grid.lef", "off the"),
    ("bad_no_layer.lef", "RECT before any LAYER"),
    ("bad_polygon.lef", "unknown statement POLYGON in PORT"),
    ("bad_empty.lef", "empty file"),
])
def test_broken_lef_raises(name, message):
    with pytest.raises(pinrule.PinRuleError, match=message):
        pinrule.check_file(CASES / name)


def test_missing_file_raises():
    with pytest.raises(pinrule.PinRuleError, match="absent.lef: no such LEF file"):
        pinrule.check_files([CASES / "endcap_met.lef", CASES / "absent.lef"])


def test_macro_twice_raises():
    with pytest.raises(pinrule.PinRuleError, match="MACRO pin_order is also in an earlier file"):
        pinrule.check_files([CASES / "order_d_first.lef", CASES / "order_q_first.lef"])


# command line
def test_main_pass(capsys):
    assert pinrule.main([str(CASES / "endcap_met.lef")]) == 0
    assert capsys.readouterr().out.splitlines() == ["pin_endcap_met D 2 PASS"]


def test_main_fail(capsys):
    assert pinrule.main([str(CASES / "endcap_met.lef"), str(CASES / "endcap_short.lef")]) == 1
    assert capsys.readouterr().out.splitlines() == ["pin_endcap_met D 2 PASS", "pin_endcap_short D 1 FAIL"]


@pytest.mark.parametrize("name", ["absent.lef", "bad_rect_values.lef"])
def test_main_unreadable(name, capsys):
    assert pinrule.main([str(CASES / "endcap_met.lef"), str(CASES / name)]) == 1
    output = capsys.readouterr()
    assert output.out.splitlines() == ["pin_endcap_met D 2 PASS"]
    assert name in output.err


def test_module_exit_status():
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "skordel.pinrule", str(CASES / "endcap_short.lef")]
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.splitlines() == ["pin_endcap_short D 1 FAIL"]


# committed library
def test_committed_lef():
    paths = sorted(path for path in (ROOT / "lef").glob("*.lef") if path.stem != tpl.site)
    assert paths
    result = pinrule.check_files(paths)
    assert set(result) == {path.stem for path in paths}
    assert pinrule.failures(result) == []
