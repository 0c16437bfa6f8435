"""model: the Verilog-A channel model, fitted from block runs at this corner, against the transistors."""

import re

import numpy as np

from channel import ROOT, Corner, nodeset_from, show, tag
from tgc import measure
from tgc.errors import DataError, MissingFileError
from tgc.model import CA_COLUMNS, REFERENCE_COLUMNS, TIA_COLUMNS, EndRun, fit_model, read_block_run
from tgc.spice import read_raw_ascii, read_wrdata, run_ngspice

CODES = "code_low=15 code_high=0"
ENDS = (0.1, 1.7)
CHECKS = (0.3, 0.9, 1.5)
MID = 0.9
FREQUENCY = 10e6
OSDI = ROOT / "build" / "model" / "tgc.osdi"

# small-signal steps of the block sweeps, at most 3% of a branch or unit current
TIA_STEP = 0.5e-6
CA_STEP = 0.1e-6
SWEEP = "0.1 1.7 0.02"

CA_UNITS = {1: ("1lo", "1hi"), 2: ("2mid",), 3: ("3mid",), 4: ("4lo", "4hi")}

# CHANNEL RUN

OP_BODY = """iin 0 in dc 0 ac 1
.control
option method=gear reltol=1e-4
op
set filetype=ascii
write op.raw all
.endc"""

CHANNEL_BODY = """iin 0 in dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
ac dec 40 1e5 3e8
let z = v(out)
wrdata ac z
noise v(out) iin lin 1 10e6 10e6 1
setplot noise1
let in_density = inoise_spectrum
wrdata noise in_density
.endc"""

# MODEL RUN

MODEL_DECK = """model: Verilog-A channel at VC = {control:g} V
.param vdd=3.3 vcv={control:g} code_low=15 code_high=0 vstart={{vdd}}
.include {fixture}
.model tgc_model tgc {parameters}
iin 0 in dc 0 ac 1
Nchannel in out vc 0 tgc_model
.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 1e5 3e8
let z = v(out)
wrdata ac z
noise v(out) iin lin 1 10e6 10e6 1
setplot noise1
let in_density = inoise_spectrum
wrdata noise in_density
.endc
.end
"""


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scales = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if not match or match.group(2).lower() not in scales:
        raise DataError(f"cannot read {text!r} as a SPICE number")
    return float(match.group(1)) * scales[match.group(2).lower()]


def block_circuit():
    """The split testbench's circuit with CA units 2 and 3 added.

    Units 2 and 3 are copies of unit 1 on their own gate lines, run at the
    unit current where unit 2 hands over to unit 3 (I_cg/4), the harmonic
    mean of the unit-1 high and unit-4 low currents (I_cg/5 and I_cg/3).
    """
    text = (ROOT / "bench" / "split_circuit.spice").read_text()
    template = re.search(r"^iu1hi .*?(?=\n\s*\n|\Z)", text, re.S | re.M)
    currents = {}
    for unit in ("1hi", "4lo"):
        found = re.search(rf"^iu{unit}\s+\S+\s+\S+\s+dc\s+(\S+)", text, re.M)
        if not found:
            raise DataError(f"split_circuit.spice has no source iu{unit}")
        currents[unit] = spice_number(found.group(1))
    if not template:
        raise DataError("split_circuit.spice has no unit-1 block starting at iu1hi")
    handover = 2 / (1 / currents["1hi"] + 1 / currents["4lo"])

    added = []
    for unit in (2, 3):
        block = template.group(0).replace("1hi", f"{unit}mid")
        block = block.replace("vcna1", f"vcna{unit}").replace("vcnb1", f"vcnb{unit}")
        block = re.sub(rf"^(iu{unit}mid\s+\S+\s+\S+\s+dc\s+)\S+", rf"\g<1>{handover:.6g}", block, flags=re.M)
        added.append(block)
    return text + "\n* CA UNITS 2 AND 3\n" + "\n\n".join(added) + "\n"


def block_body(circuit):
    """Two DC sweeps of VC with the injected currents stepped up and down."""
    sources = re.findall(r"^(iinj\S*)\s", circuit, re.M)
    if "iinj" not in sources or len(sources) < 2:
        raise DataError("the block circuit lacks its injection sources")

    def alter(sign):
        return "\n".join(f"alter {name} dc = {sign * (TIA_STEP if name == 'iinj' else CA_STEP):.6g}" for name in sources)

    def step(source):
        return f"abs(dc1.{source}#branch - {source}#branch)"

    lets = ["let control = v(vc)"]
    lets += [f"let {name} = v(vref{k})" for k, name in enumerate(REFERENCE_COLUMNS, 1)]
    lets += [f"let {name} = {step(f'vb{k}')}" for k, name in enumerate(TIA_COLUMNS, 1)]
    for unit, (low, high) in zip(CA_UNITS, CA_COLUMNS):
        lets.append(f"let {low} = " + " + ".join(step(f"vsa{copy}") for copy in CA_UNITS[unit]))
        lets.append(f"let {high} = " + " + ".join(step(f"vbn{copy}") for copy in CA_UNITS[unit]))
    names = ["control", *REFERENCE_COLUMNS, *TIA_COLUMNS, *(name for pair in CA_COLUMNS for name in pair)]
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=gear reltol=1e-4",
        alter(1),
        f"dc vcontrol {SWEEP}",
        alter(-1),
        f"dc vcontrol {SWEEP}",
        *lets,
        "wrdata blocks " + " ".join(names),
        ".endc",
    ])


