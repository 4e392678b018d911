#!/usr/bin/env python3
"""Set the results table of one datasheet beside that of another, row by row and corner by corner."""
import argparse
import re
import sys
from pathlib import Path

BEGIN = "<!-- results table: written by doc/datasheet_table.py, do not edit by hand -->"
END = "<!-- end of results table -->"
CORNERS = ("tt", "ss", "ff")
NAME = re.compile(r"\(`(\w+)`\)\s*$")
SAME_PCT = 1.0  # a figure within this share of the one before counts as unchanged


def results(text, source="datasheet"):
    """{(row, corner): cell text} from the generated results table of a datasheet."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError(f"{source}: no single generated results table")
    body = text.split(BEGIN, 1)[1].split(END, 1)[0].strip().splitlines()
    if len(body) < 3 or not body[0].startswith("| Row |") or not body[1].startswith("|---"):
        raise ValueError(f"{source}: the results table has no header")
    cells = {}
    for number, line in enumerate(body[2:], 3):
        parts = [part.strip() for part in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(parts) != 3 + len(CORNERS):
            raise ValueError(f"{source}: line {number} of the table has {len(parts)} cells")
        found = NAME.search(parts[0])
        if not found:
            raise ValueError(f"{source}: line {number} names no row")
        for corner, cell in zip(CORNERS, parts[3:]):
            if (found.group(1), corner) in cells:
                raise ValueError(f"{source}: row {found.group(1)} twice")
            cells[found.group(1), corner] = cell
    return cells


def value(cell):
    """The number of a cell, or None for an empty cell or words."""
    try:
        return float(cell.split()[0])
    except (ValueError, IndexError):
        return None


def change(before, after):
    """'same' within printed precision or SAME_PCT, the change in % otherwise, or a word where a side has no number."""
    if before == after:
        return "same"
    old, new = value(before), value(after)
    if old is None or new is None:
        return "differs"
    if old == 0:
        return "same" if new == 0 else "from 0"
    percent = 100 * (new - old) / abs(old)
    return "same" if abs(percent) <= SAME_PCT else f"{percent:+.1f} %"


def compare(before, after):
    """Markdown lines for every row of either table, in the order of the newer one."""
    rows = list(dict.fromkeys(name for name, _ in list(after) + list(before)))
    lines = ["| Row | Corner | Before | After | Change |", "|---|---|---|---|---|"]
    for name in rows:
        for corner in CORNERS:
            old, new = before.get((name, corner), "no row"), after.get((name, corner), "no row")
            if old == new == "":
                continue
            lines.append(f"| `{name}` | {corner} | {old} | {new} | {change(old, new)} |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("before", help="datasheet of the earlier run")
    parser.add_argument("after", help="datasheet of the later run")
    args = parser.parse_args(argv)
    before = results(Path(args.before).read_text(), args.before)
    after = results(Path(args.after).read_text(), args.after)
    print("\n".join(compare(before, after)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
