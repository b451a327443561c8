"""Pin rule: every signal pin offers a Via1 on enough Metal2 tracks."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import template as tpl
from .template import rules

SUPPLY_USES = ("POWER", "GROUND")
USES = ("SIGNAL", "ANALOG", "CLOCK") + SUPPLY_USES
DIRECTIONS = (["INPUT"], ["OUTPUT"], ["OUTPUT", "TRISTATE"], ["INOUT"], ["FEEDTHRU"])
SHAPES = ("ABUTMENT", "RING", "FEEDTHRU")
CLASSES = ("CORE", "PAD", "BLOCK", "COVER", "RING", "ENDCAP")
SYMMETRIES = ("X", "Y", "R90")


class PinRuleError(Exception):
    pass


def units(value):
    """Microns to half grid steps."""
    steps = value / rules.grid
    if not math.isfinite(steps) or abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{value} um is off the {rules.grid} um grid")
    return 2 * round(steps)


# via reach from its centre, (x, y), in both orientations
_half = rules.via1 / 2
_side, _end = rules.via1_metal1_enclosure
REACHES = (
    (units(_half + _end), units(_half + _side)),
    (units(_half + _side), units(_half + _end)),
)


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    metal1: list = field(default_factory=list)

    @property
    def signal(self):
        return self.use not in SUPPLY_USES


@dataclass
class Macro:
    name: str
    width: int = None
    height: int = None
    pins: dict = field(default_factory=dict)


class Reader:
    def __init__(self, text, source):
        self.source = source
        self.words = []
        for number, line in enumerate(text.splitlines(), 1):
            for word in line.split("#", 1)[0].split():
                self.words.append((word, number))
        self.position = 0
        self.line = 0

    def fail(self, message):
        raise PinRuleError(f"{self.source}, line {self.line}: {message}")

    def at_end(self):
        return self.position >= len(self.words)

    def next(self, missing):
        if self.at_end():
            self.fail(f"file ends {missing}")
        word, self.line = self.words[self.position]
        self.position += 1
        return word

    def statement(self, keyword, counts):
        values = []
        while True:
            word = self.next(f"inside the {keyword} statement, no ';'")
            if word == ";":
                break
            values.append(word)
        if len(values) not in counts:
            expected = " or ".join(str(count) for count in counts)
            self.fail(f"{keyword} takes {expected} values, found {len(values)}: {' '.join(values) or 'none'}")
        return values

    def choice(self, keyword, allowed):
        value = self.statement(keyword, (1,))[0]
        if value not in allowed:
            self.fail(f"{keyword} {value} is none of {', '.join(allowed)}")
        return value

    def number(self, word):
        try:
            value = float(word)
        except ValueError:
            self.fail(f"{word} is not a number")
        try:
            return units(value)
        except ValueError as problem:
            self.fail(str(problem))

    def close(self, kind, name):
        found = self.next(f"inside {kind} {name}, no END {name}")
        if found != name:
            self.fail(f"{kind} {name} ends with END {found}")

    # library
    def library(self):
        if not self.words:
            raise PinRuleError(f"{self.source}: empty file")
        macros = {}
        while True:
            word = self.next("without END LIBRARY")
            if word == "END":
                self.close("the library", "LIBRARY")
                if not self.at_end():
                    self.next("")
                    self.fail("text after END LIBRARY")
                return macros
            if word == "MACRO":
                macro = self.macro()
                if macro.name in macros:
                    self.fail(f"MACRO {macro.name} is defined twice")
                macros[macro.name] = macro
            elif word == "SITE":
                self.site()
            elif word in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
                self.statement(word, (1,))
            else:
                self.fail(f"unknown statement {word} in the library")

    def site(self):
        name = self.next("after SITE")
        while True:
            word = self.next(f"inside SITE {name}, no END {name}")
            if word == "END":
                self.close("SITE", name)
                return
            if word == "CLASS":
                self.choice(word, CLASSES)
            elif word == "SYMMETRY":
                self.symmetry()
            elif word == "SIZE":
                self.size()
            else:
                self.fail(f"unknown statement {word} in SITE {name}")

    def size(self):
        width, by, height = self.statement("SIZE", (3,))
        if by != "BY":
            self.fail(f"SIZE {width} {by} {height} has no BY")
        return self.number(width), self.number(height)

    def symmetry(self):
        for value in self.statement("SYMMETRY", (1, 2, 3)):
            if value not in SYMMETRIES:
                self.fail(f"SYMMETRY {value} is none of {', '.join(SYMMETRIES)}")

    # macro
    def macro(self):
        macro = Macro(self.next("after MACRO"))
        while True:
            word = self.next(f"inside MACRO {macro.name}, no END {macro.name}")
            if word == "END":
                self.close("MACRO", macro.name)
                break
            if word == "SIZE":
                macro.width, macro.height = self.size()
            elif word == "PIN":
                pin = self.pin()
                if pin.name in macro.pins:
                    self.fail(f"PIN {pin.name} of MACRO {macro.name} is defined twice")
                macro.pins[pin.name] = pin
            elif word == "OBS":
                self.geometry("OBS")
            elif word == "ORIGIN":
                # RECT values are taken as cell coordinates
                if [self.number(value) for value in self.statement(word, (2,))] != [0, 0]:
                    self.fail(f"MACRO {macro.name} has its ORIGIN away from 0 0")
            elif word == "CLASS":
                if self.statement(word, (1, 2))[0] not in CLASSES:
                    self.fail(f"unknown CLASS in MACRO {macro.name}")
            elif word == "FOREIGN":
                self.statement(word, (1, 3, 4))
            elif word == "SYMMETRY":
                self.symmetry()
            elif word == "SITE":
                self.statement(word, (1,))
            else:
                self.fail(f"unknown statement {word} in MACRO {macro.name}")
        if macro.width is None:
            self.fail(f"MACRO {macro.name} has no SIZE")
        return macro

    def pin(self):
        pin = Pin(self.next("after PIN"))
        ports = 0
        while True:
            word = self.next(f"inside PIN {pin.name}, no END {pin.name}")
            if word == "END":
                self.close("PIN", pin.name)
                break
            if word == "PORT":
                ports += 1
                for name, box in self.geometry("PORT"):
                    if name == "Metal1":
                        pin.metal1.append(box)
            elif word == "USE":
                pin.use = self.choice(word, USES)
            elif word == "DIRECTION":
                if self.statement(word, (1, 2)) not in DIRECTIONS:
                    self.fail(f"unknown DIRECTION in PIN {pin.name}")
            elif word == "SHAPE":
                self.choice(word, SHAPES)
            else:
                self.fail(f"unknown statement {word} in PIN {pin.name}")
        if not ports:
            self.fail(f"PIN {pin.name} has no PORT")
        return pin

    def geometry(self, block):
        """(layer, box) of a PORT or OBS block, up to its bare END."""
        shapes = []
        name = None
        while True:
            word = self.next(f"inside {block}, no END")
            if word == "END":
                return shapes
            if word == "LAYER":
                name = self.statement(word, (1,))[0]
            elif word == "RECT":
                values = [self.number(value) for value in self.statement(word, (4,))]
                if name is None:
                    self.fail(f"RECT before any LAYER in {block}")
                x1, y1, x2, y2 = values
                shapes.append((name, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
            else:
                self.fail(f"unknown statement {word} in {block}")


def parse(text, source="<text>"):
    """{cell: Macro} of a LEF text."""
    return Reader(text, source).library()


def tracks(macro, pin):
    """x of each Metal2 track inside the cell where a Via1 fits in the pin's Metal1."""
    shapes = kdb.Region()
    for box in pin.metal1:
        shapes.insert(kdb.Box(*box))
    shapes.merge()
    if shapes.is_empty():
        return []

    # klayout drops zero-area results, so the erosion stays one half grid step short of the via
    # reach: an exact fit leaves a sliver two units wide, one grid step less leaves nothing
    eroded = [shapes.sized(1 - reach_x, 1 - reach_y, 2) for reach_x, reach_y in REACHES]
    bottom, top = shapes.bbox().bottom, shapes.bbox().top

    found = []
    index = 0
    while units(tpl.metal2_track(index)) < macro.width:
        x = units(tpl.metal2_track(index))
        line = kdb.Region(kdb.Box(x - 1, bottom, x + 1, top))
        if any(not (centres & line).is_empty() for centres in eroded):
            found.append(tpl.metal2_track(index))
        index += 1
    return found


