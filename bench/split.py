"""split: 10 MHz steering share of TIA intervals 1 and 4 and CA units 1 and 4 against the designed ramp,
the NMOS against the PMOS array, and the TIA share at the lowest and highest I0 plateau."""

import numpy as np

from channel import ROOT, Corner, nodeset_from, show
from tgc import trim
from tgc.model import tia_fractions
from tgc.spice import read_wrdata

POINTS = np.round(np.arange(0.06, 1.92 + 1e-9, 0.03), 3)
# the codes that trim picks at tt
CODES = "code_low=3 code_high=9"
MARGIN = 0.04

TIA_BRANCHES = [f"vb{k}" for k in range(1, 6)]
PMOS_BRANCHES = [f"vp{k}" for k in range(1, 6)]
# dynbias held at these control levels gives the lowest and highest I0 plateau
PLATEAUS = {"lo": 0.1, "hi": 1.7}
CA_SIDES = ["vsa1lo", "vbn1lo", "vsa4lo", "vbn4lo", "vsa1hi", "vbn1hi", "vsa4hi", "vbn4hi"]

POINT_BODY = """.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 keepopinfo
ac lin 1 10meg 10meg
{ss_lets}
wrdata ss {ss_names}
setplot op1
set filetype=ascii
write op.raw all
let lo = v(ladder_low)
let hi = v(ladder_high)
{dc_lets}
wrdata dc lo hi {dc_names}
{quiet}
alter @vcontrol[acmag] = 1
ac lin 1 {lag_hz} {lag_hz}
{lag_lets}
wrdata lag {lag_names}
.endc"""
INJECTIONS = ["iinj", "iinjp", "iinj1lo", "iinj4lo", "iinj1hi", "iinj4hi"]
# The lines follow VC through their filters, and the NMOS and PMOS arrays
# must lag it alike. The lag is read at a frequency well under the filter pole.
LAG_HZ = 100e3
SWEEP_RATE = 0.12e6


def point_body():
    sources = TIA_BRANCHES + PMOS_BRANCHES + CA_SIDES
    dc = [f"dc_{name}" for name in sources]
    ss = [f"ss_{name}" for name in sources]
    arrays = TIA_BRANCHES + PMOS_BRANCHES
    return POINT_BODY.format(
        dc_lets="\n".join(f"let dc_{name} = -i({name})" for name in sources),
        dc_names=" ".join(dc),
        ss_lets="\n".join(f"let ss_{name} = abs(i({name}))" for name in sources),
        ss_names=" ".join(ss),
        quiet="\n".join(f"alter @{name}[acmag] = 0" for name in INJECTIONS),
        lag_hz=f"{LAG_HZ:g}",
        lag_lets="\n".join(f"let lag_re_{name} = -real(i({name}))\nlet lag_im_{name} = -imag(i({name}))" for name in arrays),
        lag_names=" ".join(f"lag_re_{name} lag_im_{name}" for name in arrays),
    )


def ramp_deviation(control, ladder, current_a, current_b, interval, stage=0):
    """Largest distance of the share from its designed ramp, over the interval and a margin.

    stage 0 takes the TIA's intervals, stage 1 the CA's.
    """
    starts, widths = trim.stage_intervals(*ladder)[stage]
    start, width = starts[interval - 1], widths[interval - 1]
    ramp = np.clip((control - start) / width, 0, 1)
    share = current_b / (current_a + current_b)
    window = (control >= start - MARGIN) & (control <= start + width + MARGIN)
    return np.abs(share - ramp)[window].max(), np.where(window, share, np.nan)


def sweep(corner, top, body, tag, points, params):
    """DC, 10 MHz and VC-response rows over VC, each point seeded from the one before."""
    dc_rows, ss_rows, lag_rows = [], [], []
    seed = None
    for index, point in enumerate(points):
        folder = corner.run(f"{tag}_{index:02d}", body, params=f"vcv={point:.6g} {CODES} {params}", nodeset=seed, top=top, bare=True)
        seed = nodeset_from(folder)
        dc_rows.append(read_wrdata(folder / "dc"))
        ss_rows.append(read_wrdata(folder / "ss"))
        lag_rows.append(read_wrdata(folder / "lag"))
    return dc_rows, ss_rows, lag_rows


