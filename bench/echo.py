"""echo: a decaying three-tone echo train through the Verilog-A model under a 40 us receive ramp."""

import re

import numpy as np
from scipy.signal import hilbert

from channel import ROOT, Corner, show
from model import OSDI, fit_at_corner
from tgc import measure
from tgc.errors import DataError
from tgc.spice import read_wrdata, run_ngspice

RAMP_START, RAMP_END = 2e-6, 42e-6
STOP = 44e-6
CONTROL = (0.3, 1.5)
TONES_HZ = (7e6, 10e6, 13e6)
ECHO_PERIOD = 2e-6
PEAK_A = 10e-6
STEP = 2e-9

DECK = """echo: Verilog-A channel under the receive ramp
.param vdd=3.3 vcv={low:g} code_low=15 code_high=0 vstart={{vdd}}
{fixture}
.model tgc_model tgc {parameters}
bin 0 in i = {{{current}}}
Nchannel in out vc 0 tgc_model
.control
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
let vo = v(out)
wrdata echo vo
.endc
.end
"""


def fixture_with_ramp():
    """The testbench fixture with VC ramped across the control range."""
    text = (ROOT / "bench" / "fixture.spice").read_text()
    ramp = (f"vcontrol vc_src 0 pwl(0 {CONTROL[0]} {RAMP_START:g} {CONTROL[0]} "
            f"{RAMP_END:g} {CONTROL[1]} {STOP:g} {CONTROL[1]})")
    text, count = re.subn(r"^vcontrol .*$", ramp, text, flags=re.M)
    if count != 1:
        raise DataError("fixture.spice has no single vcontrol line")
    return text


def echo_current(rise_db):
    """Three tones in bursts of one echo period, decaying as the ramp raises the gain."""
    rate = rise_db / 20 * np.log(10) / (RAMP_END - RAMP_START)
    tones = " + ".join(f"sin({2 * np.pi * f:.9g} * time)" for f in TONES_HZ)
    burst = f"pwr(abs(sin({np.pi / ECHO_PERIOD:.9g} * time)), 4)"
    decay = f"exp(-{rate:.9g} * max(time - {RAMP_START:g}, 0))"
    return f"{PEAK_A / len(TONES_HZ):.6g} * {decay} * {burst} * ({tones})"


def main():
    corner = Corner()
    model, parameters, _, _ = fit_at_corner(corner)
    rise = model.gain_db(CONTROL[1], 10e6) - model.gain_db(CONTROL[0], 10e6)

    folder = corner.folder / "echo"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    deck = DECK.format(low=CONTROL[0], fixture=fixture_with_ramp(), parameters=values,
                       current=echo_current(rise), step=STEP, stop=STOP)
    (folder / "deck.sp").write_text(deck)
    (folder / "deck.log").write_text(run_ngspice(folder / "deck.sp", folder))

    data = read_wrdata(folder / "echo")
    time, voltage = measure.uniform(np.real(data["time"]), np.real(data["vo"]), STEP)
    voltage = voltage - parameters["vout"]
    envelope = np.abs(hilbert(voltage))
    centres = np.arange(RAMP_START + ECHO_PERIOD / 2, RAMP_END, ECHO_PERIOD)
    peaks = []
    for centre in centres:
        window = np.abs(time - centre) <= ECHO_PERIOD / 4
        if not window.any():
            raise DataError(f"no samples near the echo at {centre * 1e6:.1f} us")
        peaks.append(envelope[window].max())
    level = 20 * np.log10(np.array(peaks))
    deviation = level - level.mean()
    np.savetxt(corner.folder / "echo.csv", np.column_stack([centres * 1e6, level, deviation]), fmt="%.6g",
               delimiter=",", comments="", header="time_us,echo_peak_dbv,deviation_db")
    show("rise_db", rise)
    show("echo_count", len(peaks))
    show("echo_level_dbv", level.mean())
    show("envelope_dev_db", np.abs(deviation).max())


if __name__ == "__main__":
    main()
