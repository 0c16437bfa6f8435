"""Writes doc/datasheet.md and its plots from the recorded sign-off run and the long records under runs/."""

import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


# DATA

def read_csv(path):
    if not path.is_file():
        raise SystemExit(f"datasheet: {path.relative_to(ROOT)} is missing; run its make target first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"datasheet: {path.relative_to(ROOT)} is empty")
    return rows


def columns(path):
    rows = read_csv(path)
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def made_by(record):
    if not (RUNS / record / "README.md").is_file():
        return "(not run)"
    text = (RUNS / record / "README.md").read_text()
    found = re.search(r"on commit (\w+)", text)
    if not found:
        raise SystemExit(f"datasheet: runs/{record}/README.md names no commit")
    return found.group(1)


def rows_of(configs):
    """Every [[spec]] row of the configurations and their includes, in file order."""
    rows = {}
    for config in configs:
        data = tomllib.loads((ROOT / config).read_text())
        included = data.get("include")
        if included:
            rows.update(rows_of([included] if isinstance(included, str) else included))
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def pending():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0].split(":")[-1])
    return keys


def record_table(record):
    """The table of printed figures from runs/RECORD/README.md."""
    if not (RUNS / record / "README.md").is_file():
        return "Not run yet."
    lines = (RUNS / record / "README.md").read_text().splitlines()
    start = next((k for k, line in enumerate(lines) if line.startswith("| run |")), None)
    if start is None:
        raise SystemExit(f"datasheet: runs/{record}/README.md has no table of figures")
    end = start
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    return "\n".join(lines[start:end])


def yield_line(record):
    if not (RUNS / record / "README.md").is_file():
        return "not run yet"
    found = re.findall(r"^Gain-error yield.*$", (RUNS / record / "README.md").read_text(), re.M)
    if not found:
        raise SystemExit(f"datasheet: runs/{record}/README.md has no yield line")
    return " ".join(found)


# RESULTS TABLE

def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def number(value):
    return f"{value:#.3g}".rstrip(".") if abs(value) < 1000 else f"{value:.0f}"


