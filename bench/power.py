"""power: vdd supply power of the trimmed channel, idle, over the control range."""

import numpy as np

from channel import Corner, show, tag, trim_codes
from tgc.errors import DataError
from tgc.spice import read_wrdata

POINTS = (0.3, 0.6, 0.9, 1.2, 1.5)
WINDOW = 1e-6

# Idle current is read at the end of a transient rather than from the
# operating point, so a loop that the solver left in a wrong state shows.
POWER_BODY = """.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 2n 3u
let isupply = -i(vsupply)
wrdata power isupply
.endc"""


def mean_power_mw(folder, vdd):
    data = read_wrdata(folder / "power")
    time, current = data["time"], data["isupply"]
    window = time >= time[-1] - WINDOW
    if window.sum() < 10:
        raise DataError(f"{folder}: too few points in the last microsecond")
    mean = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return vdd * mean * 1e3


def main():
    corner = Corner()
    result = trim_codes(corner)
    codes = (result["code_low"], result["code_high"])
    show("code_low", codes[0])
    show("code_high", codes[1])

    worst = []
    for point in POINTS:
        params = f"vcv={point:g} code_low={codes[0]} code_high={codes[1]}"
        folder = corner.run_seeded(f"power_{tag(point)}", POWER_BODY, params=params)
        power = mean_power_mw(folder, corner.vdd)
        show(f"p_mw_{tag(point)}", power)
        worst.append(power)
    show("p_mw", max(worst))


if __name__ == "__main__":
    main()
