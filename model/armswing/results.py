"""The results table of the README, copied from a signoff report."""

import argparse
import csv
import datetime
import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class ResultsError(ValueError):
    pass


def _configuration(path, seen=()):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    if path.resolve() in seen:
        raise ResultsError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path} is not TOML: {error}") from None
    rows, corners = [], []
    for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        included = _configuration(ROOT / name, seen + (path.resolve(),))
        rows += included["rows"]
        corners += included["corners"]
    rows += data.get("spec", [])
    corners += [corner["name"] for corner in data.get("corner", [])]
    return {"rows": rows, "corners": corners}


def configuration(path):
    """Rows and corners of a configuration with its included files, in the order that signoff lists them."""
    found = _configuration(path)
    if not found["rows"] or not found["corners"]:
        raise ResultsError(f"{path} holds no [[spec]] rows or no corners")
    return found


def report(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path} is not JSON: {error}") from None
    try:
        items = data["checks"]["spec"]["items"]
        for key in ("name", "verdict", "version"):
            data[key]
    except (KeyError, TypeError):
        raise ResultsError(f"{path} has no spec check, or lacks its name, verdict or version") from None
    if not all(isinstance(item, dict) and {"name", "status"} <= item.keys() for item in items):
        raise ResultsError(f"{path} holds a spec item without a name or status")
    return data


def values(path):
    """Figures by row, as (where, value, unit, netlist), from spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path} does not have the columns row, where, value, unit, netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path} line {reader.line_num}: {line['value']!r} is not a number") from None
            found.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    return found


def statuses(path):
    """The Status column of spec/table.md, with the Row column it belongs to, in order."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ResultsError(f"{path} holds no table")
    heading = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in heading or "Status" not in heading:
        raise ResultsError(f"{path} has no Row and Status columns")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(heading):
            raise ResultsError(f"{path}: {line!r} does not have {len(heading)} cells")
        found.append((cells[heading.index("Row")], cells[heading.index("Status")]))
    return found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row and row["min"] == row["max"]:
        return f"exactly {row['min']:g}{unit}"
    parts = [f"at least {row['min']:g}{unit}"] if "min" in row else []
    parts += [f"at most {row['max']:g}{unit}"] if "max" in row else []
    return ", ".join(parts)


def figure(found, corner, unit):
    chosen = [value for where, value, _, _ in found if where == corner or where.startswith(f"{corner} sample ")]
    if not chosen:
        return "none"
    unit = f" {unit}" if unit else ""
    if len(chosen) == 1:
        return f"{chosen[0]:.4g}{unit}"
    return f"{min(chosen):.4g} to {max(chosen):.4g}{unit} ({len(chosen)} samples)"


def run_name(report_path):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ResultsError(f"git cannot name the commit: {error}") from None
    written = datetime.datetime.fromtimestamp(Path(report_path).stat().st_mtime, datetime.timezone.utc)
    return f"commit {commit}{' with local changes' if changed else ''}, report written {written:%Y-%m-%d %H:%M} UTC"


def table(report_path, configuration_path=None):
    data = report(report_path)
    folder = Path(report_path).parent / "spec"
    rows = configuration(configuration_path or ROOT / "signoff" / f"{data['name']}.toml")
    figures = values(folder / "values.csv")
    listed = statuses(folder / "table.md")
    items = {item["name"]: item for item in data["checks"]["spec"]["items"]}
    if len(listed) != len(rows["rows"]):
        raise ResultsError(f"spec/table.md holds {len(listed)} rows and the configuration {len(rows['rows'])}")

    corners = rows["corners"]
    lines = [f"Run: {run_name(report_path)}, signoff {data['version']}, verdict SIGNOFF {data['verdict']}.", "",
             "| Row | Limit | " + " | ".join(corners) + " | Netlist | Verdict |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row, (title, status) in zip(rows["rows"], listed):
        if title != row.get("about", row["name"]):
            raise ResultsError(f"spec/table.md lists {title!r} where the configuration has row {row['name']}")
        found = figures.get(row["name"], [])
        # mismatch samples run at the typical corner unless the row names its corners
        judged = row.get("corners") or (["tt"] if row.get("samples") and "tt" in corners else corners)
        cells = [figure(found, corner, row.get("unit")) if corner in judged else "" for corner in corners]
        netlist = ", ".join(sorted({entry[3] for entry in found})) or "none"
        verdict = status
        item = items.get(row["name"])
        if item is None and not row.get("stretch"):
            verdict = f"{status}, not in the report"
        elif item is not None and item.get("pending"):
            verdict = f"{status}, open: {item['pending']}"
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {netlist} | {verdict} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m armswing.results")
    parser.add_argument("report", help="report.json of a signoff run")
    parser.add_argument("--config", help="the configuration of that run (default signoff/NAME.toml)")
    options = parser.parse_args(arguments)
    try:
        print(table(options.report, options.config))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
