"""Run each block's shortest testbenches at the crossing corners and record every result under runs/crossings."""

import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
CORNERS = ("ff_hot_low", "ss_cold_high", "ss_passive_bcs", "ff_passive_wcs")
BENCHES = ("op_widest", "op_mid", "op_narrowest", "split", "ac", "startup", "loop")
RECORD = ROOT / "runs" / "crossings"


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def run(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    values = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec" / "values.csv"
    rows = []
    if values.exists():
        with values.open() as handle:
            rows = list(csv.reader(handle))
    return command, result, rows


def bench_runs(bench):
    """Every crossing of one testbench, one after the other, since they share one build folder."""
    return [(corner, bench, *run(bench, corner)) for corner in CORNERS]


def main():
    RECORD.mkdir(parents=True, exist_ok=True)
    lines = ["# Crossing runs", "",
             f"Made by `make crossings` (bench/crossings.py) on commit {commit()}, "
             f"{datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC. Schematic, every figure as printed by the testbench.", ""]
    with ThreadPoolExecutor(len(BENCHES)) as pool:
        results = [item for runs in pool.map(bench_runs, BENCHES) for item in runs]
    failures = 0
    for corner, bench, command, result, rows in sorted(results, key=lambda item: (CORNERS.index(item[0]), item[1])):
        status = "ran" if result.returncode == 0 else f"exit {result.returncode}"
        failures += result.returncode != 0
        (RECORD / f"{corner}_{bench}.log").write_text(result.stdout + result.stderr)
        lines += [f"## {bench} at {corner}", "", f"`{' '.join(command)}`: {status}", ""]
        lines += ["```"] + [",".join(row) for row in rows] + ["```", ""]
    (RECORD / "README.md").write_text("\n".join(lines))
    print(f"crossings: {failures} runs failed; see {RECORD / 'README.md'}")
    return 1 if failures else 0

if __name__ == "__main__":
    sys.exit(main())
