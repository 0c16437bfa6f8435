"""Decks of the whole channel for the command testbenches (trim, sweep, ramp).

Each deck includes the corner header and the cell netlist that the sign-off
tool hands over, then the project's fixture and top level, and runs in its
own folder under $SIGNOFF_DIR.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tgc import measure, trim  # noqa: E402
from tgc.errors import DataError, SimulationError  # noqa: E402
from tgc.spice import read_raw_ascii, read_wrdata, run_ngspice  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_POINTS = (0.3, 1.5)
WIDEST = (0, 15)
MID_CODES = (8, 8)
TONE_HZ = 10e6
GAIN_MHZ = (1, 5, 10, 15)

# The transient operating point is switched off (optran with a zero step), so a
# failed operating point ends the run instead of ending in a transient that
# the log check would reject anyway, and the testbench retries it unseeded
# and then from a power-up transient (Corner.run_seeded).
SPICEINIT = """set num_threads=1
set ng_nomodcheck
optran 1 1 1 0 1e-6 0
osdi {kit}/osdi/psp103.osdi
osdi {kit}/osdi/psp103_nqs.osdi
osdi {kit}/osdi/r3_cmc.osdi
osdi {kit}/osdi/mosvar.osdi
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set; run this testbench through the sign-off tool")
    return value


