import math
from pathlib import Path

import numpy as np
import pytest

from tahbias import fit
from tahbias.errors import MeasurementError

CASES = Path(__file__).parent / "cases"
FIELDS = ["bias_ma", "re", "im", "sense"]
GAIN = (17.0, 2.0, -0.4, 0.05)
THETA = (0.12, -0.03)
BIAS = np.array([0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.3, 1.6, 2.0, 2.5])


def synthetic_gain(bias):
    u = np.log(bias)
    decibels = GAIN[0] + GAIN[1] * u + GAIN[2] * u**2 + GAIN[3] * u**3
    return 10 ** (decibels / 20) * np.exp(1j * (0.7 + THETA[0] * u + THETA[1] * u**2))


def test_log_records():
    points = fit.records((CASES / "bias_sweep.log").read_text(), "bias_point", FIELDS)
    assert points["bias_ma"] == pytest.approx([0.2, 0.6, 1.3])
    assert points["im"][2] == pytest.approx(-10.4692)
    supply = fit.records((CASES / "bias_sweep.log").read_text(), "bias_supply", ["bias_ma", "idd"])
    assert supply["idd"] == pytest.approx([0.0151, 0.0203, 0.0297])


@pytest.mark.parametrize("case, match", [("bias_sweep_garbled.log", "non-numeric"),
                                         ("bias_sweep_short.log", "expected 4")])
def test_garbled_log_fails(case, match):
    with pytest.raises(MeasurementError, match=match):
        fit.records((CASES / case).read_text(), "bias_point", FIELDS)


def test_missing_run_fails():
    with pytest.raises(MeasurementError, match="no bias_point"):
        fit.records("Circuit: bias_sweep\nError: no such vector\n", "bias_point", FIELDS)


def test_gain_law_recovered():
    coefficients, theta, miss = fit.gain_law(BIAS, synthetic_gain(BIAS))
    assert miss < 1e-6
    assert coefficients == pytest.approx(GAIN, abs=1e-6)
    assert theta == pytest.approx(THETA, abs=1e-6)
    assert fit.gain_db(coefficients, 1.0) == pytest.approx(GAIN[0])


def test_gain_law_rejects_bad_points():
    gain = synthetic_gain(BIAS)
    gain[4] *= 2.0
    assert fit.gain_law(BIAS, gain)[2] > 3.0
    gain = synthetic_gain(BIAS)
    gain[3] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        fit.gain_law(BIAS, gain)
    with pytest.raises(MeasurementError, match="increasing"):
        fit.gain_law(BIAS[::-1], synthetic_gain(BIAS[::-1]))


def test_sense_law_recovered():
    amplitude = np.array([0.007, 0.023, 0.041, 0.058, 0.072, 0.091, 0.115, 0.144])
    sense = fit.rapp(amplitude, 5.0, 0.52, 2.0)
    parameters, miss = fit.sense_law(amplitude, sense)
    assert parameters == pytest.approx((5.0, 0.52, 2.0), rel=1e-3)
    assert miss < 1e-3
    assert fit.rapp(1e-4, 5.0, 0.52, 2.0) == pytest.approx(5e-4)
    assert fit.rapp(10.0, 5.0, 0.52, 2.0) == pytest.approx(0.52)


def test_detector_law_recovered_in_any_order():
    sense = np.array([0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.35, 0.45])
    law = (0.2, -0.1, 1.5, 4.0, 2.0)
    bias = np.polyval(law[::-1], sense)
    order = np.array([3, 0, 7, 1, 5, 2, 6, 4])
    coefficients, sense_max, miss = fit.detector_law(sense[order], bias[order])
    assert miss < 1e-6
    assert coefficients == pytest.approx(law, abs=1e-6)
    assert sense_max == pytest.approx(0.45)


def test_step_time_constant():
    frequency, tau, step = 5.8e9, 3e-9, 10e-9
    time = np.arange(0.0, 40e-9, 4e-12)
    rise = np.where(time < step, 0.0, 1.0 - np.exp(-(time - step) / tau))
    ripple = 0.2 * np.sin(2 * math.pi * frequency * time)
    signal = 0.2e-3 + 0.5e-3 * rise + 0.1e-3 * ripple
    assert fit.step_time_constant(time, signal, frequency, step, 40e-9) == pytest.approx(tau, rel=0.03)
    assert fit.step_time_constant(time, -signal, frequency, step, 40e-9) == pytest.approx(tau, rel=0.03)
    with pytest.raises(MeasurementError, match="no step"):
        fit.step_time_constant(time, np.full_like(time, 1e-3), frequency, step, 40e-9)
    with pytest.raises(MeasurementError, match="settle"):
        fit.step_time_constant(time, signal, frequency, 0.5e-9, 40e-9)


