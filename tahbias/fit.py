"""Parameters of the behavioural model (model/tahbias_pa.va) from block runs."""
import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

from tahbias.checks import finite_array, increasing, positive, series
from tahbias.errors import MeasurementError
from tahbias.spectrum import POINTS_PER_HARMONIC, native_points, resample, whole_periods


@dataclass
class ModelParameters:
    g0: float
    g1: float
    g2: float
    g3: float
    theta1: float
    theta2: float
    bias_min: float
    bias_max: float
    a2: float
    a3: float
    a4: float
    a5: float
    p2: float
    p4: float
    s1: float
    s_sat: float
    s_smooth: float
    l0: float
    l1: float
    l2: float
    l3: float
    l4: float
    sense_max: float
    tau_ave: float
    tau_slow: float
    slow_share: float
    tau_wake: float
    d0: float
    d1: float
    d2: float

    def model_card(self, name="pa"):
        """The .model line of ngspice for these parameters."""
        values = " ".join(f"{key}={value:.9g}" for key, value in asdict(self).items())
        return f".model {name} tahbias_pa {values}"


def records(text, tag, fields):
    """Columns of the lines 'tag value value ...' that a deck echoes into its log."""
    fields = list(fields)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0] != tag:
            continue
        if len(tokens) != len(fields) + 1:
            raise MeasurementError(
                f"line {number}: {len(tokens) - 1} values after {tag}, expected {len(fields)}"
            )
        try:
            rows.append([float(token) for token in tokens[1:]])
        except ValueError:
            raise MeasurementError(f"line {number}: non-numeric value in {line.strip()!r}") from None
    if not rows:
        raise MeasurementError(f"no {tag} lines in the run log")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"NaN or infinite value in the {tag} lines")
    return {name: table[:, i] for i, name in enumerate(fields)}


def gain_law(bias_ma, gain):
    """Gain in dB as a cubic in u = ln(bias / 1 mA), and its phase as a quadratic in u.

    Returns (g0, g1, g2, g3), (theta1, theta2) and the largest miss in dB; the constant of the
    phase is dropped, because the model keeps no absolute delay.
    """
    bias_ma = finite_array("bias", bias_ma, 5)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != bias_ma.shape:
        raise MeasurementError(f"{bias_ma.size} bias points but gain has shape {gain.shape}")
    if np.any(bias_ma <= 0) or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("bias must be positive and gain finite and non-zero")
    increasing("bias", bias_ma)

    u = np.log(bias_ma)
    decibels = 20.0 * np.log10(np.abs(gain))
    g3, g2, g1, g0 = np.polyfit(u, decibels, 3)
    miss = float(np.max(np.abs(np.polyval([g3, g2, g1, g0], u) - decibels)))
    theta2, theta1, _ = np.polyfit(u, np.unwrap(np.angle(gain)), 2)
    return (float(g0), float(g1), float(g2), float(g3)), (float(theta1), float(theta2)), miss


def gain_db(coefficients, bias_ma):
    """Small-signal gain in dB of the fitted law at a bias in mA."""
    g0, g1, g2, g3 = coefficients
    u = math.log(positive("bias", bias_ma))
    return g0 + g1 * u + g2 * u * u + g3 * u ** 3


def rapp(amplitude, gain, limit, smoothness):
    """Rapp's saturation curve: gain A / (1 + (gain A / limit)^(2 p))^(1 / (2 p))."""
    drive = gain * np.asarray(amplitude, dtype=float)
    return drive / (1.0 + (drive / limit) ** (2.0 * smoothness)) ** (0.5 / smoothness)


def sense_law(amplitude, sense):
    """Driver collector amplitude against input amplitude as a Rapp curve; returns
    (s1, s_sat, s_smooth) and the largest relative miss."""
    amplitude = finite_array("input amplitude", amplitude, 4)
    sense = finite_array("sense amplitude", sense, 4)
    if amplitude.size != sense.size:
        raise MeasurementError(f"{amplitude.size} input amplitudes against {sense.size} sense amplitudes")
    if np.any(amplitude <= 0) or np.any(sense <= 0):
        raise MeasurementError("amplitudes must be positive")

    def residual(p):
        return (rapp(amplitude, *p) - sense) / sense

    start = [sense[0] / amplitude[0], sense.max(), 1.0]
    result = least_squares(residual, start, bounds=([1e-3, 1e-3, 0.3], [1e3, 1e2, 10.0]))
    if not result.success:
        raise MeasurementError(f"sense law fit failed: {result.message}")
    return tuple(float(value) for value in result.x), float(np.max(np.abs(residual(result.x))))


