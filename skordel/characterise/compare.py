"""Our latches beside the kit's sg13g2_dlhq_1, read from both Liberty files at grid points they share."""

import argparse
import os
import re
import sys
from pathlib import Path

from ..views.specify import SpecifyError, attribute, groups

GENERATOR = "python -m skordel.characterise.compare"
KIT_CELL = "sg13g2_dlhq_1"
KIT_ENABLE = "GATE"
CELLS = ("skordel_dicelatch_1", "skordel_dicelatchiso_1", "skordel_dicelatch2_1")
CORNERS = {"tt": ("lib/skordel_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
           "ss": ("lib/skordel_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib")}
SLEW = 0.0966           # ns, input slew of the compared delays and energies
LOAD = 0.0234           # pF, output load of the same
CONSTRAINT_SLEW = 0.0186


def indices(body):
    found = []
    for number in (1, 2):
        match = re.search(rf'index_{number}\s*\(\s*"([^"]*)"\s*\)', body)
        found.append([float(value) for value in match.group(1).split(",")] if match else None)
    return found


def entry(timing, key, first, second=None):
    """Table entry at index values that the table holds exactly; fails where it does not hold them."""
    tables = groups(timing, key)
    if len(tables) != 1:
        raise SpecifyError(f"{len(tables)} tables {key} where one is wanted")
    body = tables[0][1]
    index_1, index_2 = indices(body)
    rows = [[float(value) for value in row.split(",")]
            for row in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1))]
    try:
        row = index_1.index(first)
        column = index_2.index(second) if second is not None else None
    except (ValueError, AttributeError):
        raise SpecifyError(f"table {key} holds no point at {first}, {second}") from None
    return rows[row][column] if column is not None else rows[0][row]


def cell_group(text, cell):
    found = groups(text, "cell", cell)
    if len(found) != 1:
        raise SpecifyError(f"{len(found)} cells {cell} in the Liberty")
    return found[0][1]


def pin_group(body, pin):
    found = groups(body, "pin", pin)
    if len(found) != 1:
        raise SpecifyError(f"{len(found)} pins {pin}")
    return found[0][1]


def timing_of(pin_body, related, kind):
    for _, timing in groups(pin_body, "timing"):
        if attribute(timing, "related_pin") == related and attribute(timing, "timing_type") == kind:
            return timing
    raise SpecifyError(f"no {kind} timing from {related}")


def power_of(pin_body, related):
    for _, power in groups(pin_body, "internal_power"):
        if attribute(power, "related_pin") == related:
            return power
    raise SpecifyError(f"no internal power from {related}")


def figures(text, cell, data, enable, output):
    """Area, delays, constraints, capacitance, leakage and energy of one latch bit."""
    body = cell_group(text, cell)
    out, data_pin, enable_pin = pin_group(body, output), pin_group(body, data), pin_group(body, enable)
    combinational = timing_of(out, data, "combinational")
    opening = timing_of(out, enable, "rising_edge")
    setup, hold = timing_of(data_pin, enable, "setup_falling"), timing_of(data_pin, enable, "hold_falling")
    energy = power_of(out, data)
    point = (SLEW, LOAD)
    constraint = (CONSTRAINT_SLEW, CONSTRAINT_SLEW)
    return {
        "area": float(attribute(body, "area")),
        "data_rise": entry(combinational, "cell_rise", *point), "data_fall": entry(combinational, "cell_fall", *point),
        "enable_rise": entry(opening, "cell_rise", *point), "enable_fall": entry(opening, "cell_fall", *point),
        "setup_rise": entry(setup, "rise_constraint", *constraint),
        "setup_fall": entry(setup, "fall_constraint", *constraint),
        "hold_rise": entry(hold, "rise_constraint", *constraint), "hold_fall": entry(hold, "fall_constraint", *constraint),
        "data_cap": float(attribute(data_pin, "capacitance")), "enable_cap": float(attribute(enable_pin, "capacitance")),
        "leakage": float(attribute(body, "cell_leakage_power")),
        "energy": entry(energy, "rise_power", *point) + entry(energy, "fall_power", *point),
    }


ROWS = [
    ("area (um2)", "area", 1, "{:.2f}"),
    (f"D to Q rise, fall (ps), {SLEW * 1000:g} ps, {LOAD * 1000:g} fF", ("data_rise", "data_fall"), 1000, "{:.0f}"),
    ("LOAD (GATE) to Q rise, fall (ps)", ("enable_rise", "enable_fall"), 1000, "{:.0f}"),
    (f"setup, D rising, falling (ps), {CONSTRAINT_SLEW * 1000:g} ps slews", ("setup_rise", "setup_fall"), 1000,
     "{:.0f}"),
    ("hold, D rising, falling (ps)", ("hold_rise", "hold_fall"), 1000, "{:.0f}"),
    ("D capacitance (fF)", "data_cap", 1000, "{:.2f}"),
    ("LOAD (GATE) capacitance (fF)", "enable_cap", 1000, "{:.2f}"),
    ("leakage, mean of states (pW)", "leakage", 1, "{:.0f}"),
    ("D to Q energy, rise plus fall (fJ)", "energy", 1000, "{:.1f}"),
]


def formatted(found, key, scale, form):
    if isinstance(key, tuple):
        return ", ".join(form.format(found[part] * scale) for part in key)
    return form.format(found[key] * scale)


def table(cell, ours, kit):
    """A list-table of one cell against the kit's latch at both corners; ours and kit are {corner: figures}."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - figure"]
    for corner in CORNERS:
        lines += [f"     - {cell}, {corner}", f"     - {KIT_CELL}, {corner}"]
    for title, key, scale, form in ROWS:
        lines.append(f"   * - {title}")
        for corner in CORNERS:
            lines += [f"     - {formatted(ours[corner], key, scale, form)}",
                      f"     - {formatted(kit[corner], key, scale, form)}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Our latches beside the kit's latch.")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    kit_folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    try:
        texts = {corner: (Path(ours).read_text(), (kit_folder / kit).read_text())
                 for corner, (ours, kit) in CORNERS.items()}
        kit = {corner: figures(texts[corner][1], KIT_CELL, "D", KIT_ENABLE, "Q") for corner in CORNERS}
        lines = [f".. Generated by {GENERATOR} from our committed Liberty and the kit's; do not edit.", ""]
        for cell in CELLS:
            if not groups(texts["tt"][0], "cell", cell):
                continue
            body = cell_group(texts["tt"][0], cell)
            latches = groups(body, "latch")
            if not latches:
                raise SpecifyError(f"{cell} has no latch group")
            data, enable = attribute(latches[0][1], "data_in"), attribute(latches[0][1], "enable")
            output = next(pin for pin, pin_body in groups(body, "pin")
                          if attribute(pin_body, "function") == latches[0][0].split(",")[0])
            ours = {corner: figures(texts[corner][0], cell, data, enable, output) for corner in CORNERS}
            lines += table(cell if len(latches) == 1 else f"{cell} ({data}, {output})", ours, kit) + [""]
    except (OSError, SpecifyError, StopIteration) as problem:
        print(f"compare: {problem}", file=sys.stderr)
        return 1
    Path(args.out).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
