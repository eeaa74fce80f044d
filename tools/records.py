# ============================================================================
# tools/records.py        mismatch record of the model over many seeds
# ============================================================================

import argparse
import re
from pathlib import Path

import numpy as np

from tools.cli import FIGURE, run
from tools.table import ToolError

LIMITS = {
    "dnl_high_lsb": 0.5,
    "inl_high_lsb": 1.0,
    "dnl_mid_lsb":  0.5,
    "inl_mid_lsb":  1.0,
    "dnl_low_lsb":  0.5,
    "inl_low_lsb":  1.0,
}
LABELS = {
    "dnl_high_lsb": "|DNL|, 400 mV range (LSB)",
    "inl_high_lsb": "|INL|, 400 mV range (LSB)",
    "dnl_mid_lsb":  "|DNL|, 200 mV range (LSB)",
    "inl_mid_lsb":  "|INL|, 200 mV range (LSB)",
    "dnl_low_lsb":  "|DNL|, 100 mV range (LSB)",
    "inl_low_lsb":  "|INL|, 100 mV range (LSB)",
}
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


def read_sample(path):
    """Figures of one sample's command log; every limited figure must be there once."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        if name in figures:
            raise ToolError(f"{path}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ToolError(f"{path}: {name} = {value} is not a number") from None
    missing = [name for name in LIMITS if name not in figures]
    if missing:
        raise ToolError(f"{path}: no {', '.join(missing)}")
    return figures


def collect(folder, samples=None):
    """[{seed, figures...}] of every sample folder under the record's bench folder."""
    folders = {}
    for path in Path(folder).glob("spec/*/tt_sample_*"):
        match = SAMPLE.match(path.name)
        if match:
            folders[int(match.group(1))] = path
    if not folders:
        raise ToolError(f"{folder}: no spec/BENCH/tt_sample_N folders")
    seeds = sorted(folders)
    if samples is not None and seeds != list(range(1, samples + 1)):
        absent = sorted(set(range(1, samples + 1)) - set(seeds))
        raise ToolError(f"{folder}: {len(seeds)} samples, seeds 1 to {samples} expected"
                        + (f" (seed {absent[0]} is missing)" if absent else ""))
    table = []
    for seed in seeds:
        row = {"seed": seed}
        row.update(read_sample(folders[seed] / "command.log"))
        table.append(row)
    return table


def summary(table):
    lines = [
        f"| figure | limit | mean | sigma | 99th percentile | worst | worst seed | yield |",
        f"|---|---|---|---|---|---|---|---|",
    ]
    for name, limit in LIMITS.items():
        values = np.array([row[name] for row in table])
        worst = int(np.argmax(values))
        passed = int(np.sum(values <= limit))
        lines.append(f"| {name} | {limit:g} | {values.mean():.4f} | {values.std(ddof=1):.4f} | "
                     f"{np.percentile(values, 99):.4f} | {values[worst]:.4f} | "
                     f"{table[worst]['seed']} | {passed}/{len(values)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.records",
        description="Summarise the model's mismatch record: FOLDER is the signoff sim "
                    "output folder whose spec/BENCH/tt_sample_N/command.log hold the "
                    "figures of each seed.")
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, required=True,
                        help="seeds 1 to N must all be there")
    parser.add_argument("--csv", help="write every seed's figures here")
    arguments = parser.parse_args(argv)

    table = collect(arguments.folder, arguments.samples)
    if arguments.csv:
        names = ["seed", *LIMITS]
        rows = [",".join(names)]
        rows += [",".join(f"{row[name]:.6g}" for name in names) for row in table]
        Path(arguments.csv).write_text("\n".join(rows) + "\n")
    print(summary(table), end="")


if __name__ == "__main__":
    run(main)
