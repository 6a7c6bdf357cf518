import math

import numpy as np
import pytest

from model import figures, fit
from model.figures import FigureError
from model.fit import FitError

PARAMETERS = {"scale": 0.02, "match_frequency": 23e9, "match_q": 0.5,
              "primary_capacitance": 40e-15, "primary_conductance": 0.55e-3,
              "secondary_capacitance": 38e-15, "secondary_conductance": 0.44e-3,
              "coupling": 0.33}


def nodal_solution(frequency, parameters, load_conductance, load_capacitance):
    """The same network solved as a 2x2 nodal system, for the known answer."""
    s = 2j * math.pi * frequency
    match_omega = 2 * math.pi * parameters["match_frequency"]
    bandwidth = match_omega / parameters["match_q"]
    match = s * bandwidth / (s**2 + s * bandwidth + match_omega**2)
    mutual = parameters["coupling"] * math.sqrt(fit.PRIMARY_INDUCTANCE * fit.SECONDARY_INDUCTANCE)
    coils = np.array([[s * fit.PRIMARY_INDUCTANCE + fit.PRIMARY_RESISTANCE, s * mutual],
                      [s * mutual, s * fit.SECONDARY_INDUCTANCE + fit.SECONDARY_RESISTANCE]])
    nodes = np.diag([s * parameters["primary_capacitance"] + parameters["primary_conductance"],
                     s * (parameters["secondary_capacitance"] + load_capacitance)
                     + parameters["secondary_conductance"] + load_conductance])
    voltages = np.linalg.solve(nodes + np.linalg.inv(coils), [parameters["scale"] * match, 0])
    return voltages[1]


def test_icr_response_matches_nodal_solution():
    for frequency in (18e9, 24e9, 30e9):
        expected = nodal_solution(frequency, PARAMETERS, 0.6e-3, 12e-15)
        got = fit.icr_response(frequency, PARAMETERS, 0.6e-3, 12e-15)
        assert abs(got) == pytest.approx(abs(expected), rel=1e-9)


def test_icr_response_has_two_modes():
    frequency = np.linspace(15e9, 35e9, 2001)
    # synchronous tuning, L1 C1 = L2 C2, with no loss but the coils' own
    synchronous = dict(PARAMETERS, primary_conductance=1e-7, secondary_conductance=1e-7,
                       match_q=0.05, secondary_capacitance=40e-15 * fit.PRIMARY_INDUCTANCE
                       / fit.SECONDARY_INDUCTANCE)
    gain = np.abs(fit.icr_response(frequency, synchronous))
    peaks = frequency[1:-1][(gain[1:-1] > gain[:-2]) & (gain[1:-1] > gain[2:])]
    assert len(peaks) == 2
    assert peaks[1] / peaks[0] == pytest.approx(math.sqrt((1 + 0.33) / (1 - 0.33)), rel=0.05)


def test_fit_rf_gain_recovers_gain():
    frequency = np.linspace(15e9, 35e9, 81)
    gain = fit.icr_response(frequency, PARAMETERS, 1.2e-3, 16e-15)
    fitted, rms = fit.fit_rf_gain(frequency, [(gain, 1.2e-3, 16e-15)])
    assert rms < 0.01
    for load in ((1.2e-3, 16e-15), (0.6e-3, 12e-15)):
        expected = abs(fit.icr_response(24e9, PARAMETERS, *load))
        assert abs(fit.icr_response(24e9, fitted, *load)) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("gain", [
    np.full(81, np.nan), np.zeros(81), np.ones(40)])
def test_fit_rf_gain_refuses_bad_gain(gain):
    with pytest.raises(FitError):
        fit.fit_rf_gain(np.linspace(15e9, 35e9, 81), [(gain, 1e-3, 1e-14)])


@pytest.mark.parametrize("frequency, q", [(2.5e12, 0.3), (2e9, 0.3), (23e9, 0.002)])
def test_check_match_refuses_unphysical_match(frequency, q):
    fit.check_match(dict(PARAMETERS, match_frequency=23e9, match_q=0.2))
    with pytest.raises(FitError):
        fit.check_match(dict(PARAMETERS, match_frequency=frequency, match_q=q))


def test_fit_rf_gain_refuses_active_load():
    frequency = np.linspace(15e9, 35e9, 81)
    with pytest.raises(FitError):
        fit.fit_rf_gain(frequency, [(np.ones(81), -1e-3, 1e-14)])


def compressed_gains(levels, third, fifth=0.0, linear_db=14.0):
    gains = []
    for level in levels:
        amplitude = fit.incident_amplitude(level)
        factor = 1 + 0.75 * third * amplitude**2 + 0.625 * fifth * amplitude**4
        gains.append(linear_db + 20 * math.log10(factor))
    return gains


def test_fit_compression_known_answer():
    levels = [-40, -26, -22]
    third, fifth = fit.fit_compression(levels, compressed_gains(levels, -125.0, 2600.0))
    assert third == pytest.approx(-125.0, rel=1e-6)
    assert fifth == pytest.approx(2600.0, rel=1e-6)
    # IIP3 of c3 = -125 per V^2 of the incident wave, 4/(3 |c3|) = 0.1 * 10^(P/10)
    assert fit.iip3_from_third(third) == pytest.approx(10 * math.log10(4 / (3 * 125.0) / 0.1))
    assert fit.iip3_from_third(third) == pytest.approx(-9.72, abs=0.01)


