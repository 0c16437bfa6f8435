"""sweep: trimmed channel, constant 10 MHz tone while VC ramps over the control range in 10 us."""

import numpy as np

from channel import TONE_HZ, Corner, nodeset_from, show, trim_codes
from tgc import measure
from tgc.spice import read_wrdata

SETTLE = 3e-6
RAMP = 10e-6
HOLD = 3e-6
TONE_PEAK = 1e-6
BRANCHES = {k: f"v(xdut.xcore.b{k})" for k in range(1, 6)}
COMMON_MODE = "v(xdut.cm_avg)"


def tone_run(corner, name, codes, ramp, vc_low, vc_high, tone, settle=SETTLE, hold=HOLD, nodeset=None, probes=()):
    """Transient with VC held, ramped and held again; returns the written vectors (time, v(out) and probes) and the window edges."""
    stop = settle + ramp + hold
    vectors = " ".join(["v(out)", *probes])
    body = "\n".join([
        f"isig 0 in dc 0 {tone}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=gear reltol=1e-4",
        f"alter @vcontrol[pwl] = [ 0 {vc_low:.6g} {settle:.6g} {vc_low:.6g} {settle + ramp:.6g} {vc_high:.6g} {stop:.6g} {vc_high:.6g} ]",
        f"save {vectors}",
        f"tran 4n {stop:.6g} 0 4n",  # 25 points a period, enough for the spline-resampled envelope
        f"wrdata tone {vectors}",
        ".endc",
    ])
    params = f"vcv={vc_low:.6g} code_low={codes[0]} code_high={codes[1]}"
    folder = corner.run_seeded(name, body, params=params, nodeset=nodeset)
    return read_wrdata(folder / "tone"), settle, settle + ramp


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
    data, ramp_start, ramp_stop = tone_run(corner, "sweep", codes, RAMP, 0.3, 1.5, tone, nodeset=seed,
                                           probes=[*BRANCHES.values(), COMMON_MODE, "v(vc)"])
    time = data["time"]
    env_t, env = measure.envelope(time, data["v(out)"], TONE_HZ)
    before = level_db(env_t, env, ramp_start - 1.5e-6, ramp_start - 0.3e-6)
    after = level_db(env_t, env, ramp_stop + 1.5e-6, ramp_stop + HOLD - 0.3e-6)
    show("code_low", codes[0])
    show("code_high", codes[1])
    show("rise_db", after - before)
    show("start_dbohm", before - 20 * np.log10(TONE_PEAK))

    # branch nodes against cm_avg over the whole run, tone averaged out
    branches = {k: data[name] for k, name in BRANCHES.items()}
    offset, when, branch = measure.largest_offset(time, branches, data[COMMON_MODE], TONE_HZ)
    show("branch_excursion_mv", abs(offset) * 1e3)
    show("branch_excursion_vc", measure.value_at(time, data["v(vc)"], when))
    show("branch_excursion_branch", branch)


if __name__ == "__main__":
    main()
