"""stability: response of the closed channel to a small input current impulse, from its operating point."""

import numpy as np

from channel import Corner, nodeset_from, show, tag
from loop import OP_BODY
from tgc import measure
from tgc.errors import DataError
from tgc.spice import read_raw_ascii, read_wrdata

POINTS = (0.1, 0.9, 1.7)
CODES = "code_low=15 code_high=0"
PULSE_A = 10e-9
PULSE_START = 1e-6
PULSE_WIDTH = 10e-9
EDGE = 1e-9
STOP = 100e-6
STEP = 2e-9
MAX_STEP = 10e-9
EARLY = 2e-6  # after the pulse, where the peak is read
LATE = 10e-6  # end of the window, where the envelope is read
SETTLE_DB = 60.0

def impulse_body():
    rise = PULSE_START + EDGE
    fall = rise + PULSE_WIDTH
    return f"""iimpulse 0 in dc 0 pwl(0 0 {PULSE_START:g} 0 {rise:g} {PULSE_A:g} {fall:g} {PULSE_A:g} {fall + EDGE:g} 0)
.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}
let dout = v(out) - v(out)[0]
let din = v(in) - v(in)[0]
wrdata impulse dout din v(out)
.endc"""


def main():
    corner = Corner()
    drift = 0.0
    offset = 0.0
    for point in POINTS:
        params = f"vcv={point:g} {CODES}"
        op = corner.run(f"op_{point:g}", OP_BODY, params=params)
        folder = corner.run(f"impulse_{point:g}", impulse_body(), params=params, nodeset=nodeset_from(op))
        data = read_wrdata(folder / "impulse")
        time = np.real(data["time"])
        out = read_raw_ascii(op / "op.raw")["v(out)"]
        offset = max(offset, abs(np.real(data["v(out)"][0]) - float(np.real(out[0]))))
        measure.uniform(time, np.real(data["dout"]), STEP)  # rejects a garbled time axis
        before = time < PULSE_START
        early = (time >= PULSE_START) & (time < PULSE_START + EARLY)
        late = time >= STOP - LATE
        if not (before.any() and early.any() and late.any()):
            raise DataError(f"{folder}: the transient does not cover the window")

        for node in ("out", "in"):
            deviation = np.real(data[f"d{node}"])
            drift = max(drift, np.max(np.abs(deviation[before])))
            peak = np.max(np.abs(deviation[early]))
            if peak == 0:
                raise DataError(f"{folder}: v({node}) does not respond to the pulse")
            show(f"peak_{node}_uv_{tag(point)}", peak * 1e6)
            show(f"decay_{node}_db_{tag(point)}", measure.db(np.max(np.abs(deviation[late])) / peak))
            band = peak * 10 ** (-SETTLE_DB / 20)
            show(f"settle_{node}_us_{tag(point)}", measure.settle_time(time, deviation, band, PULSE_START, final=0) * 1e6)

    # the transient starts on the operating point of the op run and rests there until the pulse
    show("start_offset_uv", offset * 1e6)
    show("drift_uv", drift * 1e6)


if __name__ == "__main__":
    main()
