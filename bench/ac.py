"""ac: transimpedance and bandwidth of the whole channel, narrowest ladder."""

import numpy as np

from channel import Corner, ac_body, nodeset_from, show, tag
from tgc import measure
from tgc.spice import read_wrdata

POINTS = (0.1, 0.2, 0.3, 0.9, 1.5, 1.6, 1.7)
CODES = "code_low=15 code_high=0"
ENDS_IDEAL_DB = 20 * np.log10((11 / 3) ** 2 * (6 / 2) ** 2)
MID_IDEAL_DB = 20 * np.log10((7 / 7) / (3 / 11) * (4 / 4) / (2 / 6))

AC_BODY = ac_body("dec 40 1e5 3e8", "ac", klu=True)


def main():
    corner = Corner()
    gain_1m, gain_10m, bandwidth = {}, {}, {}
    peak_bandwidth, peak_over_1m = {}, {}
    seed = None
    for point in POINTS:
        # Each point is seeded from the one before. A seed can lead the solver astray where a fresh
        # start converges (ss_cold, VC = 1.6 V, extracted core with a divider unit missing).
        folder = corner.run_seeded(f"ac_{tag(point)}", AC_BODY, params=f"vcv={point:g} {CODES}", nodeset=seed)
        seed = nodeset_from(folder)
        data = read_wrdata(folder / "ac")
        freq, z = np.real(data["frequency"]), data["z"]
        gain_1m[point] = measure.value_at(freq, measure.db(z), 1e6)
        gain_10m[point] = measure.value_at(freq, measure.db(z), 10e6)
        bandwidth[point] = measure.bandwidth_3db(freq, z, 1e6) / 1e6
        peak_bandwidth[point] = measure.bandwidth_peak(freq, z) / 1e6
        peak_over_1m[point] = np.max(measure.db(z)) - gain_1m[point]
        show(f"z_1m_dbohm_{tag(point)}", gain_1m[point])
        show(f"bw_mhz_{tag(point)}", bandwidth[point])
        show(f"bw_peak_mhz_{tag(point)}", peak_bandwidth[point])

    show("bw_low_mhz", bandwidth[0.1])
    show("bw_high_mhz", bandwidth[1.7])
    show("bw_min_mhz", min(bandwidth[0.1], bandwidth[1.7]))

    # against the passband peak, design figures beside the judged ones
    show("bw_peak_low_mhz", peak_bandwidth[0.1])
    show("bw_peak_high_mhz", peak_bandwidth[1.7])
    show("peak_over_1m_db_low", peak_over_1m[0.1])
    show("peak_over_1m_db_high", peak_over_1m[1.7])

    show("flat_low_db", abs(gain_1m[0.2] - gain_1m[0.1]))
    show("flat_high_db", abs(gain_1m[1.7] - gain_1m[1.6]))
    show("span_1m_db", gain_1m[1.7] - gain_1m[0.1])
    show("span_error_db", gain_1m[1.7] - gain_1m[0.1] - ENDS_IDEAL_DB)

    # raw span and mid step at 10 MHz against the capacitor and branch ratios
    show("span_10m_db", gain_10m[1.7] - gain_10m[0.1])
    show("span_10m_error_db", gain_10m[1.7] - gain_10m[0.1] - ENDS_IDEAL_DB)
    show("mid_10m_db", gain_10m[0.9] - gain_10m[0.1])
    show("mid_10m_error_db", gain_10m[0.9] - gain_10m[0.1] - MID_IDEAL_DB)


if __name__ == "__main__":
    main()
