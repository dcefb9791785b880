#!/usr/bin/env python3
# ============================================================================
# common_mode.py  table of the input common-mode sweep
# ============================================================================
"""Collects the figures of make common_mode from its run logs into
table.md beside them, and exits non-zero when a case gave no figures.
Usage: common_mode.py FOLDER."""

import re
import sys
from pathlib import Path

CASE = re.compile(r"^(?P<bench>\w+)-(?P<corner>\w+)-(?P<level>[\d.]+)\.log$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
COLUMNS = [
    ("function_cm", "gain_20k_db", "gain at 20 kHz, dB"),
    ("function_cm", "thd_20k_dbc", "THD at 20 kHz, dBc"),
    ("function_cm", "polarity", "polarity"),
    ("function_cm", "idd_ma", "supply current, mA"),
    ("offset_cm", "vos_diff_mv", "systematic offset, mV"),
]


def figures(log, bench, corner):
    """The name=value pairs of a run's result line, or None for a run that
    printed none."""
    for line in log.read_text(errors="replace").splitlines():
        if not line.startswith(f"{bench} {corner}") or ": " not in line:
            continue
        items = line.split(": ", 1)[1].split(", ")
        pairs = [FIGURE.match(item) for item in items]
        if all(pairs):
            return {pair.group(1): pair.group(2) for pair in pairs}
    return None


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1])
    cases = {}
    failed = []
    for log in sorted(folder.glob("*.log")):
        match = CASE.match(log.name)
        if not match:
            continue
        key = (match["corner"], match["level"])
        found = figures(log, match["bench"], match["corner"])
        if found is None:
            failed.append(log.name)
        cases.setdefault(key, {})[match["bench"]] = found
    if not cases:
        print(f"common_mode.py: no case logs in {folder}", file=sys.stderr)
        return 1

    lines = ["| Corner | Input common mode, V | " + " | ".join(title for _, _, title in COLUMNS) + " |",
             "|---|---|" + "---|" * len(COLUMNS)]
    for (corner, level), benches in sorted(cases.items()):
        cells = []
        for bench, name, _ in COLUMNS:
            if bench not in benches:
                cells.append("not run")
            elif benches[bench] is None:
                cells.append("failed")
            else:
                cells.append(benches[bench].get(name, "missing"))
        lines.append(f"| {corner} | {level} | " + " | ".join(cells) + " |")
    table = "\n".join(lines) + "\n"
    (folder / "table.md").write_text(table)
    print(table, end="")
    for name in failed:
        print(f"common_mode.py: {name} gave no figures", file=sys.stderr)
    missing = [row for row in table.splitlines() if "| missing" in row]
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