def response(rows, name):
    return np.array([complex(float(np.real(row[f"lag_re_{name}"][0])), float(np.real(row[f"lag_im_{name}"][0]))) for row in rows])


def column(rows, name):
    return np.array([float(np.real(row[name][0])) for row in rows])


def share(rows, prefix, branches, interval):
    """Share of branch interval + 1 in the two branches of one interval."""
    low = column(rows, f"{prefix}_{branches[interval - 1]}")
    high = column(rows, f"{prefix}_{branches[interval]}")
    return high / (low + high)


def main():
    corner = Corner()
    top = (ROOT / "bench" / "split_circuit.spice").read_text()
    body = point_body()
    dc_rows, ss_rows, lag_rows = sweep(corner, top, body, "split", POINTS, "dynfollow=1 vcdyn=0")

    ladder = (column(dc_rows, "lo")[0], column(dc_rows, "hi")[0])
    tia_dc = [column(dc_rows, f"dc_{name}") for name in TIA_BRANCHES]
    tia_ss = [column(ss_rows, f"ss_{name}") for name in TIA_BRANCHES]
    pmos_dc = [column(dc_rows, f"dc_{name}") for name in PMOS_BRANCHES]
    ca_dc = [column(dc_rows, f"dc_{name}") for name in CA_SIDES]
    ca_ss = [column(ss_rows, f"ss_{name}") for name in CA_SIDES]
    show("ladder_low_v", ladder[0])
    show("ladder_high_v", ladder[1])

    # TIA intervals, I0 from dynbias
    figures, differences, tia_share_full, windows = {}, [], {}, {}
    np_dc, np_small = 0.0, 0.0
    for interval in range(1, 5):
        deviation, small = ramp_deviation(POINTS, ladder, tia_ss[interval - 1], tia_ss[interval], interval)
        dc_deviation, large = ramp_deviation(POINTS, ladder, tia_dc[interval - 1], tia_dc[interval], interval)
        window = ~np.isnan(small)
        pmos_large = share(dc_rows, "dc", PMOS_BRANCHES, interval)
        pmos_small = share(ss_rows, "ss", PMOS_BRANCHES, interval)
        np_dc = max(np_dc, np.abs(large - pmos_large)[window].max())
        np_small = max(np_small, np.abs(small - pmos_small)[window].max())
        show(f"tia_split_dev_{interval}", deviation)
        show(f"tia_dc_dev_{interval}", dc_deviation)
        tia_share_full[interval] = share(ss_rows, "ss", TIA_BRANCHES, interval)
        windows[interval] = window
        if interval in (1, 4):
            figures[f"tia_split_dev_{'lo' if interval == 1 else 'hi'}"] = deviation
            differences.append(np.nanmax(np.abs(small - large)))

    # NMOS against PMOS array, and the DC current that a branch node must absorb
    show("np_split_dc_max", np_dc)
    show("np_split_10m_max", np_small)
    # each array taken against its own total, since the common-mode loop removes the difference of the totals
    nmos, pmos = np.array(tia_dc), np.array(pmos_dc)
    level = (nmos.sum(axis=0) + pmos.sum(axis=0)) / 2
    imbalance = (np.abs(nmos / nmos.sum(axis=0) - pmos / pmos.sum(axis=0)) * level).max(axis=0)
    show("branch_imbalance_ua", imbalance.max() * 1e6)
    show("branch_imbalance_vc", POINTS[int(np.argmax(imbalance))])

    # lag of the NMOS against the PMOS array behind VC, and the current it leaves in a branch node at the sweep's rate
    lag, lag_current = 0.0, 0.0
    omega = 2 * np.pi * LAG_HZ
    for k in range(1, 6):
        nmos, pmos = response(lag_rows, TIA_BRANCHES[k - 1]), response(lag_rows, PMOS_BRANCHES[k - 1])
        moving = np.abs(nmos) > 0.05 * np.abs(nmos).max()
        delay = np.abs(np.angle(nmos / pmos))[moving] / omega
        slope = np.abs(np.gradient(tia_dc[k - 1], POINTS))[moving]
        lag = max(lag, delay.max())
        lag_current = max(lag_current, (delay * slope).max() * SWEEP_RATE)
    show("np_lag_ns_max", lag * 1e9)
    show("np_lag_imbalance_ua", lag_current * 1e6)

    # TIA share of intervals 1 and 4 with I0 held on its lowest and highest plateau
    swept = windows[1] | windows[4]
    inside = {interval: windows[interval][swept] for interval in (1, 4)}
    plateau_share = {}
    for name, level in PLATEAUS.items():
        rows = sweep(corner, top, body, f"split_{name}", POINTS[swept], f"dynfollow=0 vcdyn={level:g}")
        plateau_share[name] = {(prefix, interval): share(rows[index], prefix, TIA_BRANCHES, interval)
                               for index, prefix in enumerate(("dc", "ss")) for interval in (1, 4)}
        for index, prefix in enumerate(("dc", "ss")):
            difference = max(np.abs(plateau_share[name][prefix, interval]
                                    - share(rows[index], prefix, PMOS_BRANCHES, interval))[inside[interval]].max()
                             for interval in (1, 4))
            show(f"np_split_{'dc' if prefix == 'dc' else '10m'}_{name}", difference)
    shifts = {"dc": [], "ss": []}
    for prefix, interval in plateau_share["lo"]:
        shift = np.abs(plateau_share["hi"][prefix, interval] - plateau_share["lo"][prefix, interval])[inside[interval]].max()
        shifts[prefix].append(shift)
        show(f"plateau_shift_{'dc_' if prefix == 'dc' else ''}{interval}", shift)
    show("plateau_shift_dc_max", max(shifts["dc"]))
    show("plateau_shift_max", max(shifts["ss"]))

    # CA units at both ends of their own unit current
    ca_share = {}
    for name, columns in (("lo", ((0, 1, 1), (4, 5, 1))), ("hi", ((2, 3, 4), (6, 7, 4)))):
        worst = 0.0
        for a, b, interval in columns:
            deviation, small = ramp_deviation(POINTS, ladder, ca_ss[a], ca_ss[b], interval, stage=1)
            _, large = ramp_deviation(POINTS, ladder, ca_dc[a], ca_dc[b], interval, stage=1)
            worst = max(worst, deviation)
            differences.append(np.nanmax(np.abs(small - large)))
            ca_share[a] = small
        figures[f"ca_split_dev_{name}"] = worst

    # TIA against CA, interval 1 against unit 1 at 3 uA and interval 4 against unit 4 at 9 uA. The CA's
    # intervals lie the designed half interval above the TIA's, so the TIA share is read that much lower.
    shift = trim.stage_intervals(*ladder)[1][0][0] - ladder[0]
    worst = 0.0
    for interval, unit in ((1, 0), (4, 6)):
        tia_full = tia_share_full[interval]
        shifted = np.interp(POINTS - shift, POINTS, tia_full, left=np.nan, right=np.nan)
        worst = max(worst, np.nanmax(np.abs(shifted - ca_share[unit])))
    show("stage_diff_max", worst)
    for name, value in figures.items():
        show(name, value)

    # transition shape for the trim law, fitted on the fractions above each branch (TIA) and the unit shares (CA)
    (tia_starts, widths), (ca_starts, _) = trim.stage_intervals(*ladder)
    fractions = tia_fractions(np.array(tia_ss))
    u = np.concatenate([(POINTS - tia_starts[k] - widths[k] / 2) / widths[k] for k in range(4)])
    inside = np.abs(u) <= 1.5
    for name, value in zip(("softness", "stretch"), trim.fit_shape(u[inside], fractions.ravel()[inside])):
        show(f"shape_{name}_tia", value)
    u = np.concatenate([(POINTS - ca_starts[k] - widths[k] / 2) / widths[k] for k in (0, 3)])
    unit_share = np.concatenate([ca_ss[1] / (ca_ss[0] + ca_ss[1]), ca_ss[7] / (ca_ss[6] + ca_ss[7])])
    inside = np.abs(u) <= 1.5
    for name, value in zip(("softness", "stretch"), trim.fit_shape(u[inside], unit_share[inside])):
        show(f"shape_{name}_ca", value)
    show("dc_ss_diff_max", max(differences))
    show("split_dev_max", max(figures.values()))


if __name__ == "__main__":
    main()