def results(values, specs, open_rows, own, source_of, partial=()):
    lines = ["| row | limit | min | typical (tt) | max | from | status |", "|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        found = [row for row in values if row["row"] == name and row["value"] != ""]
        missing = []
        if not found:
            found = [row for row in partial if row["row"] == name and row["value"] != ""]
            missing = [row["where"] for row in partial if row["row"] == name and row["value"] == ""]
        figures = [float(row["value"]) for row in found]
        typical = [float(row["value"]) for row in found if row["where"] == "tt"]
        source = source_of(spec) if found else ""
        if not figures:
            status = "not measured"
        elif name in open_rows:
            status = "not met" + (f" (no value at {', '.join(missing)})" if missing else "")
        elif spec.get("stretch"):
            status = "stretch, printed only"
        else:
            status = "met"
        label = name + (" (own)" if name in own else "")
        if spec.get("samples"):
            label += f" ({len(figures)} samples)"
        row = [label, limit_text(spec),
               number(min(figures)) if figures else "",
               number(typical[0]) if typical else "",
               number(max(figures)) if figures else "", source, status]
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


# BANDWIDTH

# gain end, judged row, then the design figures against the passband peak
BANDWIDTH_ENDS = (
    ("low gain (VC = 0.1 V)", "bandwidth_low_gain", "ac.bw_peak_low_mhz", "ac.peak_over_1m_db_low"),
    ("high gain (VC = 1.7 V)", "bandwidth_high_gain", "ac.bw_peak_high_mhz", "ac.peak_over_1m_db_high"),
)


def bandwidth(values, partial, figures):
    """Both readings of the -3 dB bandwidth at each gain end. figures is None when the run kept no figures.csv."""
    def row_value(name, corner):
        found = [row["value"] for row in [*values, *partial] if row["row"] == name and row["where"] == corner]
        return number(float(found[0])) if found and found[0] != "" else "no value"

    def figure_value(name, corner):
        found = [row["value"] for row in figures or [] if row["figure"] == name and row["where"] == corner]
        if not found:
            return "not in this run"
        return number(float(found[0])) if found[0] != "" else "no value"

    lines = ["| gain end | reading | unit | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for end, row, peak_bandwidth, peak_height in BANDWIDTH_ENDS:
        readings = (
            (f"-3 dB against the 1 MHz gain (row {row})", "MHz", [row_value(row, c) for c in CORNERS]),
            (f"-3 dB against the passband peak ({peak_bandwidth})", "MHz", [figure_value(peak_bandwidth, c) for c in CORNERS]),
            (f"peak over the 1 MHz gain ({peak_height})", "dB", [figure_value(peak_height, c) for c in CORNERS]),
        )
        for reading, unit, cells in readings:
            lines.append("| " + " | ".join([end, reading, unit, *cells]) + " |")
    return "\n".join(lines)


# OUTPUT LEVEL

OUT_LEVELS = ("op_mid.out_3", "op_mid.out_9", "op_mid.out_15")


def out_level(figures):
    """The DC level of out at each corner over VC = 0.3 to 1.5 V, from the op_mid testbench of the kept run."""
    parts = []
    for corner in CORNERS:
        found = [float(row["value"]) for row in figures or []
                 if row["figure"] in OUT_LEVELS and row["where"] == corner and row["value"] != ""]
        if len(found) != len(OUT_LEVELS):
            return "the kept run does not print it"
        parts.append(f"{min(found):.3f} to {max(found):.3f} V at {corner}")
    return (", ".join(parts) + " (op_mid testbench of the kept run, VC = 0.3 to 1.5 V, codes 8 and 8, "
            "transistors with the TIA core extracted)")


# PLOTS

def corners_with(record, name):
    """The corners whose curve the record kept; a record that kept none cannot be plotted."""
    found = [corner for corner in CORNERS if (RUNS / record / f"{corner}_{name}.csv").is_file()]
    if not found:
        raise SystemExit(f"datasheet: runs/{record} holds no {name} curve")
    return found


def plot_gain(target):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=90, sharex=True)
    for corner in corners_with("linearity", "linearity"):
        trimmed = columns(RUNS / "linearity" / f"{corner}_linearity.csv")
        untrimmed = columns(RUNS / "linearity" / f"{corner}_untrimmed.csv")
        top.plot(trimmed["vc_v"], trimmed["gain_10m_dbohm"], color=COLOURS[corner], label=f"{corner}, trimmed")
        bottom.plot(trimmed["vc_v"], trimmed["error_10m_db"], color=COLOURS[corner], label=f"{corner}, after trim")
        bottom.plot(untrimmed["vc_v"], untrimmed["error_10m_db"], color=COLOURS[corner], linestyle=":",
                    label=f"{corner}, mid-scale codes")
    top.set_ylabel("transimpedance (dBohm)")
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    top.set_title(f"10 MHz gain, transistors with the core extracted, make records-linearity on {made_by('linearity')}", fontsize=8)
    for level in (-1, 1):
        bottom.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("VC (V)")
    bottom.set_ylabel("error from end-point line (dB)")
    bottom.legend(fontsize=6, ncol=2)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_band(target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=90)
    for corner in corners_with("linearity", "band"):
        band = columns(RUNS / "linearity" / f"{corner}_band.csv")
        left.plot(band["vc_v"], band["bandwidth_mhz"], marker=".", color=COLOURS[corner], label=corner)
        right.plot(band["vc_v"], band["input_noise_pa_rthz"], marker=".", color=COLOURS[corner], label=corner)
    left.axhline(15, color="grey", linestyle="--", linewidth=0.8)
    left.set_xlabel("VC (V)")
    left.set_ylabel("-3 dB bandwidth (MHz)")
    right.set_xlabel("VC (V)")
    right.set_ylabel("input noise at 10 MHz (pA/rtHz)")
    right.set_yscale("log")
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"trimmed codes, transistors with the core extracted, make records-linearity on {made_by('linearity')}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_echo(target):
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    for corner in corners_with("echo", "echo"):
        echo = columns(RUNS / "echo" / f"{corner}_echo.csv")
        axis.plot(echo["time_us"], echo["deviation_db"], marker=".", color=COLOURS[corner], label=corner)
    for level in (-1, 1):
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("echo peak from mean (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"output envelope under the receive ramp, Verilog-A model, make records-echo on {made_by('echo')}",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main():
    signoff = RUNS / "signoff"
    values = read_csv(signoff / "values.csv")
    run = (signoff / "README.md").read_text().strip().splitlines()[2]
    specs = rows_of(["signoff/tgc.toml"])
    locked = rows_of(["signoff/tgc.limits.toml"])
    own = set(specs) - set(locked)
    # signoff labels every tgc.toml figure "schematic", although its runs take
    # tia_core from the extraction, so the netlist is named here
    def channel(spec):
        if spec["figure"].startswith("model."):
            return "model against transistors, core extracted"
        return "transistors, core extracted"

    partial = read_csv(signoff / "partial.csv") if (signoff / "partial.csv").stat().st_size > 20 else []
    table = results(values, specs, pending(), own, channel, partial)
    extracted = rows_of(["signoff/tia.toml"])
    tia_values = read_csv(signoff / "tia_values.csv")
    tia_table = results(tia_values, extracted, pending(), set(), lambda spec: "transistors, core extracted")
    figures = read_csv(signoff / "figures.csv") if (signoff / "figures.csv").is_file() else None
    bandwidth_table = bandwidth(values, partial, figures)

    plot_gain(DOC / "datasheet_gain.png")
    plot_band(DOC / "datasheet_band.png")
    plot_echo(DOC / "datasheet_echo.png")
    text = (DOC / "datasheet.template.md").read_text()
    text = text.replace("{RUN}", run).replace("{RESULTS}", table).replace("{EXTRACTED}", tia_table)
    text = text.replace("{BANDWIDTH}", bandwidth_table).replace("{OUT_LEVEL}", out_level(figures))
    for record in ("linearity", "supply_temperature", "mismatch", "echo"):
        text = text.replace("{" + record.upper() + "}", made_by(record))
        text = text.replace("{" + record.upper() + "_TABLE}", record_table(record))
    text = text.replace("{YIELD}", yield_line("mismatch")).replace("{STABILITY}", made_by("stability"))
    (DOC / "datasheet.md").write_text("<!-- generated by doc/datasheet.py from runs/; edit doc/datasheet.template.md -->\n" + text)

    # the README's results block, between its markers
    readme = (ROOT / "README.md").read_text()
    start, end = "<!-- results: generated by doc/datasheet.py -->", "<!-- end of results -->"
    if readme.count(start) != 1 or readme.count(end) != 1:
        raise SystemExit("datasheet: README.md lacks its results markers")
    block = "\n".join([start, "", f"Run: {run}", "", table, "", "Drawn TIA core (signoff/tia.toml):", "", tia_table, "", end])
    head, rest = readme.split(start)
    (ROOT / "README.md").write_text(head + block + rest.split(end)[1])
    print("datasheet: doc/datasheet.md and three plots written")


if __name__ == "__main__":
    sys.exit(main())
