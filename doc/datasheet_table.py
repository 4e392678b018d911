#!/usr/bin/env python3
"""Write the results table of doc/datasheet.md from the values.csv files of one run of each signoff configuration."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
BEGIN = "<!-- results table: written by doc/datasheet_table.py, do not edit by hand -->"
END = "<!-- end of results table -->"

# SOURCES
# Which netlist or model a row's figure comes from, by the row's name.
SOURCES = [
    (("open_pad", "tia_zin_cm"), "transistors, extracted TIA with CTLE1 as load"),
    (("slicer_resolution_margin",), "transistors, extracted slicer in the blocks bench"),
    (("training_clk250",), "model"),
    (("tia_",), "transistors, extracted TIA alone"),
    (("slicer_",), "transistors, extracted slicer alone"),
    (("prbs", "eye_", "energy", "return_loss", "peaking", "monitor_agreement"), "transistors, extracted TIA and slicers"),
    (("fine_range_drift", "ring_drift_supply"), "transistors, schematic ring on its regulator with its clock buffers, nine supply and temperature points"),
    (("ring_fine_kick",), "transistors, schematic ring on its regulator with its clock buffers"),
    (("ring_", "delay_"), "transistors, schematic, extracted slicer loads"),
    (("vreg_",), "transistors, schematic regulator alone"),
    (("monitor_retime",), "transistors, schematic delays and demux, extracted slicers"),
    (("offset_",), "transistors, extracted slicer, 20 mismatch samples"),
    (("model_eye",), "model against transistors"),
    (("lock_time", "jitter_tolerance"), "model"),
    (("scan_",), "model scan against transistors"),
    (("logic_reset",), "RTL in Icarus"),
    (("logic_",), "RTL around the model"),
    (("flow_",), "routed logic, OpenROAD"),
]


def source(name):
    for prefixes, text in SOURCES:
        if name.startswith(prefixes):
            return text
    raise ValueError(f"no source known for row {name}")


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = f"{' and '.join(parts)} {unit}".strip() if parts else "reported"
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("project"):
        text += " (project row)"
    return text


def read_values(path):
    """Worst value of each row at each corner. Samples count under their corner, and the worst of
    a row with a lone max is its largest value, with a lone min its least."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values.csv with row, where and value columns")
        for record in reader:
            if not record["value"]:
                continue
            corner = record["where"].split()[0]
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    return values


FIGURE = re.compile(r"^([a-z0-9_]+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def bench_figures(spec, row):
    """A row's figure at each corner from its bench's own output, for a row that values.csv leaves
    out because one of its corners gave no value."""
    bench, name = row["figure"].split(".", 1)
    found = {}
    for corner in CORNERS:
        log = Path(spec) / bench / corner / "command.log"
        if not log.is_file():
            continue
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match and match[1] == name:
                found[(row["name"], corner)] = [float(match[2])]
    return found


def worst(row, numbers):
    if "max" in row and "min" not in row:
        return max(numbers)
    if "min" in row and "max" not in row:
        return min(numbers)
    return max(numbers, key=abs)


def number(value):
    if value == 0 or math.isclose(value, round(value)) and abs(value) >= 10:
        return f"{value:.0f}"
    return f"{value:.3g}"


def table(rows, values):
    lines = ["| Row | Source | Limit | tt | ss | ff |", "|---|---|---|---|---|---|"]
    for row in rows:
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            corners = row.get("corners", list(CORNERS))
            if corner not in corners:
                cells.append("")
            elif found:
                cells.append(number(worst(row, found)))
            else:
                cells.append("not measured")
        about = row.get("about", row["name"]).replace("|", "\\|")
        lines.append(f"| {about} (`{row['name']}`) | {source(row['name'])} | {limit(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="values.csv of a signoff run of signoff/lane.toml")
    parser.add_argument("tia_values", help="values.csv of a signoff run of signoff/tia.toml")
    parser.add_argument("slicer_values", help="values.csv of a signoff run of signoff/slicer.toml")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "lane.limits.toml"))
    parser.add_argument("--tia-limits", default=str(ROOT / "signoff" / "tia.limits.toml"))
    parser.add_argument("--slicer-limits", default=str(ROOT / "signoff" / "slicer.limits.toml"))
    parser.add_argument("--project", default=str(ROOT / "signoff" / "lane.toml"),
                        help="configuration whose own rows follow the specification's, from the first values.csv")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)

    rows = []
    values = {}
    parts = ((args.values, args.limits), (args.tia_values, args.tia_limits), (args.slicer_values, args.slicer_limits))
    for values_path, limits_path in parts:
        part_rows = tomllib.loads(Path(limits_path).read_text())["spec"]
        part_values = read_values(values_path)
        spec = Path(values_path).parent
        for row in part_rows:
            if not any(key[0] == row["name"] for key in part_values):
                part_values.update(bench_figures(spec, row))
        rows += part_rows
        values.update(part_values)

    # The project's own rows are judged in the lane configuration's run, so they read its values.
    project_rows = [dict(row, project=True) for row in tomllib.loads(Path(args.project).read_text()).get("spec", [])]
    lane_values = read_values(args.values)
    spec = Path(args.values).parent
    for row in project_rows:
        if not any(key[0] == row["name"] for key in lane_values):
            lane_values.update(bench_figures(spec, row))
        values.update({key: found for key, found in lane_values.items() if key[0] == row["name"]})
    text = table(rows + project_rows, values)
    path = Path(args.datasheet)
    document = path.read_text()
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise SystemExit(f"{path}: needs exactly one pair of results-table markers")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
