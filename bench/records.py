"""Long records outside CI: each runs signoff sim and writes runs/NAME with its command, commit and figures."""

import csv
import re
import shutil
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/records.toml"
GAIN_ERROR_DB = 1.0
MISMATCH_ROWS = ("gain_error_mismatch", "gain_error_mismatch_cold")

RECORDS = {
    "linearity": {
        "about": "10 MHz gain error over 121 VC points from 0.3 to 1.5 V, codes trimmed at 27 C and 3.3 V and held at each corner",
        "netlist": "transistors",
        "command": ["signoff", "sim", CONFIG, "linearity", "--corner", "tt,ss_cold,ff_hot", "--samples", "0", "-j", "3"],
        "keep": ["linearity.csv", "untrimmed.csv", "band.csv"],
        "figures": ["code_low", "code_high", "span_db", "error_db", "error_5m_db", "error_15m_db", "error_untrimmed_db", "bw_least_mhz", "noise_most_pa"],
    },
    "supply_temperature": {
        "about": "gain error and span at -10, 27 and 85 C and 3.0, 3.3 and 3.6 V, codes trimmed at 27 C and 3.3 V",
        "netlist": "transistors",
        "command": ["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--samples", "0",
                    "--at", "temp=-10,27,85", "--at", "vdd=3.0,3.3,3.6", "-j", "8"],
        "keep": [],
        "figures": ["code_low", "code_high", "span_db", "error_db", "error_untrimmed_db", "rolloff_bow_db"],
    },
    "mismatch": {
        "about": "100 mismatch samples at tt and the same 100 at tt, -10 C and 3.0 V, each trimmed on its own at 27 C and 3.3 V, "
                 "with the yield of the 1.0 dB gain-error limit",
        "netlist": "transistors",
        "command": ["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--samples", "100", "-j", "8"],
        "keep": [],
        "figures": ["code_low", "code_high", "span_db", "error_db", "error_untrimmed_db"],
    },
    "echo": {
        "about": "a 40 us receive ramp (VC 0.3 to 1.5 V) with a three-tone echo train (7, 10 and 13 MHz) that decays as the model's gain rises, "
                 "through the Verilog-A model fitted at each corner; the envelope deviation of the echo peaks from their mean",
        "netlist": "Verilog-A model, fitted from transistor runs",
        "command": ["signoff", "sim", CONFIG, "echo", "--corner", "tt,ss_cold,ff_hot", "--samples", "0", "-j", "3"],
        "keep": ["echo.csv"],
        "figures": ["rise_db", "echo_count", "echo_level_dbv", "envelope_dev_db"],
    },
    "stability": {
        "about": "the closed channel at its operating point, narrowest ladder (codes 15 and 0), VC = 0.1, 0.9 and 1.7 V, "
                 "answering a 10 nA input current pulse of 10 ns. Each run was seeded from an op run at its point. "
                 "The table gives the largest deviation at the output and at the input node over the last 10 us of a "
                 "100 us window against its peak in the first 2 us, the time from the pulse until the input node stays "
                 "within 60 dB of its peak, and how far the transient started from the op run and moved before the pulse",
        "netlist": "transistors, tia_core from its extraction (each run's cells.spice opens with 'tia_core, extracted by Magic')",
        "command": ["signoff", "sim", CONFIG, "stability", "--corner", "tt,ss_cold,ff_hot", "--samples", "0", "-j", "2"],
        "keep": [],
        "figures": [f"{figure}_{point}" for point in ("0p1", "0p9", "1p7")
                    for figure in ("decay_out_db", "decay_in_db", "settle_in_us")] + ["start_offset_uv", "drift_uv"],
    },
}


def commit():
    """HEAD, marked when a tracked file outside runs/ differs from it (a record rewrites its own runs/ files)."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!runs"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def values(folder):
    path = folder / "spec" / "values.csv"
    if not path.exists():
        return []
    with path.open() as handle:
        return list(csv.DictReader(handle))


FIGURES = re.compile(r"^(\w+) ([^:\n]+): (\w+=.*)$", re.M)


def printed(text, names):
    """The figures that each run printed, as (where, {name: value}) in order of appearance."""
    table = []
    for match in FIGURES.finditer(text):
        pairs = dict(item.split("=", 1) for item in match.group(3).split(", ") if "=" in item)
        table.append((match.group(2).strip(), {name: pairs.get(name, "") for name in names}))
    return table


def netlists(text):
    """signoff sim's own line on what it simulated, schematic or extracted."""
    found = re.search(r"^Not a sign-off\. (.*?)(?:; runs in .*)?$", text, re.M)
    return found.group(1) if found else "not stated by the run"


