"""loop: Tian double injection in every feedback loop of the channel, narrowest ladder."""

import numpy as np

from channel import Corner, nodeset_from, show, tag
from tgc import measure
from tgc.spice import read_wrdata

POINTS = (0.1, 0.9, 1.7)
WIRES = ("tia", "cm", "ca", "fn", "fp", "rl", "lo", "hi")
CODES = "code_low=15 code_high=0"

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


def loop_body(point):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option method=gear reltol=1e-4"]
    for wire in WIRES:
        for probe, source in (("v", "vprobe"), ("i", "iprobe")):
            lines += [
                f"alter {source}_{wire} ac = 1",
                "ac dec 20 1e3 1e9",
                f"let vx = v(a_{wire})",
                f"let ix = i(vprobe_{wire})",
                f"wrdata loop_{probe}_{wire}_{point:g} vx ix",
                f"alter {source}_{wire} ac = 0",
            ]
    return "\n".join(lines + [".endc"])


def main():
    corner = Corner()
    margins = {}
    for point in POINTS:
        params = f"vcv={point:g} {CODES}"
        # the op of the open loops, then every injection seeded from it
        seed = corner.run(f"op_{point:g}", OP_BODY, params=params, top=TOP)
        folder = corner.run(f"loop_{point:g}", loop_body(point), params=params,
                            nodeset=nodeset_from(seed), top=TOP)
        for wire in WIRES:
            voltage_run = read_wrdata(folder / f"loop_v_{wire}_{point:g}")
            current_run = read_wrdata(folder / f"loop_i_{wire}_{point:g}")
            freq = np.real(voltage_run["frequency"])
            gain = measure.tian_loop_gain(
                (voltage_run["vx"], voltage_run["ix"]), (current_run["vx"], current_run["ix"])
            )
            margins[wire, point] = measure.least_margin(freq, gain)
            show(f"pm_{wire}_{tag(point)}_deg", margins[wire, point])

    show("pm_low_deg", margins["tia", 0.1])
    show("pm_mid_deg", margins["tia", 0.9])
    show("pm_high_deg", margins["tia", 1.7])
    show("ca_pm_deg", min(margins["ca", p] for p in POINTS))
    show("cm_pm_deg", min(margins["cm", p] for p in POINTS))
    show("buffer_pm_deg", min(margins[w, p] for w in WIRES[3:] for p in POINTS))


if __name__ == "__main__":
    main()
