"""Run each block's shortest testbenches at the crossing corners and record every result under runs/crossings."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from records import commit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
CORNERS = ("ff_hot_low", "ss_cold_high", "ss_passive_bcs", "ff_passive_wcs")
BENCHES = ("op_widest", "op_mid", "op_narrowest", "split", "ac", "startup", "loop")
RECORD = ROOT / "runs" / "crossings"


def run(bench, corner, made):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = RECORD / f"{corner}_{bench}.log"
    log.write_text(f"$ {' '.join(command)}\ncommit {made}\nexit {result.returncode}\n" + result.stdout + result.stderr)


def bench_runs(bench, made):
    """Every crossing of one testbench, one after the other, since they share one build folder."""
    for corner in CORNERS:
        run(bench, corner, made)


def write_record():
    """runs/crossings/README.md from the saved logs, every row that a run judged."""
    commits = sorted({re.search(r"^commit (.*)$", log.read_text(), re.M).group(1) for log in RECORD.glob("*.log")})
    lines = ["# Crossing runs", "",
             f"Made by `make crossings` (bench/crossings.py) on commit {', '.join(commits)}, "
             f"recorded {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC. Transistors, with tia_core from its extraction (signoff prints 'schematic' for these rows, see the row netlist_label of signoff/pending). signoff sim exits 1 when a row is missed.", ""]
    missed = []
    for corner in CORNERS:
        lines += [f"## {corner}", "", "| testbench | exit | row | figure | status |", "|---|---|---|---|---|"]
        for bench in BENCHES:
            text = (RECORD / f"{corner}_{bench}.log").read_text()
            status = re.search(r"^exit (\d+)$", text, re.M)
            rows = ROW.findall(text)
            if status is None or (not rows and status.group(1) == "0"):
                raise SystemExit(f"{corner}_{bench}.log holds no exit status or no judged row")
            for name, verdict, figure in rows:
                lines.append(f"| {bench} | {status.group(1)} | {name} | {figure} | {verdict} |")
                if verdict != "met":
                    missed.append(f"{name} at {corner}")
            if not rows:
                lines.append(f"| {bench} | {status.group(1)} | (none) | | no row judged |")
        lines.append("")
    lines += ["## Missed", "", ", ".join(missed) if missed else "none", ""]
    (RECORD / "README.md").write_text("\n".join(lines))
    return missed


ROW = re.compile(r"^row (\w+), (met|missed|not measured)[^:]*: ([^(]*?)(?: \(|$)", re.M)


def main():
    RECORD.mkdir(parents=True, exist_ok=True)
    if "--record-only" not in sys.argv:
        made = commit()
        with ThreadPoolExecutor(len(BENCHES)) as pool:
            list(pool.map(bench_runs, BENCHES, [made] * len(BENCHES)))
    missed = write_record()
    print(f"crossings: {len(missed)} rows missed; see {RECORD / 'README.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
