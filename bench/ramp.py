"""ramp: trimmed channel over a 40 us receive window, constant tone and a tone decaying 30 dB."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from channel import TONE_HZ, Corner, nodeset_from, show, trim_codes
from sweep import SETTLE, level_db, tone_run
from tgc import measure

WINDOW = 40e-6
TONE_PEAK = 1e-6
DECAY_DB = 30.0
DECAY_START_PEAK = 40e-6


def main():
    corner = Corner()
    result = trim_codes(corner)
    codes = (result["code_low"], result["code_high"])
    seed = nodeset_from(corner.folder / "trim27_00")

    # decaying tone under the ramp that the trimmed line gives 30 dB
    span = result["gain_high_db"] - result["gain_low_db"]
    vc_high = 0.3 + 1.2 * DECAY_DB / span
    damping = DECAY_DB / 20 * np.log(10) / WINDOW
    decaying = f"sin(0 {DECAY_START_PEAK:g} {TONE_HZ:g} {SETTLE:.6g} {damping:.6g})"
    runs = {"envelope": (vc_high, decaying)}

    # The constant tone feeds function_typical, which is judged at tt alone, so it
    # runs there only, beside the decaying tone, because these are the longest runs.
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        runs["ramp"] = (1.5, f"sin(0 {TONE_PEAK:g} {TONE_HZ:g})")
    with ThreadPoolExecutor(len(runs)) as pool:
        done = {name: pool.submit(tone_run, corner, name, codes, WINDOW, 0.3, high, tone, nodeset=seed)
                for name, (high, tone) in runs.items()}
        waves = {name: future.result() for name, future in done.items()}

    show("code_low", codes[0])
    show("code_high", codes[1])
    if "ramp" in waves:
        data, start, stop = waves["ramp"]
        env_t, env = measure.envelope(data["time"], data["v(out)"], TONE_HZ)
        before = level_db(env_t, env, start - 1.5e-6, start - 0.3e-6)
        after = level_db(env_t, env, stop + 1.5e-6, stop + 2.7e-6)
        show("rise_db", after - before)

    data, start, stop = waves["envelope"]
    env_t, env = measure.envelope(data["time"], data["v(out)"], TONE_HZ)
    inside = (env_t >= start + 0.5e-6) & (env_t <= stop - 0.5e-6)
    level = 20 * np.log10(env[inside])
    show("envelope_db", np.max(np.abs(level - np.mean(level))))
    show("vc_decay_end", vc_high)

    # baseline steps over the ramp
    time, out = data["time"], data["v(out)"]
    judged = (time >= start + 0.5e-6) & (time <= stop)
    at, step = measure.baseline_step(time[judged], out[judged], TONE_HZ)
    show("handover_step_mv", abs(step) * 1e3)
    show("handover_step_vc", 0.3 + (vc_high - 0.3) * (at - start) / (stop - start))


if __name__ == "__main__":
    main()