def detector_law(sense, bias_ma):
    """Reference current in mA as a quartic in the sense amplitude; returns (l0..l4), sense_max
    and the largest relative miss."""
    sense = finite_array("sense amplitude", sense, 6)
    bias_ma = finite_array("bias", bias_ma, 6)
    if sense.size != bias_ma.size:
        raise MeasurementError(f"{sense.size} sense amplitudes against {bias_ma.size} currents")
    order = np.argsort(sense)
    sense, bias_ma = sense[order], bias_ma[order]
    increasing("sense amplitude", sense)
    if np.any(bias_ma <= 0):
        raise MeasurementError("reference current must be positive")

    # relative weights, so that the flat idle part counts as much as the steep full-power part
    l4, l3, l2, l1, l0 = np.polyfit(sense, bias_ma, 4, w=1.0 / bias_ma)
    miss = float(np.max(np.abs(np.polyval([l4, l3, l2, l1, l0], sense) - bias_ma) / bias_ma))
    return (float(l0), float(l1), float(l2), float(l3), float(l4)), float(sense[-1]), miss


def anchor_law(law, sense, bias_ma):
    """Scales the rise of a detector law (l0..l4) so that it gives bias_ma at the sense amplitude
    sense; returns the new coefficients and the factor."""
    l0, *rise = law
    value = l0 + sum(c * sense ** (k + 1) for k, c in enumerate(rise))
    if not (math.isfinite(value) and value > l0):
        raise MeasurementError(f"the law does not rise above its idle at {sense:g} V")
    if not bias_ma > l0:
        raise MeasurementError(f"the bias {bias_ma:g} mA lies under the idle {l0:g} mA of the law")
    factor = (bias_ma - l0) / (value - l0)
    return (l0, *(c * factor for c in rise)), factor


def period_mean(time, signal, frequency):
    """Mean over one carrier period, slid along the record, as (times, means)."""
    time, signal = series(time, signal)
    frequency = positive("frequency", frequency)
    period = 1.0 / frequency
    begin, count = whole_periods(time, frequency)
    if count < 2:
        raise MeasurementError("record holds fewer than two carrier periods")
    points = max(POINTS_PER_HARMONIC, math.ceil(native_points(time, begin, begin + count * period) * period))
    grid, samples = resample(time, signal, begin, period, count, points)
    means = np.convolve(samples, np.ones(points) / points, mode="valid")
    return grid[: means.size] + period / 2.0, means


def step_time_constant(time, signal, frequency, t_step, t_end, settle=2e-9):
    """Time from a step to 63% of the change of the period-mean signal.

    The level before the step is the mean of the settle window ahead of it, the level after
    it the mean of the settle window ahead of t_end.
    """
    centres, means = period_mean(time, signal, frequency)
    settle = positive("settle window", settle)
    ahead = (centres >= t_step - settle) & (centres < t_step)
    final = (centres >= t_end - settle) & (centres <= t_end)
    if t_end - settle <= t_step or centres[0] > t_step - settle or not final.any():
        raise MeasurementError(f"step at {t_step} s and end at {t_end} s leave no settle windows")
    before = float(np.mean(means[ahead]))
    after = float(np.mean(means[final]))
    if abs(after - before) <= 1e-3 * max(abs(before), abs(after)):
        raise MeasurementError(f"no step: {before:.4g} before and {after:.4g} after")

    target = before + (1.0 - math.exp(-1.0)) * (after - before)
    inside = (centres >= t_step) & (centres < t_end)
    reached = np.flatnonzero((means[inside] - target) * np.sign(after - before) >= 0)
    if reached.size == 0:
        raise MeasurementError("the signal never reaches 63% of its step")
    j = int(reached[0])
    times, values = centres[inside], means[inside]
    if j == 0:
        return float(times[0] - t_step)
    fraction = (target - values[j - 1]) / (values[j] - values[j - 1])
    return float(times[j - 1] + fraction * (times[j] - times[j - 1]) - t_step)


