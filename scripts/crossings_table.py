#!/usr/bin/env python3
"""Markdown table of the tune and startup figures of crossing runs: crossings_table.py TUNE_OUT STARTUP_OUT CORNER..."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)

# COLUMNS
# (heading, bench, figure, scale, format)
COLUMNS = (
    ("f code 0 (MHz)", "tune", "f_code0_mhz", 1, "{:.1f}"),
    ("f code 16 (MHz)", "tune", "f_code16_mhz", 1, "{:.1f}"),
    ("f code 31 (MHz)", "tune", "f_code31_mhz", 1, "{:.1f}"),
    ("largest step (%)", "tune", "max_step_pct", 1, "{:.2f}"),
    ("t90 code 0 (ns)", "startup", "t90_code0_ns", 1, "{:.1f}"),
    ("t90 code 31 (ns)", "startup", "t90_code31_ns", 1, "{:.1f}"),
    ("swing code 0 (mV)", "startup", "amp_code0_mv", 1, "{:.1f}"),
    ("swing code 31 (mV)", "startup", "amp_code31_mv", 1, "{:.1f}"),
    ("M4 room (mV)", "startup", "headroom_m4", 1e3, "{:.0f}"),
    ("M5 room (mV)", "startup", "headroom_m5", 1e3, "{:.0f}"),
    ("tail room (mV)", "startup", "headroom_tail", 1e3, "{:.0f}"),
)


def run_figures(folder):
    """Figures of one run folder: the post's output and the deck's .meas lines."""
    found = {}
    for name in ("post.log", "run.log"):
        path = folder / name
        if not path.is_file():
            raise SystemExit(f"crossings_table: {path} is missing")
        for match in FIGURE.finditer(path.read_text(errors="replace")):
            found.setdefault(match[1], float(match[2]))
    return found


def value(found, figure, folder):
    """A figure, or for a headroom the lesser of its code 0 and code 31 values."""
    if figure.startswith("headroom_"):
        names = [f"{figure}_code0_v", f"{figure}_code31_v"]
    else:
        names = [figure]
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"crossings_table: {folder} has no figure {', '.join(missing)}")
    return min(found[name] for name in names)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    outs = {"tune": Path(argv[0]), "startup": Path(argv[1])}
    print("| Corner | " + " | ".join(column[0] for column in COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    for corner in argv[2:]:
        cells = []
        runs = {bench: out / "spec" / bench / corner for bench, out in outs.items()}
        found = {bench: run_figures(folder) for bench, folder in runs.items()}
        for _, bench, figure, scale, form in COLUMNS:
            cells.append(form.format(scale * value(found[bench], figure, runs[bench])))
        print(f"| {corner} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
