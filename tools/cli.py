# ============================================================================
# tools/cli.py            figure printing and error exit
# ============================================================================

import re
import sys

from tools.table import ToolError

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def parse_figures(text):
    """Figures printed by emit; any other line is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise ToolError(f"not a figure line: '{line}'")
        figures[match.group(1)] = float(match.group(2))
    return figures


def run(main):
    try:
        main()
    except ToolError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