def polynomial(amplitude, fundamental, second, gain, theta, weights=None):
    """Odd and even terms and the AM-PM weights from a sweep at fixed bias.

    amplitude: input amplitudes (V), the first well below compression; fundamental: complex
    output tones; second: output second-harmonic amplitudes; gain, theta: the fitted linear
    term at that bias. The measured tones are scaled and turned so that the first one equals
    the fitted linear term, then the model's fundamental

        gain e^{j(theta + p2 A^2 + p4 A^4)} A + (3/4 a3 A^3 + 5/8 a5 A^5)

    is fitted to them, each tone's error scaled by its weight (default one). Returns a2, a3, a4,
    a5, p2, p4.
    """
    amplitude = finite_array("input amplitude", amplitude, 4)
    fundamental = np.asarray(fundamental, dtype=complex)
    second = finite_array("second harmonic", second, 4)
    if fundamental.shape != amplitude.shape or second.shape != amplitude.shape:
        raise MeasurementError("amplitude, fundamental and second harmonic differ in length")
    if np.any(amplitude <= 0) or not np.all(np.isfinite(fundamental)) or np.any(fundamental == 0):
        raise MeasurementError("amplitudes must be positive and tones finite and non-zero")
    increasing("input amplitude", amplitude)
    gain = positive("gain", gain)
    weights = np.ones(amplitude.size) if weights is None else finite_array("weights", weights, 1)
    if weights.shape != amplitude.shape or np.any(weights <= 0):
        raise MeasurementError("one positive weight is needed for each amplitude")

    transfer = fundamental / amplitude
    scale = gain / abs(transfer[0]) * np.exp(1j * (theta - np.angle(transfer[0])))
    measured = transfer * scale

    # the first tone fixes the scale only to within its own small compression, so a common
    # factor near one is fitted too
    def model(p):
        a3, a5, p2, p4, phase, size = p
        turn = theta + p2 * amplitude**2 + p4 * amplitude**4
        linear = gain * np.exp(1j * turn) + 0.75 * a3 * amplitude**2 + 0.625 * a5 * amplitude**4
        return linear * (1.0 + size) * np.exp(1j * phase)

    def residual(p):
        error = weights * (model(p) - measured) / gain
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.zeros(6), x_scale=[gain, gain, 1.0, 1.0, 0.01, 0.01])
    if not result.success:
        raise MeasurementError(f"polynomial fit failed: {result.message}")
    a3, a5, p2, p4 = (float(value) for value in result.x[:4])

    # even terms from the second harmonic, which carries no fundamental
    columns = np.column_stack([0.5 * amplitude**2, 0.5 * amplitude**4])
    (a2, a4), *_ = np.linalg.lstsq(columns, second * abs(scale), rcond=None)
    return float(a2), a3, float(a4), a5, p2, p4


def model_fundamental(parameters, amplitude, bias_ma):
    """Fundamental output phasor of the model at a settled bias, from its equations."""
    amplitude = np.asarray(amplitude, dtype=float)
    u = math.log(min(max(bias_ma, parameters.bias_min), parameters.bias_max))
    gain = 10.0 ** ((parameters.g0 + parameters.g1 * u + parameters.g2 * u * u
                     + parameters.g3 * u**3) / 20.0)
    turn = (parameters.theta1 * u + parameters.theta2 * u * u
            + parameters.p2 * amplitude**2 + parameters.p4 * amplitude**4)
    return amplitude * (gain * np.exp(1j * turn) + 0.75 * parameters.a3 * amplitude**2
                        + 0.625 * parameters.a5 * amplitude**4)


def supply_law(bias_ma, idd, amplitude, idd_driven, bias_driven_ma):
    """Supply current d0 + d1 I_ref + d2 A^2: d0 and d1 from the bias sweep, d2 from a drive
    sweep at fixed bias."""
    bias_ma = finite_array("bias", bias_ma, 2)
    idd = finite_array("supply current", idd, 2)
    amplitude = finite_array("input amplitude", amplitude, 2)
    idd_driven = finite_array("driven supply current", idd_driven, 2)
    if bias_ma.size != idd.size or amplitude.size != idd_driven.size:
        raise MeasurementError("supply sweeps differ in length from their bias or amplitude")
    d1, d0 = np.polyfit(bias_ma * 1e-3, idd, 1)
    quiescent = d0 + d1 * 1e-3 * positive("bias", bias_driven_ma)
    d2 = float(np.sum((idd_driven - quiescent) * amplitude**2) / np.sum(amplitude**4))
    return float(d0), float(d1), d2
