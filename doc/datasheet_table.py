"""Specification table of the datasheet"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- specification table: written by doc/datasheet_table.py -->"
END = "<!-- end of specification table -->"
POWER_BEGIN = "<!-- power table: written by doc/datasheet_table.py -->"
POWER_END = "<!-- end of power table -->"
CONFIGURATIONS = ("maytap", "maytap_int1")

# what each bench's figure is drawn from, where signoff's netlist word does not say it
SOURCES = {
    "model": "model, block parameters from the schematic",
    "logic": "RTL and gate netlist in Icarus",
    "flow": "logic routed by the stock flow",
}
NETLISTS = {"schematic": "schematic", "layout": "extracted layout"}


def rows():
    """Every row of both configurations in order: locked rows first, then the project's own."""
    found = []
    for name in CONFIGURATIONS:
        for path in (ROOT / f"signoff/{name}.limits.toml", ROOT / f"signoff/{name}.toml"):
            for row in tomllib.loads(path.read_text()).get("spec", []):
                found.append(dict(row, configuration=name))
    return found


def pending():
    """Keys NAME:spec:ROW that stand open in signoff/pending."""
    keys = set()
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if re.fullmatch(r"[\w*-]+:spec:\w+", key):
            keys.add(key)
    return keys


def read_run(folder, about):
    """Worst figure, status and spread of every row that the run measured, from signoff's spec/table.md and values.csv."""
    table, values = folder / "spec/table.md", folder / "spec/values.csv"
    for path in (table, values):
        if not path.exists():
            raise SystemExit(f"datasheet_table: {path} is missing")
    netlists = {}
    with values.open() as handle:
        for entry in csv.DictReader(handle):
            netlists.setdefault(entry["row"], {})[entry["where"]] = entry["netlist"]
    measured = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"datasheet_table: {table} holds a line that is no row of its table: {line}")
        text, limit, worst, unit, where, least, greatest, status = cells
        if text not in about:
            raise SystemExit(f"datasheet_table: {table} holds a row that no configuration names: {text}")
        if not worst:
            continue
        name = about[text]
        measured[name] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "least": least,
                          "greatest": greatest, "status": status, "netlist": netlists.get(name, {}).get(where, "")}
    return measured


def figure_text(entry, count):
    unit = f" {entry['unit']}" if entry["unit"] else ""
    if entry["limit"] == "no limit":
        return f"{entry['least']} to {entry['greatest']}{unit}"
    where = f" ({entry['where']})" if entry["where"] and count > 1 else ""
    text = f"{entry['worst']}{unit}{where}"
    if entry["least"] != entry["greatest"]:
        text += f"; {entry['least']} to {entry['greatest']}"
    return text


def source(row, entry):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    return NETLISTS.get(entry["netlist"], entry["netlist"])


def status(row, entry, open_keys):
    judged = entry["status"].split(" on ")[0].split(" (")[0] if entry else ""
    if f"{row['configuration']}:spec:{row['name']}" in open_keys:
        return "**unmet** (pending, though this figure meets the limit)" if judged == "met" else "**unmet** (pending)"
    if entry is None:
        return "**not measured**"
    if row.get("stretch"):
        return {"met": "met (stretch)", "missed": "missed (stretch)"}.get(judged, "reported (stretch)")
    return "met" if judged == "met" else f"**{judged}**"


