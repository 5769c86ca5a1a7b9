#!/usr/bin/env python3
"""The table of signed-off cells, doc/cells.rst, from the report.json of a signoff run.

A cell is listed when every drc, lvs and pex item of it passed; the others
are printed to stderr.
"""

import argparse
import json
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SECTIONS = ("drc", "lvs", "pex")
STATUSES = ("pass", "fail", "error")

# name prefixes whose family is not simply the word after harlo_
FAMILIES = (
    ("harlo_dnw_nfet_", "dnw_nfet"),
    ("harlo_nfet_", "transistor"),
    ("harlo_pfet_", "transistor"),
)


class ReportError(Exception):
    """The report cannot be turned into a table."""


def read_report(path):
    try:
        with open(path) as text:
            report = json.load(text)
    except FileNotFoundError:
        raise ReportError(f"no report at {path}; run signoff first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise ReportError(f"{path} holds no report object")
    return report


def family(cell):
    for prefix, name in FAMILIES:
        if cell.startswith(prefix):
            return name
    words = cell.split("_")
    if len(words) < 3 or words[0] != "harlo" or not words[1]:
        raise ReportError(f"cell {cell} is not named harlo_<primitive>_<parameters>")
    return words[1]


def cell_results(report, path):
    """{cell: {section: [status, ...]}} over the drc, lvs and pex items."""
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise ReportError(f"{path} has no checks")
    results = {}
    for section in SECTIONS:
        check = checks.get(section)
        if not isinstance(check, dict) or not isinstance(check.get("items"), list):
            raise ReportError(f"{path} has no {section} section with items")
        for item in check["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not item["name"]:
                raise ReportError(f"{path}: a {section} item has no name")
            status = item.get("status")
            if status not in STATUSES:
                raise ReportError(f"{path}: {section} item {item['name']} has the status {status!r}, "
                                  f"not one of {', '.join(STATUSES)}")
            # a rule item is named CELL/RULE
            cell = item["name"].split("/", 1)[0]
            results.setdefault(cell, {name: [] for name in SECTIONS})[section].append(status)
    return results


def split(results):
    """(passed cells, {failed cell: reason}), each sorted by name."""
    passed, failed = [], {}
    for cell in sorted(results):
        missed = [section for section in SECTIONS
                  if not results[cell][section] or any(status != "pass" for status in results[cell][section])]
        if missed:
            failed[cell] = ", ".join(missed)
        else:
            passed.append(cell)
    return passed, failed


def area(report, cell, path):
    figures = report.get("figures")
    value = figures.get(f"{cell}.area_um2") if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: cell {cell} passed but has no area figure {cell}.area_um2")
    return value


def git_commit(root):
    """The short commit, with ' and uncommitted changes' when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot read the commit of {root}: {error}") from None
    return head + (" and uncommitted changes" if status.strip() else "")


def table(report, path, commit, config=None):
    """The text of cells.rst and the {cell: reason} of the cells left out."""
    results = cell_results(report, path)
    passed, failed = split(results)
    rows = [(cell, family(cell), area(report, cell, path)) for cell in passed]

    name = report.get("name")
    version, verdict = report.get("version"), report.get("verdict")
    for key, value in (("name", name), ("version", version), ("verdict", verdict)):
        if not isinstance(value, str) or not value:
            raise ReportError(f"{path} has no {key}")
    config = config or f"signoff/{name}.toml"
    release = report.get("release", False)
    if not isinstance(release, bool):
        raise ReportError(f"{path} gives release as {release!r}, not true or false")
    command = f"signoff run {config}" + (" --release" if release else "")

    lines = [
        f".. generated by doc/cell_table.py from {path}; regenerate it, do not edit it",
        "",
        f"The table lists every cell whose drc, lvs and pex items all passed in "
        f"``{command}`` (signoff {version}, verdict SIGNOFF {verdict}) at commit {commit}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Cell",
        "     - Family",
        "     - Area (µm²)",
    ]
    for cell, kind, value in rows:
        lines += [f"   * - ``{cell}``", f"     - {kind}", f"     - {value:.2f}"]
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/cell_table.py")
    parser.add_argument("report", help="report.json of a signoff run")
    parser.add_argument("--out", help="write the table here instead of to stdout")
    parser.add_argument("--config", help="the configuration that the run used, default signoff/NAME.toml")
    args = parser.parse_args(argv)
    try:
        report = read_report(args.report)
        text, failed = table(report, args.report, git_commit(ROOT), args.config)
    except ReportError as error:
        print(f"cell_table: {error}", file=sys.stderr)
        return 1
    for cell, sections in failed.items():
        print(f"not passed: {cell} ({sections})", file=sys.stderr)
    if args.out:
        with open(args.out, "w") as out:
            out.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
