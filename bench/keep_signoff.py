"""Keeps the figures of a whole sign-off run under runs/signoff: python3 bench/keep_signoff.py CLONE CI_LOG COMMIT."""

import csv
import re
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# printed by the testbenches and gated by no row
DESIGN_FIGURES = {
    "ac": ("bw_peak_low_mhz", "bw_peak_high_mhz", "peak_over_1m_db_low", "peak_over_1m_db_high"),
    "op_mid": ("out_3", "out_9", "out_15"),
}


def printed(text, figure):
    """The value that a log printed as 'FIGURE = value', or an empty string."""
    found = re.search(rf"^{re.escape(figure)} = (\S+)$", text, re.M)
    return found.group(1) if found else ""


def corner_logs(spec, bench):
    """The log text of each corner run of BENCH, mismatch samples left out, by corner."""
    logs = {}
    for folder in sorted((spec / bench).glob("*")):
        if "sample" in folder.name or not folder.is_dir():
            continue
        logs[folder.name] = "".join((folder / log).read_text() for log in ("command.log", "run.log")
                                    if (folder / log).is_file())
    return logs


def keep_partial(clone, target):
    """Per-corner figures of rows that signoff left out of values.csv because a corner gave no value."""
    spec = clone / "build" / "signoff" / "tgc" / "spec"
    with (spec / "values.csv").open() as handle:
        listed = {row["row"] for row in csv.DictReader(handle)}
    rows = []
    for config in ("signoff/tgc.limits.toml", "signoff/tgc.toml"):
        for entry in tomllib.loads((ROOT / config).read_text()).get("spec", []):
            if entry["name"] in listed:
                continue
            bench, figure = entry["figure"].split(".", 1)
            for corner, text in corner_logs(spec, bench).items():
                rows.append({"row": entry["name"], "where": corner, "value": printed(text, figure)})
    with (target / "partial.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, ["row", "where", "value"])
        writer.writeheader()
        writer.writerows(rows)


def keep_figures(clone, target):
    """Design figures of each corner, read from the run's own logs. A corner that printed none keeps an empty value."""
    spec = clone / "build" / "signoff" / "tgc" / "spec"
    rows = []
    for bench, figures in DESIGN_FIGURES.items():
        logs = corner_logs(spec, bench)
        if not logs:
            raise SystemExit(f"keep_signoff: {spec / bench} holds no corner run")
        for figure in figures:
            for corner, text in logs.items():
                rows.append({"figure": f"{bench}.{figure}", "where": corner, "value": printed(text, figure)})
    with (target / "figures.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, ["figure", "where", "value"])
        writer.writeheader()
        writer.writerows(rows)


def main(clone, log, commit):
    clone, log = Path(clone), Path(log)
    target = ROOT / "runs" / "signoff"
    target.mkdir(parents=True, exist_ok=True)
    for config, prefix in (("tgc", ""), ("tia", "tia_")):
        spec = clone / "build" / "signoff" / config / "spec"
        for name in ("values.csv", "table.md"):
            if not (spec / name).is_file():
                raise SystemExit(f"keep_signoff: {spec / name} is missing")
            shutil.copy(spec / name, target / f"{prefix}{name}")
    keep_partial(clone, target)
    keep_figures(clone, target)
    text = log.read_text()
    verdicts = re.findall(r"^SIGNOFF \w+.*$", text, re.M)
    wall = re.search(r"^real\s+(\S+)$", text, re.M)
    if len(verdicts) < 2:
        raise SystemExit(f"keep_signoff: {log} holds {len(verdicts)} verdict lines, expected one a configuration")
    lines = ["# Sign-off run", "",
             f"`.ci/run` on a clean clone of commit {commit}, empty HOME, 8 cores"
             + (f", {wall.group(1)} wall time" if wall else ""), "",
             "Verdicts, one a configuration (signoff/tgc.toml, then signoff/tia.toml):", ""]
    lines += [f"- {line}" for line in verdicts]
    lines += ["", "values.csv and table.md are signoff's own outputs for signoff/tgc.toml, tia_values.csv and tia_table.md "
              "for signoff/tia.toml, copied by bench/keep_signoff.py. partial.csv holds, from each run's own log, "
              "the figures of rows that signoff left out of values.csv because one corner gave no value, and figures.csv "
              "the design figures that no row gates (bandwidth against the passband peak, output DC level).", ""]
    (target / "README.md").write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
