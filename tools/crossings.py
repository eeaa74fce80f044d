# ============================================================================
# tools/crossings.py      table of the crossing runs
# ============================================================================

import argparse
import csv
import math
import re
import tomllib
from pathlib import Path

from tools.cli import run
from tools.table import ToolError

VALUE_COLUMNS = ["row", "where", "value"]
TABLE_COLUMNS = ["crossing", "where", "bench", "figure", "value", "limit", "signoff sim", "CPU (min)"]
ROW_LINE      = re.compile(r"^row (\w+), ([^:]+): \S+ [^(]*\(([^)]*)\)", re.MULTILINE)


# ----------------------------------------------------------------------------
# Specification rows
# ----------------------------------------------------------------------------

def read_config(path, root, seen=None):
    """[[spec]] entries of a configuration and of every file that it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ToolError(f"{path}: cannot read ({error})") from error

    specs = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        specs += read_config(Path(root) / name, root, seen)
    return specs + list(data.get("spec", []))


def bench_rows(specs, bench):
    """Rows that a single-sample run of the bench must give, by name."""
    rows = {}
    for spec in specs:
        bench_name, _, figure = spec.get("figure", "").partition(".")
        if bench_name == bench and "samples" not in spec:
            rows[spec["name"]] = dict(spec, figure=figure)
    return rows


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def read_values(path):
    """{row: (where, value)} from a signoff values.csv."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
            header = lines and list(lines[0].keys())
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ToolError(f"{path}: cannot read ({error})") from error
    if not lines:
        raise ToolError(f"{path}: no rows")
    missing = [column for column in VALUE_COLUMNS if column not in header]
    if missing:
        raise ToolError(f"{path}: no column {', '.join(missing)}")

    values = {}
    for number, line in enumerate(lines, start=2):
        if None in line or any(line[column] is None for column in VALUE_COLUMNS):
            raise ToolError(f"{path}:{number}: wrong number of fields")
        try:
            value = float(line["value"])
        except ValueError:
            raise ToolError(f"{path}:{number}: value '{line['value']}' is not a number") from None
        if not math.isfinite(value):
            raise ToolError(f"{path}:{number}: value is {line['value']}")
        if line["row"] in values:
            raise ToolError(f"{path}:{number}: row {line['row']} given twice")
        values[line["row"]] = (line["where"], value)
    return values


def read_verdicts(path):
    """{row: (limit, verdict)} as signoff sim printed them in its log."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ToolError(f"{path}: cannot read ({error})") from error
    verdicts = {}
    for match in ROW_LINE.finditer(text):
        verdicts[match.group(1)] = (match.group(3), match.group(2))
    return verdicts


def read_cpu_minutes(path):
    """User and system seconds written by /usr/bin/time -f '%U %S'."""
    path = Path(path)
    try:
        fields = path.read_text().split()
    except (OSError, UnicodeDecodeError) as error:
        raise ToolError(f"{path}: cannot read ({error})") from error
    try:
        user, system = float(fields[-2]), float(fields[-1])
    except (IndexError, ValueError):
        raise ToolError(f"{path}: no user and system seconds") from None
    return (user + system) / 60


def collect(specs, folder, crossings, benches):
    lines = []
    for crossing in crossings:
        for bench in benches:
            expected = bench_rows(specs, bench)
            if not expected:
                raise ToolError(f"no row of the configuration reads bench {bench}")
            run_folder = Path(folder) / crossing / bench
            values = read_values(run_folder / "spec" / "values.csv")
            verdicts = read_verdicts(run_folder.with_suffix(".log"))
            minutes = read_cpu_minutes(run_folder.with_suffix(".cpu"))

            unknown = sorted(set(values) - set(expected))
            if unknown:
                raise ToolError(f"{run_folder}: rows {', '.join(unknown)} do not belong to {bench}")
            absent = [name for name in expected if name not in values]
            if absent:
                raise ToolError(f"{run_folder}: no value for {', '.join(absent)} "
                                f"(see {run_folder}.log)")

            for name, spec in expected.items():
                where, value = values[name]
                if name not in verdicts:
                    raise ToolError(f"{run_folder}.log: signoff sim printed no verdict for {name}")
                limit, verdict = verdicts[name]
                lines.append([crossing, where, bench, spec["figure"], f"{value:.4g}",
                              limit, verdict, f"{minutes:.1f}"])
    return lines


def render(lines):
    text = ["| " + " | ".join(TABLE_COLUMNS) + " |",
            "|" + "---|" * len(TABLE_COLUMNS)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.crossings",
        description="Markdown table of the crossing runs. FOLDER/CROSSING/BENCH is "
                    "the --out folder of one signoff sim (spec/values.csv is read), and "
                    "FOLDER/CROSSING/BENCH.cpu holds its CPU seconds from "
                    "/usr/bin/time -f '%%U %%S', and FOLDER/CROSSING/BENCH.log the output "
                    "of signoff sim, whose verdict on each row is copied. Every "
                    "single-sample row of CONFIG that the bench serves must have a value.")
    parser.add_argument("config")
    parser.add_argument("folder")
    parser.add_argument("--crossings", nargs="+", required=True, metavar="NAME")
    parser.add_argument("--benches", nargs="+", required=True, metavar="NAME")
    parser.add_argument("--root", default=".", help="folder that includes are relative to")
    parser.add_argument("--out", help="table file (default: standard output)")
    arguments = parser.parse_args(argv)

    table = render(collect(read_config(arguments.config, arguments.root),
                           arguments.folder, arguments.crossings, arguments.benches))
    if arguments.out is None:
        print(table, end="")
    else:
        try:
            Path(arguments.out).write_text(table)
        except OSError as error:
            raise ToolError(f"{arguments.out}: cannot write ({error})") from error


if __name__ == "__main__":
    run(main)
