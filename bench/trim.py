"""trim: production trim at 27 C and 3.3 V, then the gain law at the corner's supply and temperature.

The mid-scale codes are judged on every other point of the trimmed sweep, and the benefit of trim
compares both on those 13 points."""

import numpy as np

from channel import MID_CODES, Corner, gain_sweep, nodeset_from, show, trim_codes
from noise_groups import noise_by_group
from tgc import measure, trim
from tgc.spice import read_wrdata

JUDGE_POINTS = np.linspace(0.3, 1.5, 25)
UNTRIMMED_POINTS = JUDGE_POINTS[::2]

NOISE_BODY = """iin 0 in dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
noise v(out) iin lin 3 9.9e6 10.1e6 1
setplot noise1
let in_density = inoise_spectrum
wrdata noise_trimmed in_density
set filetype=ascii
write noise_devices.raw
.endc"""


def main():
    corner = Corner()
    result = trim_codes(corner)
    codes = (result["code_low"], result["code_high"])

    # the trim point at 0.3 V seeds the first judged point, which seeds the untrimmed sweep
    judged, last = gain_sweep(corner, "judge", JUDGE_POINTS, codes, nodeset=nodeset_from(corner.folder / "trim27_00"))
    gain_1m, gain_10m = judged[1], judged[10]
    rolloff = gain_10m - gain_1m

    show("code_low", codes[0])
    show("code_high", codes[1])
    show("code_inside", min(min(codes), trim.CODE_MAX - max(codes)))
    show("scale", result["scale"])
    show("z0_dbohm", result["z0_db"])
    show("span_db", gain_10m[-1] - gain_10m[0])
    show("error_db", measure.max_abs(measure.line_error_db(JUDGE_POINTS, gain_10m)))
    show("error_5m_db", measure.max_abs(measure.line_error_db(JUDGE_POINTS, judged[5])))
    show("error_15m_db", measure.max_abs(measure.line_error_db(JUDGE_POINTS, judged[15])))
    show("z_low_dbohm", gain_10m[0])
    show("z_high_dbohm", gain_10m[-1])
    show("z_low_from_target_db", gain_10m[0] - result["gain_low_db"])
    show("z_high_from_target_db", gain_10m[-1] - result["gain_high_db"])
    show("rolloff_min_db", rolloff.min())
    show("rolloff_max_db", rolloff.max())
    show("rolloff_bow_db", rolloff.max() - rolloff.min())

    # A mismatch sample feeds gain_error_mismatch alone, so the untrimmed sweep
    # and the noise run, whose rows are judged without samples, are left out there.
    if corner.mismatch:
        return

    # the transition shapes that explain this sweep, for the trim law's SHAPE
    _, shape, rms = trim.fit_channel_shape(JUDGE_POINTS, gain_10m, result["scale"], *codes)
    for stage, values in zip(("tia", "ca"), shape):
        for name, value in zip(("softness", "stretch", "offset"), values):
            show(f"shape_{name}_{stage}", value)
    show("shape_fit_rms_db", rms)

    untrimmed = gain_sweep(corner, "untrimmed", UNTRIMMED_POINTS, MID_CODES,
                           nodeset=nodeset_from(corner.folder / "judge_00"))[0][10]
    params = f"vcv=1.5 code_low={codes[0]} code_high={codes[1]}"
    folder = corner.run_seeded("noise_trimmed", NOISE_BODY, params=params, nodeset=nodeset_from(last))
    data = read_wrdata(folder / "noise_trimmed")
    density = measure.value_at(np.real(data["frequency"]), np.abs(data["in_density"]), 10e6)
    show("error_untrimmed_db", measure.max_abs(measure.line_error_db(UNTRIMMED_POINTS, untrimmed)))
    show("span_untrimmed_db", untrimmed[-1] - untrimmed[0])
    show("trim_benefit_db", measure.max_abs(measure.line_error_db(UNTRIMMED_POINTS, untrimmed))
         - measure.max_abs(measure.line_error_db(UNTRIMMED_POINTS, gain_10m[::2])))
    show("noise_trim_pa", density * 1e12)
    power = noise_by_group(folder / "noise_devices.raw", corner.netlist)
    for group, value in power.items():
        show(f"noise_trim_{group}_pa", np.sqrt(value) * 1e12)
    show("noise_trim_groups_pa", np.sqrt(sum(power.values())) * 1e12)


if __name__ == "__main__":
    main()
