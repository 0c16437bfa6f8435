import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .errors import DataError, MeasurementError
from .measure import _scalar, _vector
from .spice import read_wrdata

# GAIN LAW

TIA_A = 4 / 7
CA_B = 1 / 2
INTERVALS = 4
TIA_COLUMNS = tuple(f"tia{k}" for k in range(1, INTERVALS + 2))
CA_COLUMNS = tuple((f"ca{k}_in", f"ca{k}_out") for k in range(1, INTERVALS + 1))
REFERENCE_COLUMNS = tuple(f"ref{k}" for k in range(1, INTERVALS + 1))

# FIT BOUNDS
# offset V, width V, cubic, base
LOWER = (-0.3, 0.01, 0.0, -0.05)
UPPER = (0.3, 1.0, 5.0, 0.2)
MIN_POINTS = 8


def transition(control, centre, width, cubic=0.0, base=0.0):
    """Fraction of one interval that has moved to the upper branch at VC = control.

    base + (1 - base) (1 + tanh(u + cubic u^3)) / 2 with u = (control - centre) / width,
    as the model's step function.
    """
    u = (np.asarray(control, dtype=float) - centre) / width
    return base + (1 - base) * 0.5 * (1 + np.tanh(u + cubic * u**3))


def stage_ratio_db(y, slope):
    """20 log10 ((1 + slope y) / (1 - slope y))."""
    y = np.asarray(y, dtype=float)
    if np.any(np.abs(slope * y) >= 1):
        raise DataError("the interpolation lies outside the law's range")
    return 20 * np.log10((1 + slope * y) / (1 - slope * y))


def pole_db(frequency, pole):
    """Magnitude in dB of one real pole at frequency."""
    return -10 * np.log10(1 + (np.asarray(frequency, dtype=float) / pole) ** 2)


# BLOCK RUN


@dataclass
class BlockRun:
    control: np.ndarray
    references: np.ndarray
    tia: np.ndarray  # interval fractions, INTERVALS x points
    ca: np.ndarray


def tia_fractions(branches):
    """Interval fractions from the small-signal shares of the five TIA branches.

    Fraction j is the share carried above branch j, so it rises from 0 to 1
    across interval j even where three branches conduct.
    """
    branches = np.asarray(branches, dtype=float)
    if branches.ndim != 2 or branches.shape[0] != INTERVALS + 1:
        raise DataError(f"expected {INTERVALS + 1} branch rows, got shape {branches.shape}")
    if not np.all(np.isfinite(branches)) or np.any(branches < 0):
        raise DataError("branch shares must be finite and not negative")
    total = branches.sum(axis=0)
    if np.any(total <= 0):
        raise MeasurementError("no branch carries signal at some point")
    shares = branches / total
    return np.array([shares[j + 1:].sum(axis=0) for j in range(INTERVALS)])


def unit_fraction(input_side, output_side):
    """Share of a CA unit's signal that reaches the output side."""
    input_side = _vector("input side", input_side)
    output_side = _vector("output side", output_side)
    if input_side.size != output_side.size:
        raise DataError("input and output sides differ in length")
    if np.any(input_side < 0) or np.any(output_side < 0):
        raise DataError("unit shares must not be negative")
    total = input_side + output_side
    if np.any(total <= 0):
        raise MeasurementError("a CA unit carries no signal at some point")
    return output_side / total


def read_block_run(path):
    """The control sweep, ladder references and interval fractions of both stages from a wrdata file."""
    vectors = read_wrdata(path)
    control = _vector("control", vectors["control"], min_length=MIN_POINTS)
    if np.any(np.diff(control) <= 0):
        raise DataError(f"{path}: control voltage must rise along the sweep")
    references = np.array([np.mean(_vector(name, vectors[name])) for name in REFERENCE_COLUMNS])
    if np.any(np.diff(references) <= 0):
        raise DataError(f"{path}: ladder references are not in rising order")
    tia = tia_fractions([_vector(name, vectors[name]) for name in TIA_COLUMNS])
    ca = np.array([unit_fraction(vectors[low], vectors[high]) for low, high in CA_COLUMNS])
    return BlockRun(control, references, tia, ca)


# TRANSITION FIT


def fit_transition(control, fraction, reference):
    """Offset from reference, width, cubic and base of one measured transition.

    The fraction must rise through one half inside the sweep. Returns a dict
    and the largest residual of the fit.
    """
    control = _vector("control", control, min_length=MIN_POINTS)
    fraction = _vector("fraction", fraction, min_length=MIN_POINTS)
    if control.size != fraction.size:
        raise DataError(f"control has {control.size} points, fraction {fraction.size}")
    if np.any(np.diff(control) <= 0):
        raise DataError("control must rise along the sweep")
    reference = _scalar("reference", reference)
    if not (fraction[0] < 0.5 < fraction[-1]):
        raise MeasurementError(
            f"fraction runs from {fraction[0]:.3f} to {fraction[-1]:.3f}; it must rise through 0.5 within the sweep"
        )

    # first guess from the half and quarter points
    above = np.nonzero(fraction >= 0.5)[0][0]
    centre = np.interp(0.5, fraction[above - 1:above + 1], control[above - 1:above + 1])
    quarter = np.interp(0.75, np.maximum.accumulate(fraction), control)
    width = float(np.clip((quarter - centre) / math.atanh(0.5), 0.02, 0.9))
    start = np.clip([centre - reference, width, 0.0, 0.0], LOWER, UPPER)

    def residual(values):
        offset, width, cubic, base = values
        return transition(control, reference + offset, width, cubic, base) - fraction

    result = least_squares(residual, start, bounds=(LOWER, UPPER), x_scale=[0.05, 0.05, 0.5, 0.01])
    if not result.success:
        raise MeasurementError(f"transition fit did not converge: {result.message}")
    offset, width, cubic, base = (float(value) for value in result.x)
    return {"offset": offset, "width": width, "cubic": cubic, "base": base}, float(np.max(np.abs(result.fun)))


