"""trim: production trim at 27 C and 3.3 V, then the gain law at the corner's supply and temperature."""

import numpy as np

from channel import MID_CODES, Corner, gain_sweep_body, read_gains, show, trim_codes
from tgc import measure
from tgc.errors import DataError
from tgc.spice import read_wrdata

JUDGE_POINTS = np.linspace(0.3, 1.5, 25)


def main():
    corner = Corner()
    result = trim_codes(corner)
    codes = (result["code_low"], result["code_high"])

    # same draw again, so the trim and the judging runs see one sample
    repeat = trim_codes(corner, "trim27_repeat")
    for key in ("measured_low_db", "measured_high_db"):
        if abs(repeat[key] - result[key]) > 1e-6:
            raise DataError(f"{key} differs between two runs of one sample: {result[key]} and {repeat[key]}")

    body = gain_sweep_body(JUDGE_POINTS, [codes, MID_CODES])
    body = body.replace(".endc", "\n".join([
        f"alterparam code_low={codes[0]}",
        f"alterparam code_high={codes[1]}",
        "reset",
        "alter vcontrol dc = 1.5",
        "noise v(out) iin lin 3 9.9e6 10.1e6 1",
        "setplot noise1",
        "let in_density = inoise_spectrum",
        "wrdata noise_trimmed in_density",
        ".endc",
    ]))
    params = f"vcv=0.9 code_low={codes[0]} code_high={codes[1]}"
    folder = corner.run("judge", body, params=params)

    gain_1m, gain_10m = read_gains(folder, 0, len(JUDGE_POINTS))
    _, untrimmed = read_gains(folder, 1, len(JUDGE_POINTS))
    rolloff = gain_10m - gain_1m

    data = read_wrdata(folder / "noise_trimmed")
    density = measure.value_at(np.real(data["frequency"]), np.abs(data["in_density"]), 10e6)

    show("code_low", codes[0])
    show("code_high", codes[1])
    show("scale", result["scale"])
    show("z0_dbohm", result["z0_db"])
    show("span_db", gain_10m[-1] - gain_10m[0])
    show("error_db", measure.max_abs(measure.line_error_db(JUDGE_POINTS, gain_10m)))
    show("error_untrimmed_db", measure.max_abs(measure.line_error_db(JUDGE_POINTS, untrimmed)))
    show("span_untrimmed_db", untrimmed[-1] - untrimmed[0])
    show("z_low_dbohm", gain_10m[0])
    show("z_high_dbohm", gain_10m[-1])
    show("z_low_from_target_db", gain_10m[0] - 70.0)
    show("z_high_from_target_db", gain_10m[-1] - 104.0)
    show("rolloff_min_db", rolloff.min())
    show("rolloff_max_db", rolloff.max())
    show("rolloff_bow_db", rolloff.max() - rolloff.min())
    show("noise_trim_pa", density * 1e12)


if __name__ == "__main__":
    main()
