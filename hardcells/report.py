import csv
import json
import math
import re
from pathlib import Path

REPORT = Path("build/signoff/hardcells/report.json")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
SUMMARY = re.compile(rf"({NUMBER}) .*? at ([\w.+-]+); (\d+) values? from ({NUMBER}) to ({NUMBER})", re.I)


class ReportError(Exception):
    pass


def read(path=REPORT):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path} has no figures and checks")
    report["path"] = path
    return report


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: {value!r} is not a number")
    return float(value)


def figure(report, name):
    if name not in report["figures"]:
        raise ReportError(f"{report['path']} has no figure {name}")
    return number(report["figures"][name], f"{report['path']}, figure {name}")


def item(report, check, name):
    try:
        items = [entry for entry in report["checks"][check]["items"] if entry.get("name") == name]
    except (KeyError, TypeError, AttributeError):
        raise ReportError(f"{report['path']} has no items of the check {check}") from None
    if len(items) != 1:
        raise ReportError(f"{report['path']} has {len(items)} items {check}/{name}, not one")
    return items[0]


# SPECIFICATION ROWS BY CORNER
def summary(report, row):
    try:
        spec = report["checks"]["spec"]
        texts = [entry["text"] for entry in spec["items"] if entry.get("name") == row]
        texts += [note.split(": ", 1)[-1] for note in spec["notes"] if note.startswith(f"stretch row {row}, ")]
    except (KeyError, TypeError, AttributeError):
        raise ReportError(f"{report['path']} has no spec check with items and notes") from None
    if len(texts) != 1:
        raise ReportError(f"{report['path']} has {len(texts)} summaries of the spec row {row}, not one")
    match = SUMMARY.match(str(texts[0]))
    if not match:
        raise ReportError(f"{report['path']}: cannot read the spec row {row} from {texts[0]!r}")
    return float(match[1]), match[2], int(match[3]), float(match[4]), float(match[5])


def values_table(report):
    path = report["path"].parent / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    table = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise ReportError(f"{path} lacks the columns row, where, value, unit and netlist")
        for line, entry in enumerate(reader, 2):
            if None in entry or None in entry.values():
                raise ReportError(f"{path}:{line}: not five columns")
            try:
                value = float(entry["value"])
            except ValueError:
                raise ReportError(f"{path}:{line}: {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}:{line}: {entry['value']!r} is not a number")
            key = (entry["row"], entry["where"])
            if key in table:
                raise ReportError(f"{path}:{line}: a second value of {entry['row']} at {entry['where']}")
            table[key] = (value, entry["unit"], entry["netlist"])
    return path, table


# report.json gives a row's value at one corner only, with the least and greatest over all
# corners rounded. The value at each corner is therefore read from spec/values.csv of the same
# run. A later `signoff sim` can overwrite that table, so each row must agree with report.json.
def spec_values(report, rows, corners, unit):
    path, table = values_table(report)
    found = {}
    for row in rows:
        entries = {where: entry for (name, where), entry in table.items() if name == row}
        value, where, count, least, greatest = summary(report, row)
        if missing := [corner for corner in corners if corner not in entries]:
            raise ReportError(f"{path} has no value of {row} at {', '.join(missing)}")
        if other := [where for where, (_, _, netlist) in entries.items() if netlist != "layout"]:
            raise ReportError(f"{path}: {row} at {', '.join(other)} is not of the extracted netlist")
        if wrong := [where for where, (_, given, _) in entries.items() if given != unit]:
            raise ReportError(f"{path}: {row} at {', '.join(wrong)} is not in {unit}")
        values = [entry[0] for entry in entries.values()]
        agree = (where in entries and math.isclose(entries[where][0], value, rel_tol=1e-5, abs_tol=1e-12)
                 and math.isclose(value, figure(report, f"spec.{row}"), rel_tol=1e-5, abs_tol=1e-12)
                 and count == len(values)
                 and math.isclose(min(values), least, rel_tol=1e-4, abs_tol=1e-9)
                 and math.isclose(max(values), greatest, rel_tol=1e-4, abs_tol=1e-9))
        if not agree:
            raise ReportError(f"{path} disagrees with {report['path']} on {row}: {value} at {where}, "
                              f"{count} values from {least} to {greatest}; the table has "
                              + ", ".join(f"{entry[0]} at {where}" for where, entry in entries.items()))
        found[row] = {corner: entries[corner][0] for corner in corners}
    return found
