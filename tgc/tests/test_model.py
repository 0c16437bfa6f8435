import math
import shutil
import subprocess

import numpy as np
import pytest

from tgc import DataError, MeasurementError, MissingFigureError, MissingFileError
from tgc.model import (
    CA_COLUMNS,
    REFERENCE_COLUMNS,
    TIA_COLUMNS,
    BlockRun,
    EndRun,
    Model,
    fit_model,
    fit_transition,
    read_block_run,
    stage_ratio_db,
    tia_fractions,
    transition,
)

from tgc import measure
from tgc.spice import read_wrdata, run_ngspice

from .helpers import CASES, needs_ngspice

CONTROL = np.round(np.arange(0.1, 1.7 + 1e-9, 0.02), 3)
REFERENCES = np.array([0.45, 0.74, 1.0, 1.29])
TIA_FITS = [
    {"offset": 0.004, "width": 0.25, "cubic": 0.8, "base": 0.015},
    {"offset": 0.010, "width": 0.21, "cubic": 0.7, "base": 0.010},
    {"offset": 0.012, "width": 0.22, "cubic": 0.6, "base": 0.005},
    {"offset": 0.030, "width": 0.35, "cubic": 1.5, "base": 0.0},
]
CA_FITS = [
    {"offset": -0.002, "width": 0.20, "cubic": 0.5, "base": 0.0},
    {"offset": 0.003, "width": 0.19, "cubic": 0.5, "base": 0.0},
    {"offset": 0.000, "width": 0.19, "cubic": 0.5, "base": 0.0},
    {"offset": 0.001, "width": 0.29, "cubic": 1.0, "base": 0.0},
]


def fractions(fits):
    return np.array([
        transition(CONTROL, reference + fit["offset"], fit["width"], fit["cubic"], fit["base"])
        for fit, reference in zip(fits, REFERENCES)
    ])


def known_model():
    return Model(REFERENCES, TIA_FITS, CA_FITS, 2.2e4, 110e6, 30e6, 25e-12, 2e-12)


# LAW AND SHAPE


def test_stage_ratio_plateaus():
    assert stage_ratio_db([-1, 0, 1], 4 / 7) == pytest.approx([20 * math.log10(3 / 11), 0, 20 * math.log10(11 / 3)])
    assert stage_ratio_db(1, 0.5) == pytest.approx(20 * math.log10(3))
    with pytest.raises(DataError):
        stage_ratio_db(2.0, 0.5)


def test_transition_centre_and_direction():
    assert transition(0.5, 0.5, 0.2) == pytest.approx(0.5)
    assert transition([0.3, 0.7], 0.5, 0.2) == pytest.approx([0.5 * (1 + math.tanh(-1)), 0.5 * (1 + math.tanh(1))])
    assert transition(-10.0, 0.5, 0.2, base=0.02) == pytest.approx(0.02)


def test_tia_fractions_from_branch_shares():
    shares = np.array([[1.0, 0.5, 0.0], [0.0, 0.5, 0.2], [0.0, 0.0, 0.8], [0, 0, 0], [0, 0, 0]])
    assert tia_fractions(shares * 3) == pytest.approx(np.array([[0, 0.5, 1], [0, 0, 0.8], [0, 0, 0], [0, 0, 0]]))
    with pytest.raises(MeasurementError):
        tia_fractions(np.zeros((5, 3)))
    with pytest.raises(DataError):
        tia_fractions(-shares)


# TRANSITION FIT


@pytest.mark.parametrize("fit", TIA_FITS + CA_FITS)
def test_fit_returns_known_transition(fit):
    reference = 0.8
    curve = transition(CONTROL, reference + fit["offset"], fit["width"], fit["cubic"], fit["base"])
    found, deviation = fit_transition(CONTROL, curve, reference)
    assert deviation < 1e-4
    assert found["offset"] == pytest.approx(fit["offset"], abs=1e-3)
    assert found["width"] == pytest.approx(fit["width"], rel=0.02)
    assert found["cubic"] == pytest.approx(fit["cubic"], abs=0.05)
    assert found["base"] == pytest.approx(fit["base"], abs=1e-3)


