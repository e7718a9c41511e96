#!/usr/bin/env python3
"""Corner crossings

Runs the benches of every block at the crossings of process, supply,
temperature and passives that the specification's ranges allow, outside CI,
and writes the figures to doc/notes/corner-crossings-table.md.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crossings"
CONFIG = WORK / "crossings.toml"
CONFIG_IQ = WORK / "crossings_iq.toml"
TABLE = ROOT / "doc" / "notes" / "corner-crossings-table.md"

# name, process, supply, temperature, passives
CROSSINGS = [
    ("ss_hot_low", "ss", 1.7, 85, None),
    ("ff_hot_low", "ff", 1.7, 85, None),
    ("ff_cold_high", "ff", 1.9, -40, None),
    ("sf_typical", "sf", 1.8, 27, None),
    ("fs_typical", "fs", 1.8, 27, None),
    ("ss_cold_low_rc", "ss", 1.7, -40, "low"),
    ("ff_hot_high_rc", "ff", 1.9, 85, "high"),
]

BENCHES = ["s11", "baseband", "stability", "trim", "noise", "comparator", "startup", "gain", "two_tone", "system"]

# figures printed beside the rows
FIGURES = {
    "s11": ["iref_headroom_v"],
    "stability": ["loop_dc_lo_db", "bleed2_lo_avg", "vcm_out_lo", "sat_min_mv"],
    "trim": ["bleed2_ma", "sat_min_mv", "sat_output_mv", "reserve_mv"],
    "gain": ["rf_tilt_db", "gm_drive_3432_ms", "gm_drive_4488_ms"],
    "comparator": ["comparator_offset_mv", "resolved_1mv"],
    "startup": ["startup_settle_ns", "v_iref"],
    "system": ["settle_margin_ns", "done_after_code_ns"],
}

ROW_LINE = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$")


def write_config(include="signoff/majorband.toml", path=CONFIG):
    lines = ['# Made by scripts/crossings.py, do not edit', f'include = "{include}"', ""]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    WORK.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def command(corner, cores, benches=BENCHES):
    return ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *benches, "--corner", corner,
            "--samples", "0", "-j", str(cores), "--out", str((WORK / corner).relative_to(ROOT))]


def read_rows(text, corner):
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3).split(f" at {corner}")[0])
    return rows


def read_figures(folder, corner, benches):
    """Printed figures of each bench's nominal run at a crossing, and the names that none printed."""
    figures, missing = {}, []
    for bench in [bench for bench in FIGURES if bench in benches]:
        text = ""
        for log in ("run.log", "post.log"):
            path = folder / "spec" / bench / corner / log
            if path.exists():
                text += path.read_text()
        for name in FIGURES[bench]:
            match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
            if match:
                figures[f"{bench}.{name}"] = f"{float(match.group(1)):.5g}"
            else:
                missing.append(f"{bench}.{name}")
    return figures, missing


def run(corner, cores, benches, collect_only=False):
    log = WORK / f"{corner}.log"
    if collect_only:
        if not log.exists():
            print(f"crossings: {log} is missing, run the crossing first")
            return 1, {}, {}
        code = 0
    else:
        print(f"crossings: running {corner}", flush=True)
        result = subprocess.run(command(corner, cores, benches), cwd=ROOT, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        code = result.returncode
        if code != 0:
            print(f"crossings: signoff sim at {corner} exited {code}, see {log}")
    rows = read_rows(log.read_text(), corner)
    figures, missing = read_figures(WORK / corner, corner, benches)
    if missing:
        print(f"crossings: {corner}: no value printed for {', '.join(missing)}")
        code = code or 1
    return code, rows, figures


def write_table(results, benches):
    corners = [name for name, *_ in CROSSINGS]
    row_names = sorted({row for _, rows, _ in results.values() for row in rows})
    figure_names = [f"{bench}.{name}" for bench in FIGURES for name in FIGURES[bench]]
    lines = ["<!-- Made by scripts/crossings.py (make crossings), do not edit -->", "",
             "# Figures at the corner crossings", "",
             "Every figure is a transistor simulation, with mixer_core extracted from its drawn layout and every other block as its schematic. Each crossing was run as",
             "", "```"]
    lines += [" ".join(command(corner, "N", benches)) for corner in corners]
    lines += ["```", "", "| Crossing | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines.append(f"| {name} | {process} | {vdd} V | {temp} C | {passives or 'typical'} |")
    lines += ["", "## Rows", "", "| Row | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for row in row_names:
        cells = []
        for corner in corners:
            status, value = results[corner][1].get(row, ("not run", ""))
            cells.append(f"{value} ({status})" if value else status)
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    lines += ["", "## Other figures", "", "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for figure in figure_names:
        lines.append(f"| {figure} | " + " | ".join(results[corner][2].get(figure, "not run") for corner in corners) + " |")
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {TABLE.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="Run every bench at the corner crossings.")
    parser.add_argument("-j", "--cores", type=int, default=4, help="cores for each signoff sim")
    parser.add_argument("--only", help="crossings to run, with commas between them")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches to run, with commas between them")
    parser.add_argument("--collect", action="store_true", help="write the table from the logs of the last runs, running nothing")
    parser.add_argument("--iq-config", action="store_true", help="write the I/Q pair's crossings configuration and stop")
    args = parser.parse_args()

    if args.iq_config:
        write_config("signoff/majorband_iq.toml", CONFIG_IQ)
        print(f"crossings: wrote {CONFIG_IQ.relative_to(ROOT)}")
        print("crossings: " + ",".join(name for name, *_ in CROSSINGS))
        return 0

    write_config()
    wanted = args.only.split(",") if args.only else [name for name, *_ in CROSSINGS]
    unknown = set(wanted) - {name for name, *_ in CROSSINGS}
    if unknown:
        print(f"crossings: unknown crossing {', '.join(sorted(unknown))}")
        return 2
    benches = args.benches.split(",")
    if set(benches) - set(BENCHES):
        print(f"crossings: unknown bench {', '.join(sorted(set(benches) - set(BENCHES)))}")
        return 2
    results = {}
    status = 0
    for corner in [name for name, *_ in CROSSINGS]:
        if corner in wanted:
            code, rows, figures = run(corner, args.cores, benches, args.collect)
        else:
            code, rows, figures = 0, {}, {}
        status |= code != 0
        results[corner] = (code, rows, figures)
        misses = [row for row, (state, _) in rows.items() if state != "met"]
        print(f"crossings: {corner}: {len(rows) - len(misses)} rows met, missed or unmeasured: {', '.join(misses) or 'none'}")
    write_table(results, benches)
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main())