def test_fit_compression_two_levels_and_factor_two():
    levels = [-40, -26]
    third, fifth = fit.fit_compression(levels, compressed_gains(levels, -250.0))
    assert third == pytest.approx(-250.0, rel=1e-6)
    assert fifth == 0.0
    # twice the coefficient is 3 dB lower
    assert fit.iip3_from_third(-250.0) == pytest.approx(fit.iip3_from_third(-125.0) - 3.0103, abs=1e-3)


def test_expansion_has_no_iip3():
    levels = [-40, -26]
    third, _ = fit.fit_compression(levels, compressed_gains(levels, 125.0))
    assert third > 0
    with pytest.raises(FitError):
        fit.iip3_from_third(third)


@pytest.mark.parametrize("levels, gains", [
    ([-40], [14.0]), ([-26, -40], [14.0, 14.1]), ([-40, -26], [14.0, float("nan")]),
    ([-40, -26, -22], [14.0, 13.9])])
def test_fit_compression_refuses_bad_input(levels, gains):
    with pytest.raises(FitError):
        fit.fit_compression(levels, gains)


def test_single_pole_known_answer():
    frequency = np.linspace(20e6, 1e9, 21)
    gain = 0.9 / np.sqrt(1 + (frequency / 760e6) ** 2)
    assert fit.single_pole(frequency, gain) == pytest.approx(760e6, rel=1e-6)


def test_single_pole_refuses_rising_gain():
    frequency = np.linspace(20e6, 1e9, 21)
    with pytest.raises(FitError):
        fit.single_pole(frequency, 1 + frequency / 1e9)


def test_admittance_parts_known_answer():
    frequency = 24e9
    admittance = 1e-3 + 2j * math.pi * frequency * 10e-15
    conductance, capacitance = fit.admittance_parts(0.5 + 0.1j, (0.5 + 0.1j) * admittance, frequency)
    assert conductance == pytest.approx(1e-3)
    assert capacitance == pytest.approx(10e-15)
    with pytest.raises(FitError):
        fit.admittance_parts(0, 1e-3, frequency)


def two_tone_record(fundamental, lower, upper, periods=1):
    time = np.arange(0, 100e-9, 10e-12)
    value = (fundamental * np.cos(2 * math.pi * 200e6 * time)
             + fundamental * np.cos(2 * math.pi * 210e6 * time + 0.3)
             + lower * np.cos(2 * math.pi * 190e6 * time + 1.0)
             + upper * np.cos(2 * math.pi * 220e6 * time - 0.7) + 0.01)
    return time, value


def test_tone_amplitudes_known_answer():
    time, value = two_tone_record(1.0, 1e-3, 2e-3)
    amplitudes = figures.tone_amplitudes(time, value, [200e6, 210e6, 190e6, 220e6])
    assert amplitudes == pytest.approx([1.0, 1.0, 1e-3, 2e-3], rel=1e-6)


def test_iip3_known_answer():
    # products 60 dB below the tones at -40 dBm give -10 dBm
    time, value = two_tone_record(1.0, 1e-3, 1e-3)
    assert figures.iip3_dbm(time, value, -40.0, 200e6, 210e6) == pytest.approx(-10.0, abs=1e-6)
    # products 40 dB below give -20 dBm, so a factor of 10 in IM3 moves IIP3 by 10 dB
    time, value = two_tone_record(1.0, 1e-2, 1e-2)
    assert figures.iip3_dbm(time, value, -40.0, 200e6, 210e6) == pytest.approx(-20.0, abs=1e-6)


def test_iip3_takes_the_worse_side_in_both_orders():
    worse = -40.0 + 0.5 * 20 * math.log10(1 / 2e-3)
    for lower, upper in ((1e-3, 2e-3), (2e-3, 1e-3)):
        time, value = two_tone_record(1.0, lower, upper)
        assert figures.iip3_dbm(time, value, -40.0, 200e6, 210e6) == pytest.approx(worse, abs=1e-6)


def test_iip3_refuses_bad_records():
    time, value = two_tone_record(1.0, 1e-3, 1e-3)
    with pytest.raises(FigureError):
        figures.iip3_dbm(time, value, -40.0, 210e6, 200e6)
    with pytest.raises(FigureError):
        figures.iip3_dbm(time[:5], value[:5], -40.0, 200e6, 210e6)
    value = value.copy()
    value[10] = np.nan
    with pytest.raises(FigureError):
        figures.iip3_dbm(time, value, -40.0, 200e6, 210e6)


def test_sfdr_known_answer():
    floor = figures.noise_floor_dbm(7.0, 300e6)
    assert floor == pytest.approx(-173.98 + 7.0 + 84.77, abs=0.01)
    assert figures.sfdr_db(-10.0, 7.0, 300e6) == pytest.approx(2 / 3 * (-10.0 - floor))
    assert figures.sfdr_db(-10.0, 7.0, 300e6) == pytest.approx(48.14, abs=0.01)
    with pytest.raises(FigureError):
        figures.sfdr_db(-100.0, 7.0, 300e6)
    with pytest.raises(FigureError):
        figures.noise_floor_dbm(7.0, 0.0)


def test_noise_density_known_answer():
    # 0 dB is the 50 ohm source's own 4kTR at 290 K
    assert figures.noise_density(0.0) == pytest.approx(4 * 1.380649e-23 * 290 * 50)
    assert figures.noise_density(3.0103) == pytest.approx(2 * figures.noise_density(0.0), rel=1e-4)


def test_magnitude_difference_both_orders():
    assert figures.magnitude_difference(14.2, 14.5) == pytest.approx(0.3)
    assert figures.magnitude_difference(14.5, 14.2) == pytest.approx(0.3)
    with pytest.raises(FigureError):
        figures.magnitude_difference(float("nan"), 1.0)
