"""loop: Tian double injection in every feedback loop of the channel, narrowest ladder."""

import math

import numpy as np

from channel import Corner, nodeset_from, show, tag
from tgc import measure
from tgc.spice import read_wrdata

POINTS = (0.1, 0.9, 1.7)
WIRES = ("tia", "cm", "ca", "fn", "fp", "rl", "lo", "hi")
CODES = "code_low=15 code_high=0"

# The buffer and common-mode loops have poles below 1 kHz and come back to the
# real axis only near 1 Hz, where the Nyquist count closes its curve. The
# common-mode pole pair near 1 kHz turns arg(1 + T) by 180 degrees within a
# third of an octave, and the TIA return ratio peaks near 2 MHz, so those two
# wires take 100 points a decade.
SWEEP = "dec 20 1 1e9"
SWEEPS = {"tia": "dec 100 1 1e9", "cm": "dec 100 1 1e9"}

# Where arg(1 + T) still moves more than STEP_DEG between points, the count
# cannot be trusted, so that stretch is swept again, densely enough for steps
# of half the bound, in a further run seeded from the same op. ROUNDS bounds
# the refinement.
STEP_DEG = 20.0
ROUNDS = 4

# Each loop wire of tgc_core is broken here. a is the driving side, where the
# feedback returns, and b the sensing side. vprobe sets v(a) - v(b) and
# iprobe injects into a.
PROBES = "\n".join(
    ["vwire_in in a_tia 0"]
    + [f"vprobe_{w} a_{w} b_{w} dc 0 ac 0\niprobe_{w} 0 a_{w} dc 0 ac 0" for w in WIRES]
)
TOP = PROBES + """
Xdut vdd 0 in b_tia out vc iref triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3
+ a_cm b_cm a_ca b_ca a_fn b_fn a_fp b_fp a_rl b_rl a_lo b_lo a_hi b_hi tgc_core"""

OP_BODY = """.control
option method=gear reltol=1e-4
op
set filetype=ascii
write op.raw all
.endc"""


def loop_body(sweeps):
    """Both injections into each (wire, sweep, name) of sweeps, written as NAME_v and NAME_i."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option method=gear reltol=1e-4"]
    for wire, sweep, name in sweeps:
        for probe, source in (("v", "vprobe"), ("i", "iprobe")):
            lines += [
                f"alter {source}_{wire} ac = 1",
                f"ac {sweep}",
                f"let vx = v(a_{wire})",
                f"let ix = i(vprobe_{wire})",
                f"wrdata {name}_{probe} vx ix",
                f"alter {source}_{wire} ac = 0",
            ]
    return "\n".join(lines + [".endc"])


def return_ratio(folder, name):
    voltage_run = read_wrdata(folder / f"{name}_v")
    current_run = read_wrdata(folder / f"{name}_i")
    freq = np.real(voltage_run["frequency"])
    gain = measure.tian_loop_gain(
        (voltage_run["vx"], voltage_run["ix"]), (current_run["vx"], current_run["ix"])
    )
    return freq, gain


def coarse_spans(freq, gain):
    """Log sweeps over every stretch where arg(1 + T) steps more than STEP_DEG."""
    closed = 1 + gain
    steps = np.abs(np.degrees(np.angle(closed[1:] / closed[:-1])))
    flagged = np.nonzero(steps > STEP_DEG)[0]
    spans = []
    for group in np.split(flagged, np.nonzero(np.diff(flagged) > 2)[0] + 1):
        if group.size == 0:
            continue
        decades = np.log10(freq[group + 1] / freq[group])
        per_decade = math.ceil(np.max(np.ceil(steps[group] / (STEP_DEG / 2)) / decades))
        spans.append(f"dec {per_decade} {freq[group[0]]:.9g} {freq[group[-1] + 1]:.9g}")
    return spans


def merge(curve, extra):
    freq = np.concatenate((curve[0], extra[0]))
    gain = np.concatenate((curve[1], extra[1]))
    order = np.argsort(freq, kind="stable")
    freq, gain = freq[order], gain[order]
    keep = np.concatenate(([True], np.diff(freq) > 1e-9 * freq[1:]))
    return freq[keep], gain[keep]


def measured_loops(corner, point):
    params = f"vcv={point:g} {CODES}"
    # the op of the open loops, then every injection seeded from it
    seed = nodeset_from(corner.run(f"op_{point:g}", OP_BODY, params=params, top=TOP))
    sweeps = [(wire, SWEEPS.get(wire, SWEEP), f"loop_{wire}") for wire in WIRES]
    folder = corner.run(f"loop_{point:g}", loop_body(sweeps), params=params, nodeset=seed, top=TOP)
    curves = {wire: return_ratio(folder, f"loop_{wire}") for wire in WIRES}

    for stage in range(ROUNDS):
        sweeps = [(wire, sweep, f"fine_{wire}_{index}")
                  for wire in WIRES for index, sweep in enumerate(coarse_spans(*curves[wire]))]
        if not sweeps:
            break
        folder = corner.run(f"fine_{point:g}_{stage}", loop_body(sweeps), params=params, nodeset=seed, top=TOP)
        for wire, _, name in sweeps:
            curves[wire] = merge(curves[wire], return_ratio(folder, name))
    return curves


def main():
    corner = Corner()
    margins = {}
    counts = {}
    for point in POINTS:
        for wire, (freq, gain) in measured_loops(corner, point).items():
            margins[wire, point] = measure.least_margin(freq, gain)
            show(f"pm_{wire}_{tag(point)}_deg", margins[wire, point])
            counts[wire, point] = measure.encirclements(freq, gain, max_step_deg=STEP_DEG)
            if wire == "tia":
                peak = np.argmax(np.abs(gain))
                show(f"tia_peak_db_{tag(point)}", measure.db(gain[peak]))
                show(f"tia_peak_mhz_{tag(point)}", freq[peak] / 1e6)

    # clockwise encirclements of -1, so Z = N + P
    for point in POINTS:
        for wire in WIRES:
            show(f"nyq_{wire}_{tag(point)}", counts[wire, point])
    show("nyq_others_most", max(abs(counts[wire, point]) for wire in WIRES[1:] for point in POINTS))

    show("pm_low_deg", margins["tia", 0.1])
    show("pm_mid_deg", margins["tia", 0.9])
    show("pm_high_deg", margins["tia", 1.7])
    show("ca_pm_deg", min(margins["ca", p] for p in POINTS))
    show("cm_pm_deg", min(margins["cm", p] for p in POINTS))
    show("buffer_pm_deg", min(margins[w, p] for w in WIRES[3:] for p in POINTS))


if __name__ == "__main__":
    main()
