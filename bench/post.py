"""Figures of the plain testbenches, from the vectors each deck leaves in $SIGNOFF_DIR."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel import show, tag  # noqa: E402
from noise_groups import noise_by_group  # noqa: E402
from tgc import measure  # noqa: E402
from tgc.errors import DataError  # noqa: E402
from tgc.spice import read_wrdata  # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))


def vectors(name):
    return read_wrdata(RUN / name)


# STEERING FRACTIONS

def csbn():
    data = vectors("csbn_sweep")
    control = data["vcontrol_v"]
    tia = np.array([data[f"tia{k}"] for k in range(1, 6)])
    share = tia / tia.sum(axis=0)
    tia_fraction = 1 - np.cumsum(share, axis=0)[:4]
    ca_a = np.array([data[f"caa{k}"] for k in range(1, 5)])
    ca_b = np.array([data[f"cab{k}"] for k in range(1, 5)])
    ca_fraction = ca_b / (ca_a + ca_b)
    difference = np.abs(tia_fraction - ca_fraction)
    worst = np.unravel_index(np.argmax(difference), difference.shape)
    show("frac_diff_max", difference.max())
    show("frac_diff_pair", worst[0] + 1)
    show("frac_diff_vc", control[worst[1]])
    for k in range(4):
        centre = np.interp(0.5, tia_fraction[k], control)
        show(f"tia_centre_{k + 1}_v", centre)
        show(f"ca_centre_{k + 1}_v", np.interp(0.5, ca_fraction[k], control))
        slope = np.gradient(tia_fraction[k], control).max()
        show(f"tia_width_{k + 1}_v", 1 / slope)


# NOISE

def noise():
    data = vectors("noise_total")
    freq = np.real(data["frequency"])
    density = measure.value_at(freq, np.abs(data["in_density"]), 10e6)
    show("in_pa", density * 1e12)
    power = noise_by_group(RUN / "noise_devices.raw", RUN / "cells.spice")
    for group, value in power.items():
        show(f"in_{group}_pa", np.sqrt(value) * 1e12)
    show("in_groups_pa", np.sqrt(sum(power.values())) * 1e12)


# STARTUP

def startup():
    op = vectors("startup_op")
    tran = vectors("startup_tran")
    time = tran["time"]
    supply = tran["v(vdd)"]
    final_supply = supply[-1]
    crossing = np.nonzero(supply >= 0.9 * final_supply)[0]
    if crossing.size == 0:
        raise DataError("the supply never passes 90%")
    t_start = time[crossing[0]]
    nodes = {"out": "v(out)"}
    nodes.update({f"b{k}": f"v(xdut.xcore.b{k})" for k in range(1, 6)})
    # out and the branch nodes settle onto the operating point, not onto their
    # last sample, so a node still drifting at the end of the run cannot pass
    settle = [measure.settle_time(time, tran["v(out)"], 0.010, t_start, final=op["out_op"][0])]
    for k in range(1, 6):
        settle.append(measure.settle_time(time, tran[nodes[f"b{k}"]], 0.020, t_start, final=op[f"b{k}_op"][0]))
    current = tran["isupply"]
    settle.append(measure.settle_time(time, current, 0.02 * abs(current[-1]), t_start))
    show("settle_us", (max(settle) - t_start) * 1e6)
    show("op_dev_mv", abs(tran["v(out)"][-1] - op["out_op"][0]) * 1e3)
    deviation = [abs(tran["v(out)"][-1] - op["out_op"][0])]
    deviation += [abs(tran[nodes[f"b{k}"]][-1] - op[f"b{k}_op"][0]) for k in range(1, 6)]
    show("branch_dev_mv", max(deviation) * 1e3)


# OPERATING POINT

# A branch conducts when it carries at least this share of the array's current.
# Idle branches carry under 1% and a branch in a transition well over 10%.
CONDUCTING_SHARE = 0.05


def point_value(text, control, name):
    """The value that the deck printed as NAME_<tag> for one operating point."""
    found = re.findall(rf"^{name}_[\w.]+ = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise DataError(f"{len(found)} values of {name} for the point at {control} V, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        value = np.nan
    if not np.isfinite(value):
        raise DataError(f"{name} at {control} V is not a number: {found[0]!r}")
    return value


def op(expected):
    """Newton iterations of each operating point, the points that fell back on a stepping method,
    and the room of the conducting branch nodes.

    A branch node's room is how far it can move from its operating level
    before a steering device of its branch reaches Vds = Vdsat, up for the
    PMOS and down for the NMOS.
    """
    log = (RUN / "run.log").read_text()
    points = re.split(r"^op point ", log, flags=re.M)[1:]
    if len(points) != int(expected):
        raise DataError(f"run.log holds {len(points)} operating points, expected {expected}")
    iterations, gmin, source, transient = [], 0, 0, 0
    room = {"up": [], "down": []}
    for text in points:
        control = text.split()[0]
        found = re.search(r"^Total iterations = (\d+)", text, re.M)
        if not found:
            raise DataError(f"no iteration count for the point at {control} V")
        # the circuit is reset before every point, which restarts the count
        count = int(found.group(1))
        iterations.append(count)
        show(f"iterations_{tag(float(control))}", count)
        gmin += "gmin stepping" in text
        source += "source stepping" in text
        transient += "Transient op" in text

        current = [point_value(text, control, f"steer_ua{k}") for k in range(1, 6)]
        if min(current) < 0 or sum(current) <= 0:
            raise DataError(f"steering currents {current} uA at {control} V")
        for k, branch_current in enumerate(current, 1):
            if branch_current >= CONDUCTING_SHARE * sum(current):
                room["up"].append((point_value(text, control, f"margin_steer_p{k}"), float(control), k))
                room["down"].append((point_value(text, control, f"margin_steer_n{k}"), float(control), k))
    show("iterations_max", max(iterations))
    show("gmin_points", gmin)
    show("source_points", source)
    show("transient_points", transient)
    for direction, found in room.items():
        least, control, branch = min(found)
        show(f"branch_room_{direction}_mv", least * 1e3)
        show(f"branch_room_{direction}_vc", control)
        show(f"branch_room_{direction}_branch", branch)


if __name__ == "__main__":
    steps = {"op": op, "csbn": csbn, "noise": noise, "startup": startup}
    if len(sys.argv) < 2 or sys.argv[1] not in steps:
        raise SystemExit(f"usage: post.py {{{','.join(steps)}}} [arguments]")
    steps[sys.argv[1]](*sys.argv[2:])