class Corner:
    """The corner that the sign-off tool runs, and its header retargeted for trim."""

    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.netlist = Path(environment("SIGNOFF_NETLIST"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.temp = float(environment("SIGNOFF_TEMP"))
        self.header = Path(environment("SIGNOFF_HEADER")).read_text()
        if not re.search(r"^\.temp\s", self.header, re.M) or not re.search(r"^\.param vdd=", self.header, re.M):
            raise DataError("the corner header has no .temp or .param vdd line")
        # a mismatch sample loads the kit's *_mismatch model sections
        self.mismatch = bool(re.search(r"^\.lib\s+\S+\s+\w+_mismatch\s*$", self.header, re.M))
        kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        self.spiceinit = SPICEINIT.format(kit=kit)

    def header_at(self, temp, vdd):
        text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", self.header, flags=re.M)
        return re.sub(r"^\.param vdd=.*$", f".param vdd={vdd:g}", text, flags=re.M)

    def run(self, name, body, temp=None, vdd=None, params="", nodeset=None, top=None, bare=False):
        """Write deck NAME in its own folder, run it, and return the folder.

        top replaces the closed channel (tgc_afe) by other instance lines,
        such as the open loop wires of the loop testbench. A bare deck holds
        only top, without the channel's fixture and tgc_core.

        nodeset, a list of '.nodeset' lines from a nearby operating point,
        only seeds the operating-point solver; without it the solver needs
        gmin stepping, which takes ten times longer on this netlist.
        """
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.spiceinit)
        header = self.header_at(self.temp if temp is None else temp, self.vdd if vdd is None else vdd)
        deck = "\n".join([
            f"{name}: whole channel",
            header,
            f".include {self.netlist}",
            f".param {params}" + ("" if "vstart=" in params else " vstart={vdd}"),
            *([] if bare else [f".include {ROOT / 'bench' / 'fixture.spice'}", f".include {ROOT / 'netlist' / 'tgc_core.spice'}"]),
            top or AFE_TOP,
            "\n".join(nodeset or []),
            body,
            ".end",
            "",
        ])
        (folder / "deck.sp").write_text(deck)
        try:
            log = run_ngspice(folder / "deck.sp", folder)
        except SimulationError as error:
            (folder / "deck.log").write_text(str(error))
            raise
        (folder / "deck.log").write_text(log)
        return folder

    def run_seeded(self, name, body, temp=None, vdd=None, params="", nodeset=None):
        """As run, and the ways back when the operating point fails.

        A failed seeded point is solved unseeded, and then seeded from a
        power-up transient. On the extracted core at ss_cold the trim point at
        VC = 1.15 V fails seeded from 1.1 and 1.125 V and unseeded, and
        converges only from the power-up transient (doc/failures.md).
        """
        for seed in [nodeset] if nodeset is None else [nodeset, None]:
            try:
                return self.run(name, body, temp, vdd, params, seed)
            except SimulationError:
                pass
        return self.run(name, body, temp, vdd, params, self.settled_nodeset(name, params, temp, vdd))

    def settled_nodeset(self, tag, params, temp=None, vdd=None):
        """'.nodeset' lines from the end of a power-up transient.

        A cold operating point of the whole channel can fail even with gmin
        and source stepping. The channel always powers up from zero in a
        transient, so its state after 40 us seeds the solver instead.
        """
        folder = self.run(f"{tag}_settle", SETTLE_BODY, temp, vdd, params + " vstart=0")
        return nodeset_from(folder, "settle.raw", -1)


def nodeset_from(folder, name="op.raw", index=0):
    """'.nodeset' lines from the node voltages that a deck wrote to an ascii rawfile."""
    voltages = read_raw_ascii(folder / name)
    lines = []
    for vector, value in voltages.items():
        if vector.startswith("i(") or "#" in vector or vector.startswith("@"):
            continue
        node = vector if vector.startswith("v(") else f"v({vector})"
        lines.append(f".nodeset {node}={float(np.real(value[index])):.9g}")
    if not lines:
        raise DataError(f"{folder / name} holds no node voltage")
    return lines


AFE_TOP = f""".include {ROOT / 'netlist' / 'tgc_afe.spice'}
Xdut vdd 0 in out vc iref triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3 tgc_afe"""


SETTLE_BODY = """.control
option method=gear reltol=1e-4
tran 20n 40u 39.9u uic
set filetype=ascii
write settle.raw
.endc"""


def ac_body(sweep, name, klu=False):
    """The transimpedance v(out) over sweep into file name, and the operating point written for seeding.

    keepopinfo keeps the operating point that the ac analysis solves as its
    own plot (op1), so the point is solved once, not once by op and again by ac.
    klu selects the KLU solver, which halves the time of a seeded operating
    point of the whole channel; a deck that adds a noise analysis must leave
    it out, because KLU breaks .noise.
    """
    solver = " klu" if klu else ""
    return f"""iin 0 in dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 keepopinfo{solver}
ac {sweep}
let z = v(out)
wrdata {name} z
setplot op1
set filetype=ascii
write op.raw all
.endc"""


GAIN_BODY = ac_body("lin 15 1e6 15e6", "gain", klu=True)


def gain_sweep(corner, tag, points, codes, temp=None, vdd=None, nodeset=None):
    """Gains in dB at 1, 5, 10 and 15 MHz over VC for one code pair.

    Each point is its own run, seeded with the operating point of the point
    before, so only the first one pays for gmin stepping (Corner.run_seeded
    says what follows a point that fails). Returns a dict of gain arrays
    keyed by frequency in MHz, and the folder of the last point.
    """
    gains = {mhz: [] for mhz in GAIN_MHZ}
    for index, point in enumerate(points):
        params = f"vcv={point:.6g} code_low={codes[0]} code_high={codes[1]}"
        folder = corner.run_seeded(f"{tag}_{index:02d}", GAIN_BODY, temp, vdd, params, nodeset)
        data = read_wrdata(folder / "gain")
        freq = np.real(data["frequency"])
        gain = measure.db(data["z"])
        for mhz in GAIN_MHZ:
            at = np.nonzero(np.abs(freq - mhz * 1e6) < 1)[0]
            if at.size != 1:
                raise DataError(f"{folder}: expected one point at {mhz} MHz")
            gains[mhz].append(gain[at[0]])
        nodeset = nodeset_from(folder)
    return {mhz: np.array(values) for mhz, values in gains.items()}, folder


def trim_codes(corner):
    """Production trim: two 10 MHz gains on the widest ladder at 27 C and 3.3 V.

    The first point is measured again in a separate run, seeded from the
    first, to show that one seed gives one mismatch draw across runs.
    """
    gains = gain_sweep(corner, "trim27", TRIM_POINTS, WIDEST, TRIM_TEMP, TRIM_VDD)[0][10]
    seed = nodeset_from(corner.folder / "trim27_00")
    again = gain_sweep(corner, "trim27_again", TRIM_POINTS[:1], WIDEST, TRIM_TEMP, TRIM_VDD, seed)[0][10]
    if abs(again[0] - gains[0]) > 1e-6:
        raise DataError(f"one sample gave {gains[0]} and {again[0]} dB in two runs")
    result = trim.trim(gains[0], gains[1], *TRIM_POINTS, code_low=WIDEST[0], code_high=WIDEST[1])
    result["measured_low_db"] = float(gains[0])
    result["measured_high_db"] = float(gains[1])
    return result


def tag(point):
    """A control voltage as it stands in figure names, 0.9 as 0p9."""
    return f"{point:g}".replace(".", "p")


def show(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise DataError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
