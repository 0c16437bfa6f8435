"""linearity: 10 MHz gain error over 121 VC points, bandwidth and input noise over VC, codes trimmed at 27 C and 3.3 V."""

import numpy as np

from channel import MID_CODES, Corner, ac_body, gain_sweep, nodeset_from, show, trim_codes
from tgc import measure
from tgc.spice import read_wrdata

POINTS = np.linspace(0.3, 1.5, 121)
UNTRIMMED_POINTS = np.linspace(0.3, 1.5, 25)
BAND_POINTS = np.linspace(0.3, 1.5, 13)

# The ac testbench's body with the input noise at 10 MHz added. Its keepopinfo
# makes the noise analysis write an operating-point plot too, which shifts the
# plot numbers, so the density plot is taken as the one before the integrated noise.
BAND_BODY = ac_body("dec 40 1e5 3e8", "band").replace(".endc", """noise v(out) iin lin 3 9.9e6 10.1e6 1
setplot previous
let in_density = inoise_spectrum
wrdata noise in_density
.endc""")


def main():
    corner = Corner()
    result = trim_codes(corner)
    codes = (result["code_low"], result["code_high"])
    gains, _ = gain_sweep(corner, "line", POINTS, codes, nodeset=nodeset_from(corner.folder / "trim27_00"))
    error = measure.line_error_db(POINTS, gains[10])
    untrimmed, _ = gain_sweep(corner, "mid", UNTRIMMED_POINTS, MID_CODES, nodeset=nodeset_from(corner.folder / "line_00"))
    untrimmed_error = measure.line_error_db(UNTRIMMED_POINTS, untrimmed[10])

    bandwidth, noise = [], []
    seed = nodeset_from(corner.folder / "line_00")
    for index, point in enumerate(BAND_POINTS):
        params = f"vcv={point:.6g} code_low={codes[0]} code_high={codes[1]}"
        folder = corner.run_seeded(f"band_{index:02d}", BAND_BODY, params=params, nodeset=seed)
        seed = nodeset_from(folder)
        data = read_wrdata(folder / "band")
        bandwidth.append(measure.bandwidth_3db(np.real(data["frequency"]), data["z"], 1e6) / 1e6)
        data = read_wrdata(folder / "noise")
        noise.append(measure.value_at(np.real(data["frequency"]), np.abs(data["in_density"]), 10e6) * 1e12)

    np.savetxt(corner.folder / "linearity.csv", np.column_stack([POINTS, gains[10], error, gains[1], gains[5], gains[15]]),
               fmt="%.6g", delimiter=",", comments="",
               header="vc_v,gain_10m_dbohm,error_10m_db,gain_1m_dbohm,gain_5m_dbohm,gain_15m_dbohm")
    np.savetxt(corner.folder / "untrimmed.csv", np.column_stack([UNTRIMMED_POINTS, untrimmed[10], untrimmed_error]),
               fmt="%.6g", delimiter=",", comments="", header="vc_v,gain_10m_dbohm,error_10m_db")
    np.savetxt(corner.folder / "band.csv", np.column_stack([BAND_POINTS, bandwidth, noise]),
               fmt="%.6g", delimiter=",", comments="", header="vc_v,bandwidth_mhz,input_noise_pa_rthz")
    show("code_low", codes[0])
    show("code_high", codes[1])
    show("span_db", gains[10][-1] - gains[10][0])
    show("error_db", measure.max_abs(error))
    show("error_5m_db", measure.max_abs(measure.line_error_db(POINTS, gains[5])))
    show("error_15m_db", measure.max_abs(measure.line_error_db(POINTS, gains[15])))
    show("error_untrimmed_db", measure.max_abs(untrimmed_error))
    show("bw_least_mhz", min(bandwidth))
    show("noise_most_pa", max(noise))


if __name__ == "__main__":
    main()