def response(folder):
    """Gain at 10 MHz in dB, -3 dB bandwidth in Hz and input noise in A/rtHz of one run."""
    data = read_wrdata(folder / "ac")
    freq, z = np.real(data["frequency"]), data["z"]
    gain = measure.value_at(freq, measure.db(z), FREQUENCY)
    bandwidth = measure.bandwidth_3db(freq, z, 1e6)
    noise = read_wrdata(folder / "noise")["in_density"]
    if noise.size != 1 or not noise[0] > 0:
        raise DataError(f"{folder / 'noise'}: expected one positive noise density")
    return float(gain), bandwidth, float(np.real(noise[0]))


def run_model(corner, parameters, control):
    folder = corner.folder / f"model_va_{tag(control)}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    parameters = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    deck = MODEL_DECK.format(control=control, fixture=ROOT / "bench" / "fixture.spice", parameters=parameters)
    (folder / "deck.sp").write_text(deck)
    (folder / "deck.log").write_text(run_ngspice(folder / "deck.sp", folder))
    return response(folder)


def fit_at_corner(corner, controls=ENDS):
    """The fitted model's parameters from the block run and the channel at its flat ends.

    Returns the Model, its module parameters, the fit figures and, for every
    VC in controls, the transistors' gain, bandwidth and noise.
    """
    if not OSDI.is_file():
        raise MissingFileError(f"{OSDI} is missing; run make build")

    # BLOCK RUN
    circuit = block_circuit()
    folder = corner.run("model_blocks", block_body(circuit), params=f"vcv=0.1 dynfollow=1 vcdyn=0 {CODES}", top=circuit, bare=True)
    blocks = read_block_run(folder / "blocks")

    # CHANNEL
    # ac and noise each solve their own operating point, so both are seeded
    # with the exact point of a separate op run, which alone pays for gmin stepping
    transistors, levels, seed = {}, {}, None
    for control in sorted(set(ENDS) | set(controls)):
        params = f"vcv={control:g} {CODES}"
        folder = corner.run_seeded(f"model_op_{tag(control)}", OP_BODY, params=params, nodeset=seed)
        seed = nodeset_from(folder)
        levels[control] = read_raw_ascii(folder / "op.raw")
        folder = corner.run(f"model_channel_{tag(control)}", CHANNEL_BODY, params=params, nodeset=seed)
        transistors[control] = response(folder)

    # FIT FROM THE BLOCKS AND THE FLAT ENDS
    low, high = (EndRun(control, *transistors[control]) for control in ENDS)
    model, fit = fit_model(blocks, low, high, FREQUENCY)
    parameters = model.parameters()
    for port in ("in", "out"):
        parameters[f"v{port}"] = float(np.mean([np.real(levels[control][f"v({port})"][0]) for control in ENDS]))
    return model, parameters, fit, transistors


def main():
    corner = Corner()
    model, parameters, fit, transistors = fit_at_corner(corner, ENDS + CHECKS)
    show("z0_dbohm", 20 * np.log10(model.z0))
    show("vin_v", parameters["vin"])
    show("vout_v", parameters["vout"])
    show("pole_low_mhz", model.bw_low / 1e6)
    show("pole_high_mhz", model.bw_high / 1e6)
    for k, reference in enumerate(model.references, 1):
        show(f"vref{k}_v", reference)
    for name, value in fit.items():
        show(name, value)

    # MODEL AGAINST TRANSISTORS
    for control in CHECKS:
        gain, bandwidth, noise = run_model(corner, parameters, control)
        reference = transistors[control]
        show(f"error_db_{tag(control)}", gain - reference[0])
        show(f"model_bw_mhz_{tag(control)}", bandwidth / 1e6)
        show(f"bw_mhz_{tag(control)}", reference[1] / 1e6)
        show(f"model_in_pa_{tag(control)}", noise * 1e12)
        show(f"in_pa_{tag(control)}", reference[2] * 1e12)
        if control == MID:
            show("gain_mid_error_db", abs(gain - reference[0]))


if __name__ == "__main__":
    main()