def table(runs):
    """Markdown table of every row with its figure from the latest run that measured it."""
    all_rows = rows()
    about = {row.get("about", row["name"]): row["name"] for row in all_rows}
    measured = [(label, read_run(folder, about)) for label, folder in runs]
    open_keys = pending()
    counts = {}
    lines = ["| Row | Limit | Figure (worst, where; range) | Run | From | Status |", "|---|---|---|---|---|---|"]
    for row in all_rows:
        found = [(label, figures[row["name"]]) for label, figures in measured if row["name"] in figures]
        label, entry = found[-1] if found else ("", None)
        if entry is None:
            limit = " ".join(part for part in (f"at least {row['min']:g}" if "min" in row else "",
                                                f"at most {row['max']:g}" if "max" in row else "") if part) or "reported"
            limit += f" {row['unit']}" if row.get("unit") and limit != "reported" else ""
            figure, origin = "no figure", ""
        else:
            limit = entry["limit"] if entry["limit"] != "no limit" else "reported"
            limit += f" {entry['unit']}" if entry["unit"] and limit != "reported" else ""
            figure, origin = figure_text(entry, 2), source(row, entry)
        counts[label] = counts.get(label, 0) + 1
        lines.append(f"| {row['name']} | {limit} | {figure} | {label} | {origin} | {status(row, entry, open_keys)} |")
    sources = ", ".join(f"{label} ({counts.get(label, 0)} {'row' if counts.get(label) == 1 else 'rows'})"
                        for label in dict(runs))
    note = (f"The table is written by doc/datasheet_table.py from the spec/table.md and spec/values.csv of each run "
            f"named: {sources}. A row takes the latest of these runs that measured it, and a row that stands in "
            "signoff/pending is printed as unmet with its best figure.")
    return "\n".join([BEGIN, "", note, "", *lines, "", END])


def power_table(runs):
    """Supply power of every tone run of the latest run that made any."""
    for label, folder in reversed(runs):
        order = {"tt": 0, "ss_cold": 1, "ff_hot": 2}
        logs = sorted((folder / "spec/modulator").glob("*/post.log"),
                      key=lambda path: (order.get(path.parent.name.split("_sel_")[0], 3), path.parent.name))
        if logs:
            break
    else:
        raise SystemExit("datasheet_table: no run holds tone runs with their power (spec/modulator/*/post.log)")
    lines = ["| Corner | sel | Analog (mW) | Logic (mW) | Total (mW) |", "|---|---|---|---|---|"]
    for log in logs:
        text = log.read_text()
        figures = []
        for name in ("analog_power_mw", "logic_power_mw", "power_mw"):
            found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
            if len(found) != 1:
                raise SystemExit(f"datasheet_table: {log} prints {len(found)} values of {name}, not one")
            figures.append(found[0])
        corner, _, sel = log.parent.name.rpartition("_sel_")
        lines.append(f"| {corner} | {sel} | {' | '.join(figures)} |")
    note = f"The table is written by doc/datasheet_table.py from the tone runs of {label}."
    return "\n".join([POWER_BEGIN, "", note, "", *lines, "", POWER_END])


def replace(sheet, begin, end, text, path):
    if sheet.count(begin) != 1 or sheet.count(end) != 1:
        raise SystemExit(f"datasheet_table: {path} must hold the markers {begin} and {end} once each")
    head, rest = sheet.split(begin)
    _, tail = rest.split(end)
    return head + text + tail


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's specification table from signoff runs")
    parser.add_argument("--run", action="append", required=True, metavar="LABEL=FOLDER",
                        help="a signoff run folder and the name it goes by; later runs take precedence")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    arguments = parser.parse_args()

    runs = []
    for item in arguments.run:
        label, _, folder = item.partition("=")
        if not label or not folder:
            raise SystemExit(f"datasheet_table: '{item}' is not LABEL=FOLDER")
        runs.append((label, Path(folder)))
    print("datasheet_table: reading " + ", ".join(f"{label} in {folder}" for label, folder in runs))
    text, power = table(runs), power_table(runs)

    # rewrite both tables in place
    sheet = arguments.datasheet.read_text()
    sheet = replace(sheet, BEGIN, END, text, arguments.datasheet)
    sheet = replace(sheet, POWER_BEGIN, POWER_END, power, arguments.datasheet)
    arguments.datasheet.write_text(sheet)
    print(f"datasheet_table: {text.count(chr(10)) - 5} rows and {power.count(chr(10)) - 5} tone runs' power "
          f"written to {arguments.datasheet}")


if __name__ == "__main__":
    sys.exit(main())
