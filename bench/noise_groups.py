"""Noise contributions of the channel's blocks, referred to the input."""

import re
from pathlib import Path

import numpy as np

from tgc import measure
from tgc.errors import DataError
from tgc.spice import read_raw_ascii_items

# A device falls in the first group with a matching key. The gate lines come
# before steering_cm, second_stage and bias_refs, which would otherwise take
# the CSBN blocks and dynbias. The inverter's keys are read from the netlist.
NOISE_GROUPS = (
    ("inverter", ()),
    ("tia_resistors", (".xtia_bias.xrin.", ".xtia_bias.xrg1.", ".xtia_bias.xrg2.", ".xtia_bias.xrs")),
    ("gate_lines", (".xcsbn_tia.", ".xcsbn_ca.", ".xdynbias.")),
    ("steering_cm", (".xtia_core.", ".xtia_bias.")),
    ("second_stage", (".xca.", ".xoutbuf.")),
    ("bias_refs", (".xbias.", ".xladder.")),
)


def inverter_keys(netlist):
    """Keys of M1 and M2, the devices of tia_core whose gates are g1 and g2.

    The extracted core numbers its devices afresh, one instance a finger,
    so M1 and M2 are found by their gate nets.
    """
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+tia_core\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise DataError(f"{netlist} holds no tia_core")
    keys = []
    for line in re.sub(r"\n\+", " ", body.group(1)).splitlines():
        words = line.lower().split()
        if len(words) > 5 and words[0].startswith("x") and words[5].endswith("mos") and words[2] in ("g1", "g2"):
            keys.append(f".xtia_core.{words[0]}.")
    if not keys:
        raise DataError(f"{netlist}: no device of tia_core has its gate on g1 or g2")
    return tuple(keys)


def noise_by_group(raw, netlist, frequency=10e6):
    """Input-referred noise power density in A^2/Hz of every group, and of 'other', at frequency.

    raw is the ascii rawfile of a noise plot with its device contributions,
    and netlist the cells that the run simulated. Every group must catch at
    least one device, so a renamed block cannot leave a group at zero.
    """
    groups = [(name, inverter_keys(netlist) if name == "inverter" else keys) for name, keys in NOISE_GROUPS]
    items = read_raw_ascii_items(raw)
    devices = dict(items)
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in devices:
            raise DataError(f"{raw} has no vector {needed}")
    gain = np.abs(devices["onoise_spectrum"]) / np.abs(devices["inoise_spectrum"])
    freq = np.real(devices["frequency"])
    power = {name: 0.0 for name, _ in groups}
    power["other"] = 0.0
    caught = dict.fromkeys(power, 0)

    # each device lists its total and then its terms (name_flicker, name_body ...)
    names = {name for name, _ in items}
    for name, values in items:
        if not name.startswith("onoise_") or name in ("onoise_spectrum", "onoise_total"):
            continue
        if name.rsplit("_", 1)[0] in names:
            continue
        share = measure.value_at(freq, np.abs(values) / gain, frequency) ** 2
        group = next((group for group, keys in groups if any(key in name for key in keys)), "other")
        power[group] += share
        caught[group] += 1
    empty = [name for name, _ in groups if not caught[name]]
    if empty:
        raise DataError(f"{raw}: no noise source in the group(s) {', '.join(empty)}")
    return power
