# ============================================================================
# tools/oplog.py          operating point check of a transient log
# ============================================================================
# A failed operating point silently becomes a transient one and can leave the
# driver latches metastable, so such a run is refused.

import argparse
import re
from pathlib import Path

from tools.cli import run
from tools.table import ToolError

FALLBACK = re.compile(r"transient op|trying transient|optran", re.IGNORECASE)


def check(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ToolError(f"{path}: cannot read ({error})") from error
    if "Initial Transient Solution" not in text and not re.search(r"(?m)^\s*No\. of Data Rows", text):
        raise ToolError(f"{path}: no transient ran")
    found = FALLBACK.search(text)
    if found:
        raise ToolError(f"{path}: the operating point fell back to a transient one ('{found.group(0)}')")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.oplog",
        description="Fail when the ngspice log of a transient shows no run, or an "
                    "operating point reached only by ngspice's transient fallback.")
    parser.add_argument("log")
    check(parser.parse_args(argv).log)


if __name__ == "__main__":
    run(main)
