"""Specify blocks of the Verilog models, from the typical Liberty: delays at one table point, the worst setup and
hold of each table."""

import argparse
import re
import sys
from pathlib import Path

GENERATOR = "python -m skordel.views.specify"
DELAY_POINT = (1, 1)    # slew and load index of the delays that the model carries


class SpecifyError(Exception):
    pass


def groups(text, kind, name=None):
    """(name, body) of each Liberty group of one kind, found by brace matching."""
    found = []
    pattern = re.compile(rf"\b{kind}\s*\(\s*([^)]*?)\s*\)\s*\{{")
    for match in pattern.finditer(text):
        if name is not None and match.group(1).strip('"') != name:
            continue
        depth, start = 1, match.end()
        for index in range(start, len(text)):
            if text[index] == "{":
                depth += 1
            elif text[index] == "}":
                depth -= 1
                if depth == 0:
                    found.append((match.group(1).strip('"'), text[start:index]))
                    break
        else:
            raise SpecifyError(f"the {kind} group {match.group(1)} is not closed")
    return found


def attribute(body, key):
    match = re.search(rf"\b{key}\s*:\s*\"?([^;\"]+)\"?\s*;", body)
    return match.group(1).strip() if match else None


def values(body, key):
    """Rows of numbers of one table in a timing group."""
    tables = groups(body, key)
    if len(tables) != 1:
        raise SpecifyError(f"{len(tables)} tables {key} where one is wanted")
    match = re.search(r"values\s*\((.*?)\)\s*;", tables[0][1], re.S)
    if not match:
        raise SpecifyError(f"table {key} has no values")
    try:
        return [[float(number) for number in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(1))]
    except ValueError:
        raise SpecifyError(f"table {key} has a value that is no number") from None


def worst(rows):
    """Greatest entry of a table: the setup or hold that holds at every slew."""
    return max(max(row) for row in rows)


def at_point(rows):
    row, column = DELAY_POINT
    try:
        return rows[row][column]
    except IndexError:
        raise SpecifyError(f"a delay table has no point {DELAY_POINT}") from None


def latched_data(body, state):
    """data_in of the latch group whose state the output follows."""
    for names, latch in groups(body, "latch"):
        if names.split(",")[0].strip() == state:
            return attribute(latch, "data_in")
    raise SpecifyError(f"no latch group holds {state}")


def timings(liberty, cell):
    """Specify lines of one cell, from its Liberty group."""
    found = groups(liberty, "cell", cell)
    if len(found) != 1:
        raise SpecifyError(f"the Liberty has {len(found)} cells {cell}")
    body = found[0][1]
    lines = []
    for pin, pin_body in groups(body, "pin"):
        for _, timing in groups(pin_body, "timing"):
            related, kind = attribute(timing, "related_pin"), attribute(timing, "timing_type")
            if kind == "combinational":
                rise, fall = (at_point(values(timing, key)) for key in ("cell_rise", "cell_fall"))
                lines.append(f"    ({related} => {pin}) = ({rise:.3f}, {fall:.3f});")
            elif kind == "rising_edge":
                rise, fall = (at_point(values(timing, key)) for key in ("cell_rise", "cell_fall"))
                data = latched_data(body, attribute(pin_body, "function"))
                lines.append(f"    (posedge {related} => ({pin} +: {data})) = ({rise:.3f}, {fall:.3f});")
    for pin, pin_body in groups(body, "pin"):
        checks = {attribute(timing, "timing_type"): timing for _, timing in groups(pin_body, "timing")}
        if "setup_falling" in checks or "hold_falling" in checks:
            if "setup_falling" not in checks or "hold_falling" not in checks:
                raise SpecifyError(f"{cell} {pin} has a setup or a hold but not both")
            related = attribute(checks["setup_falling"], "related_pin")
            for edge, key in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                setup = worst(values(checks["setup_falling"], key))
                hold = worst(values(checks["hold_falling"], key))
                lines.append(f"    $setuphold(negedge {related}, {edge} {pin}, {setup:.3f}, {hold:.3f});")
    return lines


def with_specify(model, lines, liberty_name):
    """The model with its specify block replaced by these lines, or without one where there are none."""
    model = re.sub(r"\n  // specify: .*?\n  endspecify\n", "\n", model, flags=re.S)
    if not lines:
        return model
    block = [f"  // specify: written by {GENERATOR} from {liberty_name}", "  specify", *lines, "  endspecify"]
    text, count = re.subn(r"\nendmodule\b", "\n" + "\n".join(block) + "\nendmodule", model, count=1)
    if count != 1:
        raise SpecifyError("the model has no endmodule")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write each model's specify block from Liberty.")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("models", nargs="+", help="cells/CELL/CELL.v, rewritten in place")
    args = parser.parse_args(argv)
    try:
        liberty = Path(args.liberty).read_text()
        for path in map(Path, args.models):
            cell = path.stem
            text = path.read_text()
            updated = with_specify(text, timings(liberty, cell), args.liberty)
            if updated != text:
                path.write_text(updated)
    except (OSError, SpecifyError) as problem:
        print(f"specify: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
