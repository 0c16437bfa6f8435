"""sweep: trimmed channel, constant 10 MHz tone while VC ramps over the control range in 10 us."""

import numpy as np

from channel import TONE_HZ, Corner, nodeset_from, show, trim_codes
from tgc import measure
from tgc.spice import read_wrdata

SETTLE = 3e-6
RAMP = 10e-6
HOLD = 3e-6
TONE_PEAK = 1e-6


def tone_run(corner, name, codes, ramp, vc_low, vc_high, tone, settle=SETTLE, hold=HOLD, nodeset=None):
    """Transient with VC held, ramped and held again; returns time, out and the window edges."""
    stop = settle + ramp + hold
    body = "\n".join([
        f"isig 0 in dc 0 {tone}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=gear reltol=1e-4",
        f"alter @vcontrol[pwl] = [ 0 {vc_low:.6g} {settle:.6g} {vc_low:.6g} {settle + ramp:.6g} {vc_high:.6g} {stop:.6g} {vc_high:.6g} ]",
        f"tran 4n {stop:.6g} 0 4n",  # 25 points a period, enough for the spline-resampled envelope
        "wrdata tone v(out)",
        ".endc",
    ])
    params = f"vcv={vc_low:.6g} code_low={codes[0]} code_high={codes[1]}"
    folder = corner.run_seeded(name, body, params=params, nodeset=nodeset)
    data = read_wrdata(folder / "tone")
    return data["time"], data["v(out)"], settle, settle + ramp


def level_db(times, amplitude, start, stop):
    window = (times >= start) & (times <= stop)
    if window.sum() < 5:
        raise ValueError("envelope window holds too few points")
    return 20 * np.log10(np.mean(amplitude[window]))


def main():
    corner = Corner()
    result = trim_codes(corner)
    codes = (result["code_low"], result["code_high"])
    tone = f"sin(0 {TONE_PEAK:g} {TONE_HZ:g})"
    seed = nodeset_from(corner.folder / "trim27_00")
    time, out, ramp_start, ramp_stop = tone_run(corner, "sweep", codes, RAMP, 0.3, 1.5, tone, nodeset=seed)
    env_t, env = measure.envelope(time, out, TONE_HZ)
    before = level_db(env_t, env, ramp_start - 1.5e-6, ramp_start - 0.3e-6)
    after = level_db(env_t, env, ramp_stop + 1.5e-6, ramp_stop + HOLD - 0.3e-6)
    show("code_low", codes[0])
    show("code_high", codes[1])
    show("rise_db", after - before)
    show("start_dbohm", before - 20 * np.log10(TONE_PEAK))


if __name__ == "__main__":
    main()
