"""Trimmed 10 MHz gain and its deviation from the end-point line, from a trim testbench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tgc import measure  # noqa: E402
from tgc.spice import read_wrdata  # noqa: E402

POINTS = np.linspace(0.3, 1.5, 25)


def main(run_folder, target):
    run_folder = Path(run_folder)
    gains = []
    for index in range(len(POINTS)):
        data = read_wrdata(run_folder / f"judge_{index:02d}" / "gain")
        gains.append(measure.value_at(np.real(data["frequency"]), measure.db(data["z"]), 10e6))
    gains = np.array(gains)
    error = measure.line_error_db(POINTS, gains)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(POINTS, gains, marker=".")
    top.set_ylabel("transimpedance (dBohm)")
    top.grid(True, alpha=0.3)
    top.set_title("trim testbench, tt, schematic, 10 MHz", fontsize=9)
    bottom.plot(POINTS, error, marker=".")
    bottom.axhline(1.0, color="grey", linestyle="--")
    bottom.axhline(-1.0, color="grey", linestyle="--")
    bottom.set_xlabel("VC (V)")
    bottom.set_ylabel("error (dB)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_gain.py RUN_FOLDER OUT.png")
    main(*sys.argv[1:])