def test_fit_offset_sign_and_width_scale():
    curve = transition(CONTROL, 0.85, 0.2)
    found, _ = fit_transition(CONTROL, curve, 0.8)
    assert found["offset"] == pytest.approx(0.05, abs=1e-3)
    wide, _ = fit_transition(CONTROL, transition(CONTROL, 0.85, 0.4), 0.8)
    assert wide["width"] / found["width"] == pytest.approx(2, rel=0.02)


@pytest.mark.parametrize("curve", [1 - transition(CONTROL, 0.8, 0.2), np.full(CONTROL.size, 0.3), transition(CONTROL, 3.0, 0.2)])
def test_fit_rejects_a_curve_that_does_not_rise_through_half(curve):
    with pytest.raises(MeasurementError):
        fit_transition(CONTROL, curve, 0.8)


@pytest.mark.parametrize(
    "control, curve",
    [
        (CONTROL[::-1], transition(CONTROL, 0.8, 0.2)),
        (CONTROL, transition(CONTROL, 0.8, 0.2)[:-1]),
        (CONTROL, np.where(CONTROL > 1, np.nan, transition(CONTROL, 0.8, 0.2))),
        (CONTROL[:4], transition(CONTROL[:4], 0.2, 0.05)),
    ],
)
def test_fit_rejects_garbled_input(control, curve):
    with pytest.raises(DataError):
        fit_transition(control, curve, 0.8)


# WHOLE FIT


def ends_of(model, frequency=10e6):
    return [
        EndRun(control, float(model.gain_db(control, frequency)), float(model.pole(control)), float(model.noise(control)))
        for control in (0.1, 1.7)
    ]


def test_fit_model_returns_known_parameters():
    truth = known_model()
    blocks = BlockRun(CONTROL, REFERENCES, fractions(TIA_FITS), fractions(CA_FITS))
    model, figures = fit_model(blocks, *ends_of(truth))
    assert figures["tia_fit_dev"] < 1e-4 and figures["ca_fit_dev"] < 1e-4
    assert figures["end_spread_db"] < 1e-3
    assert model.z0 == pytest.approx(truth.z0, rel=1e-3)
    for name in ("bw_low", "bw_high", "noise_low", "noise_high"):
        assert getattr(model, name) == pytest.approx(getattr(truth, name), rel=1e-3)
    assert model.gain_db(0.9, 10e6) == pytest.approx(truth.gain_db(0.9, 10e6), abs=0.01)
    assert model.gain_db(1.7) - model.gain_db(0.1) == pytest.approx(40.0, abs=1.5)


def test_fit_model_sees_a_swapped_stage():
    # the CA running backwards gives a different mid-range gain, not a fit
    truth = known_model()
    blocks = BlockRun(CONTROL, REFERENCES, fractions(TIA_FITS), fractions(CA_FITS))
    model, _ = fit_model(blocks, *ends_of(truth))
    swapped = Model(REFERENCES, TIA_FITS, CA_FITS, truth.z0, truth.bw_low, truth.bw_high, 1, 1, b=-truth.b)
    assert abs(swapped.gain_db(0.9) - model.gain_db(0.9)) > 0.5


def test_fit_model_rejects_ends_out_of_order():
    blocks = BlockRun(CONTROL, REFERENCES, fractions(TIA_FITS), fractions(CA_FITS))
    low, high = ends_of(known_model())
    with pytest.raises(DataError):
        fit_model(blocks, high, low)
    with pytest.raises(MeasurementError):
        fit_model(blocks, low, EndRun(high.control, low.gain_db - 1, high.bandwidth, high.noise))
    with pytest.raises(DataError):
        fit_model(blocks, low, EndRun(high.control, high.gain_db, float("nan"), high.noise))


