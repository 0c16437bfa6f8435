"""Output envelope of the receive ramp (constant tone and 30 dB decaying tone) from a ramp testbench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tgc import measure  # noqa: E402
from tgc.spice import read_wrdata  # noqa: E402

TONE_HZ = 10e6
WINDOW_START = 3.5e-6  # the ramp starts at 3 us; the decaying tone is off before it


def main(run_folder, target):
    run_folder = Path(run_folder)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in (("ramp", "constant tone, VC 0.3 to 1.5 V"), ("envelope", "tone decaying 30 dB, VC ramp for 30 dB")):
        data = read_wrdata(run_folder / name / "tone")
        time, amplitude = measure.envelope(data["time"], data["v(out)"], TONE_HZ)
        shown = time >= WINDOW_START
        axis.plot(time[shown] * 1e6, 20 * np.log10(amplitude[shown]), label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output envelope (dBV)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title("ramp testbench, tt, schematic", fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_ramp.py RUN_FOLDER OUT.png")
    main(*sys.argv[1:])