def test_polynomial_recovered():
    truth = dict(a3=-9.0, a5=40.0, p2=2.0, p4=-10.0)
    parameters = fit.ModelParameters(
        g0=20.0, g1=0.0, g2=0.0, g3=0.0, theta1=0.3, theta2=0.0, bias_min=0.1, bias_max=2.5,
        a2=1.5, a4=-4.0, s1=5.0, s_sat=0.5, s_smooth=1.0, l0=0.2, l1=0.0, l2=0.0, l3=0.0, l4=0.0,
        sense_max=0.5, tau_ave=3e-9, tau_slow=12e-9, slow_share=0.3, tau_wake=2e-9, d0=5e-3, d1=17.0,
        d2=0.0, **truth)
    amplitude = np.array([0.01, 0.03, 0.05, 0.07, 0.09, 0.11, 0.13, 0.15])
    bias = 1.3
    fundamental = fit.model_fundamental(parameters, amplitude, bias)
    second = 0.5 * 1.5 * amplitude**2 - 0.5 * 4.0 * amplitude**4

    # a measured record carries its own delay, which the fit must take out
    fundamental = fundamental * np.exp(1j * 1.1) * 0.5
    second = second * 0.5
    theta = 0.3 * math.log(bias)
    a2, a3, a4, a5, p2, p4 = fit.polynomial(amplitude, fundamental, second, 10.0, theta)
    assert (a3, a5, p2, p4) == pytest.approx(tuple(truth.values()), rel=0.05)
    assert (a2, a4) == pytest.approx((1.5, -4.0), rel=0.05)


def test_polynomial_weights_pull_the_fit_to_one_point():
    # a chain at fixed bias that limits harder than a fifth-order polynomial can follow
    amplitude = np.array([0.0066, 0.021, 0.0419, 0.0664, 0.0938, 0.1325])
    gain_db = np.array([20.955, 20.612, 19.475, 17.514, 15.237, 12.66])
    fundamental = (amplitude * 10 ** (gain_db / 20)).astype(complex)
    second = 1e-3 * amplitude**2
    gain = 10 ** (gain_db[0] / 20)
    miss = {}
    for name, weights in (("even", None), ("fourth", [1, 1, 1, 10, 1, 1])):
        a2, a3, a4, a5, p2, p4 = fit.polynomial(amplitude, fundamental, second, gain, 0.0, weights)
        turn = p2 * amplitude**2 + p4 * amplitude**4
        model = amplitude * (gain * np.exp(1j * turn) + 0.75 * a3 * amplitude**2 + 0.625 * a5 * amplitude**4)
        miss[name] = abs(abs(model[3]) / abs(fundamental[3]) - 1)
    assert miss["fourth"] < 0.5 * miss["even"]


def test_polynomial_rejects_bad_weights():
    amplitude = np.array([0.01, 0.03, 0.05, 0.07])
    with pytest.raises(MeasurementError, match="weight"):
        fit.polynomial(amplitude, np.ones(4), np.ones(4), 10.0, 0.0, [1, 1, 1])
    with pytest.raises(MeasurementError, match="weight"):
        fit.polynomial(amplitude, np.ones(4), np.ones(4), 10.0, 0.0, [1, 1, 0, 1])


def test_polynomial_rejects_bad_sweeps():
    amplitude = np.array([0.01, 0.03, 0.05, 0.07])
    with pytest.raises(MeasurementError, match="differ in length"):
        fit.polynomial(amplitude, np.ones(3), np.ones(4), 10.0, 0.0)
    with pytest.raises(MeasurementError, match="increasing"):
        fit.polynomial(amplitude[::-1], np.ones(4), np.ones(4), 10.0, 0.0)


def test_supply_law():
    bias = np.array([0.2, 0.6, 1.3, 2.0])
    idd = 4e-3 + 17.0 * bias * 1e-3
    amplitude = np.array([0.02, 0.05, 0.1])
    driven = 4e-3 + 17.0 * 1.3e-3 + 0.8 * amplitude**2
    assert fit.supply_law(bias, idd, amplitude, driven, 1.3) == pytest.approx((4e-3, 17.0, 0.8))


def test_model_card_names_every_parameter():
    names = [name for name in fit.ModelParameters.__dataclass_fields__]
    parameters = fit.ModelParameters(*range(len(names)))
    card = parameters.model_card()
    assert card.startswith(".model pa tahbias_pa ")
    assert all(f" {name}=" in card for name in names)
    text = (Path(__file__).parents[1] / "model" / "tahbias_pa.va").read_text()
    assert all(f"parameter real {name} " in text for name in names)


def test_anchor_law_meets_the_bias_at_its_sense():
    law = (0.2, 0.1, 0.5, 3.0, -1.0)
    anchored, factor = fit.anchor_law(law, 0.3, 0.5)
    value = np.polyval(list(anchored[::-1]), 0.3)
    assert value == pytest.approx(0.5)
    assert anchored[0] == 0.2
    rise = np.polyval(list(law[::-1]), 0.3) - 0.2
    assert factor == pytest.approx(0.3 / rise)


def test_anchor_law_rejects_a_bias_under_idle():
    with pytest.raises(MeasurementError, match="idle"):
        fit.anchor_law((0.2, 0.1, 0.5, 3.0, -1.0), 0.3, 0.1)
    with pytest.raises(MeasurementError, match="rise"):
        fit.anchor_law((0.2, -1.0, 0.0, 0.0, 0.0), 0.3, 0.5)