def test_parameters_name_every_module_parameter():
    names = known_model().parameters()
    source = (CASES.parent.parent / "model" / "tgc.va").read_text()
    for name in names:
        assert f"parameter real {name} " in source
    assert names["tia_width4"] == pytest.approx(0.35)
    assert names["ca_offset2"] == pytest.approx(0.003)


# BLOCK RUN FILE


def write_block_run(path, rows=CONTROL.size):
    tia = np.array([transition(CONTROL, reference, 0.2) for reference in REFERENCES])
    branches = np.vstack([1 - tia[0], -np.diff(tia, axis=0), tia[-1]]).clip(0)
    ca = fractions(CA_FITS)
    columns = {"control": CONTROL}
    columns.update({name: np.full(CONTROL.size, value) for name, value in zip(REFERENCE_COLUMNS, REFERENCES)})
    columns.update({name: 1e-7 * share for name, share in zip(TIA_COLUMNS, branches)})
    for (low, high), fraction in zip(CA_COLUMNS, ca):
        columns[low] = 1e-7 * (1 - fraction)
        columns[high] = 1e-7 * fraction
    names = ["v-sweep", *columns]
    lines = [" ".join(names)]
    for row in range(rows):
        lines.append(" ".join(f"{value:.8e}" for value in [CONTROL[row], *(column[row] for column in columns.values())]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_block_run(tmp_path):
    blocks = read_block_run(write_block_run(tmp_path / "blocks"))
    assert blocks.references == pytest.approx(REFERENCES)
    assert blocks.tia.shape == (4, CONTROL.size)
    assert blocks.ca == pytest.approx(fractions(CA_FITS), abs=1e-8)
    assert blocks.tia[1] == pytest.approx(transition(CONTROL, REFERENCES[1], 0.2), abs=1e-6)


def test_block_run_missing(tmp_path):
    with pytest.raises(MissingFileError):
        read_block_run(tmp_path / "blocks")


def test_block_run_short_or_garbled(tmp_path):
    with pytest.raises(DataError):
        read_block_run(write_block_run(tmp_path / "short", rows=3))
    with pytest.raises(DataError):
        read_block_run(CASES / "model_blocks_garbled.txt")


def test_block_run_missing_column(tmp_path):
    path = write_block_run(tmp_path / "blocks")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(MissingFigureError):
        read_block_run(path)


# COMPILED MODEL AGAINST THE FIT

VA_DECK = """compiled model against tgc.model
.model tgc_model tgc {parameters}
vcontrol vc 0 dc {control}
iin 0 in dc 0 ac 1
Nchannel in out vc 0 tgc_model
.control
set wr_singlescale
set wr_vecnames
ac lin 1 10e6 10e6
let z = v(out)
wrdata ac z
noise v(out) iin lin 1 10e6 10e6 1
setplot noise1
let in_density = inoise_spectrum
wrdata noise in_density
.endc
.end
"""


@needs_ngspice
@pytest.mark.parametrize("control", [0.3, 0.9, 1.5])
def test_compiled_model_follows_the_fit(tmp_path, control):
    compiler = shutil.which("openvaf")
    assert compiler, "openvaf is not on PATH, so model/tgc.va cannot be compiled"
    source = CASES.parent.parent / "model" / "tgc.va"
    subprocess.run([compiler, str(source), "-o", str(tmp_path / "tgc.osdi")], check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {tmp_path / 'tgc.osdi'}\n")

    model = known_model()
    parameters = " ".join(f"{name}={value:.9g}" for name, value in model.parameters().items())
    (tmp_path / "deck.sp").write_text(VA_DECK.format(parameters=parameters, control=control))
    run_ngspice("deck.sp", tmp_path)

    gain = measure.db(read_wrdata(tmp_path / "ac")["z"])[0]
    noise = np.real(read_wrdata(tmp_path / "noise")["in_density"][0])
    assert gain == pytest.approx(model.gain_db(control, 10e6), abs=0.01)
    assert noise == pytest.approx(model.noise(control), rel=0.01)
