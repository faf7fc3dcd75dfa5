#!/usr/bin/env python3
"""Tables of the crossing runs that `make crossings` leaves in build/crossings."""

import glob
import os
import re
import sys

# Figures shown for each bench, in column order
COLUMNS = {
    "comparator": ["offset_lsb", "hysteresis_lsb", "regen_ns", "sr_overlap_ns", "preamp_gain",
                   "preamp_f3db_mhz", "kick_mv", "comparator_ua"],
    "array": ["dnl_msb_lsb"],
    "sampling": ["residual_lsb", "tau_ns"],
    "dc": ["error_lsb", "unknown_decisions", "preamp_overshoot_mv", "top_plate_max_v",
           "top_plate_min_v", "bottom_plate_min_v"],
    "tracking": ["tracking_error_lsb", "tracking_delay_ns", "tracking_gain_plate_per_input"],
}

SUMMARY = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.*)$")
FIGURE = re.compile(r"(\w+)=([^,]+?)(?:\(sigma ([^)]+)\))?(?:, |$)")
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b")


def parse(text, bench):
    """Figures {name: (value text, sigma text or None)} and row verdicts of one run log."""
    figures = None
    verdicts = []
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == bench and figures is None:
            figures = {name: (value, sigma or None) for name, value, sigma in FIGURE.findall(match.group(3))}
            continue
        match = ROW.match(line)
        if match:
            verdicts.append(f"{match.group(1)} {match.group(2)}")
    if not figures:
        raise ValueError(f"no summary line of bench {bench}")
    return figures, verdicts


def cell(figures, name):
    if name not in figures:
        return "not printed"
    value, sigma = figures[name]
    return value if sigma is None else f"{value} (sigma {sigma})"


def table(bench, runs):
    header = ["crossing"] + COLUMNS[bench] + ["rows"]
    lines = [f".. list-table:: {bench} bench", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + runs):
        for position, text in enumerate(row):
            lines.append(("   * - " if position == 0 else "     - ") + text)
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: crossings_table.py BUILD/crossings")
    folder = argv[1]
    logs = sorted(glob.glob(os.path.join(folder, "*.log")))
    if not logs:
        sys.exit(f"crossings_table: no run logs in {folder}")
    for bench in COLUMNS:
        runs = []
        for path in logs:
            stem = os.path.basename(path)[:-4]
            if not stem.startswith(bench + "."):
                continue
            with open(path) as handle:
                try:
                    figures, verdicts = parse(handle.read(), bench)
                except ValueError as problem:
                    sys.exit(f"crossings_table: {path}: {problem}")
            crossing = stem[len(bench) + 1:]
            runs.append([crossing] + [cell(figures, name) for name in COLUMNS[bench]]
                        + ["; ".join(verdicts) or "none"])
        if runs:
            print(table(bench, runs))
            print()


if __name__ == "__main__":
    main(sys.argv)