def fit_stage(control, fractions, references):
    """Fits of the four transitions of one stage, and the worst residual."""
    fractions = np.asarray(fractions, dtype=float)
    if fractions.shape[0] != INTERVALS or len(references) != INTERVALS:
        raise DataError(f"a stage has {INTERVALS} intervals")
    fits, worst = [], 0.0
    for fraction, reference in zip(fractions, references):
        fit, deviation = fit_transition(control, fraction, reference)
        fits.append(fit)
        worst = max(worst, deviation)
    return fits, worst


def interpolation(control, fits, references):
    """y(VC) = -1 + 0.5 * sum of the four transitions."""
    control = np.asarray(control, dtype=float)
    total = sum(
        transition(control, reference + fit["offset"], fit["width"], fit["cubic"], fit["base"])
        for fit, reference in zip(fits, references)
    )
    return -1.0 + 0.5 * total


# MODEL


@dataclass
class Model:
    references: np.ndarray
    tia: list
    ca: list
    z0: float  # ohm
    bw_low: float  # Hz, at y = -1
    bw_high: float  # Hz, at y = +1
    noise_low: float  # A/rtHz, at y = -1
    noise_high: float
    a: float = TIA_A
    b: float = CA_B

    def y(self, control):
        return interpolation(control, self.tia, self.references), interpolation(control, self.ca, self.references)

    def mix(self, control):
        return np.clip(0.5 * (self.y(control)[0] + 1), 0, 1)

    def pole(self, control):
        return self.bw_low * (self.bw_high / self.bw_low) ** self.mix(control)

    def noise(self, control):
        return self.noise_low * (self.noise_high / self.noise_low) ** self.mix(control)

    def gain_db(self, control, frequency=0.0):
        y_tia, y_ca = self.y(control)
        law = stage_ratio_db(y_tia, self.a) + stage_ratio_db(y_ca, self.b)
        return 20 * math.log10(self.z0) + law + pole_db(frequency, self.pole(control))

    def parameters(self):
        """Module parameters of model/tgc.va by name."""
        values = {"z0": self.z0, "a": self.a, "b": self.b}
        for k, reference in enumerate(self.references, 1):
            values[f"vref{k}"] = reference
        for stage, fits in (("tia", self.tia), ("ca", self.ca)):
            for k, fit in enumerate(fits, 1):
                for name in ("offset", "width", "cubic", "base"):
                    values[f"{stage}_{name}{k}"] = fit[name]
        values.update(bw_low=self.bw_low, bw_high=self.bw_high, noise_low=self.noise_low, noise_high=self.noise_high)
        return {name: float(value) for name, value in values.items()}


@dataclass
class EndRun:
    """The channel at one flat gain end: gain at the fit frequency, -3 dB bandwidth and input noise."""

    control: float
    gain_db: float
    bandwidth: float  # Hz
    noise: float  # A/rtHz


def _end_levels(mix_low, mix_high, value_low, value_high):
    # log-linear in the mix, through both measured ends
    if mix_high - mix_low < 0.5:
        raise MeasurementError(f"the gain ends are not on opposite plateaus (mix {mix_low:.3f} and {mix_high:.3f})")
    slope = (math.log(value_high) - math.log(value_low)) / (mix_high - mix_low)
    at_low = math.log(value_low) - slope * mix_low
    return math.exp(at_low), math.exp(at_low + slope)


def fit_model(blocks, low, high, frequency=10e6):
    """The model's parameters from a block run and the channel at its two flat ends.

    Returns the Model and a dict of fit figures: the worst transition
    residual of each stage, and the spread of the two gain ends around z0.
    """
    frequency = _scalar("frequency", frequency, positive=True)
    for end in (low, high):
        for name in ("gain_db", "bandwidth", "noise", "control"):
            _scalar(name, getattr(end, name), positive=name in ("bandwidth", "noise"))
    if high.control <= low.control:
        raise DataError("the high gain end must lie above the low end in VC")
    if high.gain_db <= low.gain_db:
        raise MeasurementError("the gain does not rise from the low end to the high end")

    tia, tia_deviation = fit_stage(blocks.control, blocks.tia, blocks.references)
    ca, ca_deviation = fit_stage(blocks.control, blocks.ca, blocks.references)
    model = Model(blocks.references, tia, ca, 1.0, 1.0, 1.0, 1.0, 1.0)

    mixes = [float(model.mix(end.control)) for end in (low, high)]
    model.bw_low, model.bw_high = _end_levels(*mixes, low.bandwidth, high.bandwidth)
    model.noise_low, model.noise_high = _end_levels(*mixes, low.noise, high.noise)

    # z0 from both ends at the fit frequency
    offsets = [end.gain_db - model.gain_db(end.control, frequency) for end in (low, high)]
    model.z0 = 10 ** (float(np.mean(offsets)) / 20)
    figures = {
        "tia_fit_dev": tia_deviation,
        "ca_fit_dev": ca_deviation,
        "end_spread_db": 0.5 * abs(offsets[1] - offsets[0]),
    }
    return model, figures
