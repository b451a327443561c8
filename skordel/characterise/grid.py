"""Index points of our tables, taken from the kit's Liberty templates."""

import os
import re
from pathlib import Path

from .spice import CharacteriseError

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
DELAY_PICK = (0, 1, 3, 5, 6)        # of the kit's seven slews and loads, first and last kept
CONSTRAINT_PICK = (0, 1, 3)         # of its four constraint slews: 0.0186, 0.51636 and 2.5074 ns

# thresholds, as the kit's Liberty gives them
DELAY_AT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


def kit_liberty():
    return Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY


def template(text, name):
    """index_1 and index_2 of a lu_table_template, in the library's units."""
    found = re.search(rf"lu_table_template\s*\(\s*{name}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if not found:
        raise CharacteriseError(f"the kit's Liberty has no template {name}")
    indices = []
    for number in (1, 2):
        index = re.search(rf'index_{number}\s*\(\s*"([^"]*)"\s*\)', found.group(1))
        if not index:
            raise CharacteriseError(f"template {name} has no index_{number}")
        try:
            indices.append([float(value) for value in index.group(1).split(",")])
        except ValueError:
            raise CharacteriseError(f"template {name} has an unreadable index_{number}") from None
    return indices


def picked(values, picks):
    if max(picks) >= len(values):
        raise CharacteriseError(f"an index of {len(values)} points has no point {max(picks)}")
    return [values[pick] for pick in picks]


class Grid:
    """Slews and loads in ns and pF, as in Liberty."""

    def __init__(self, path=None):
        path = Path(path) if path else kit_liberty()
        try:
            text = path.read_text()
        except OSError as problem:
            raise CharacteriseError(f"cannot read {path}: {problem.strerror}") from None
        slews, loads = template(text, DELAY_TEMPLATE)
        constrained, related = template(text, CONSTRAINT_TEMPLATE)
        self.slews = picked(slews, DELAY_PICK)
        self.loads = picked(loads, DELAY_PICK)
        self.constraint_slews = picked(constrained, CONSTRAINT_PICK)
        if picked(related, CONSTRAINT_PICK) != self.constraint_slews:
            raise CharacteriseError(f"{CONSTRAINT_TEMPLATE} has unlike indices for the two pins")