def write(name, record, command, status, minutes, rows, kept, figures, simulated, made, stdout):
    lines = [f"# {name}", "", record["about"] + ".", "",
             f"Made by `make records-{name}` (bench/records.py) on commit {made}, "
             f"recorded {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC"
             + (f", {minutes:.1f} min wall. " if minutes is not None else " from the kept sim.log. ")
             + f"Netlist: {record['netlist']} ({simulated}). Exit status {status} "
             "(signoff sim exits 1 when a row is missed).", "",
             "```", "$ " + " ".join(command), "```", ""]
    if figures:
        names = record["figures"]
        lines += ["| run | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        lines += [f"| {where} | " + " | ".join(values[key] for key in names) + " |" for where, values in figures]
        lines.append("")
    if rows:
        lines += ["Rows of the configuration as the run judged them:", "", "| row | where | value | unit |", "|---|---|---|---|"]
        lines += [f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} |" for row in rows]
        lines.append("")
    for mismatch_row in MISMATCH_ROWS:
        samples = [row for row in rows if row["row"] == mismatch_row]
        if not samples:
            continue
        errors = [float(row["value"]) for row in samples if row["value"]]
        passed = sum(error <= GAIN_ERROR_DB for error in errors)
        lines += [f"Gain-error yield, {mismatch_row}: {passed} of {len(samples)} samples within {GAIN_ERROR_DB} dB "
                  f"({len(samples) - len(errors)} without a figure count as failed); "
                  f"least {min(errors):.3f} dB, greatest {max(errors):.3f} dB.", ""]
    failed = re.findall(r"^\w+ ([^:\n]+): (the command .*)$", stdout, re.M)
    if failed:
        lines += ["Runs that gave no figures:", ""] + [f"- {where}: {reason}" for where, reason in failed] + [""]
    if kept:
        lines += ["Curves: " + ", ".join(kept) + ".", ""]
    lines += ["The full output of the run is in sim.log.", ""]
    return "\n".join(lines)


def run(name, record_only=False):
    """Run one record, or with record_only write its README again from the kept sim.log and build folder."""
    record = RECORDS[name]
    folder = ROOT / "runs" / name
    out = ROOT / "build" / "records" / name
    folder.mkdir(parents=True, exist_ok=True)
    command = record["command"] + ["--out", str(out.relative_to(ROOT))]
    if record_only:
        log = (folder / "sim.log").read_text()
        header = re.match(r"^\$ .*\ncommit (.*)\nexit (\d+)\n", log)
        if not header:
            raise SystemExit(f"records: runs/{name}/sim.log has no command, commit and exit lines")
        made, status, stdout, minutes = header.group(1), int(header.group(2)), log[header.end():], None
    else:
        made = commit()
        start = time.monotonic()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        minutes = (time.monotonic() - start) / 60
        status, stdout = result.returncode, result.stdout
        (folder / "sim.log").write_text(f"$ {' '.join(command)}\ncommit {made}\nexit {status}\n"
                                        + result.stdout + result.stderr)
    kept = []
    for pattern in record["keep"]:
        for path in sorted((out / "spec").glob(f"*/*/{pattern}")):
            target = f"{path.parent.name}_{path.name}"
            shutil.copy(path, folder / target)
            kept.append(target)
    rows = values(out)
    figures = printed(stdout, record["figures"])
    (folder / "README.md").write_text(write(name, record, command, status, minutes, rows, kept, figures,
                                            netlists(stdout), made, stdout))
    if not figures:
        print(f"records: {name} gave no figures; see runs/{name}/sim.log", file=sys.stderr)
        return 1
    print(f"records: {name} exit {status}, {len(figures)} runs with figures in runs/{name}")
    return 0


def main(arguments):
    record_only = "--record-only" in arguments
    names = [name for name in arguments if name != "--record-only"]
    unknown = [name for name in names if name not in RECORDS]
    if unknown or not names:
        raise SystemExit(f"records: name one or more of {', '.join(RECORDS)}, optionally with --record-only")
    return max(run(name, record_only) for name in names)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