def check_text(text, source="<text>"):
    """{cell: {signal pin: [track x]}}."""
    result = {}
    for name, macro in parse(text, source).items():
        result[name] = {pin.name: tracks(macro, pin) for pin in macro.pins.values() if pin.signal}
    return result


def check_file(path):
    path = Path(path)
    if not path.is_file():
        raise PinRuleError(f"{path}: no such LEF file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise PinRuleError(f"{path}: cannot read ({problem})") from None
    return check_text(text, str(path))


def merge(result, found, source):
    for cell in found:
        if cell in result:
            raise PinRuleError(f"{source}: MACRO {cell} is also in an earlier file")
    result.update(found)


def check_files(paths):
    result = {}
    for path in paths:
        merge(result, check_file(path), path)
    return result


def failures(result):
    """(cell, pin, track x list) of every pin short of template.pin_tracks."""
    return [(cell, pin, found) for cell, pins in result.items() for pin, found in pins.items()
            if len(found) < tpl.pin_tracks]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every signal pin reaches enough Metal2 tracks.")
    parser.add_argument("lef", nargs="+")
    args = parser.parse_args(argv)

    result = {}
    broken = False
    for path in args.lef:
        try:
            found = check_file(path)
            merge(result, found, path)
        except PinRuleError as problem:
            print(f"pinrule: {problem}", file=sys.stderr)
            broken = True
            continue
        for cell, pins in found.items():
            for pin, places in pins.items():
                verdict = "PASS" if len(places) >= tpl.pin_tracks else "FAIL"
                print(f"{cell} {pin} {len(places)} {verdict}")

    if broken or failures(result):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
