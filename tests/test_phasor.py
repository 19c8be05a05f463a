# ------------------------------------------------------------------------------
# test_phasor.py    phasor-method harmonics and noise on known circuits
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from vanlin import phasor


def network(frequencies, source, injected, output=("out", "0"), nodes=("in", "out")):
    """A Network from response functions of frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    source_table = np.array([source(f) for f in frequencies], dtype=complex)
    injected_table = np.array([injected(f) for f in frequencies], dtype=complex)
    if injected_table.ndim == 2:
        injected_table = injected_table[:, :, None]
    return phasor.Network(frequencies, list(nodes), source_table, injected_table, output=output)


# ------------------------------------------------------------------------------
# One transconductor into a resistor, no feedback
# ------------------------------------------------------------------------------
# i = gm v + K2 v^2 + K3 v^3 drawn from the output node: HD2 = K2 A / (2 gm)
# and HD3 = K3 A^2 / (4 gm), with the sign of the coefficient.

GM, LOAD, TONE = 10e-3, 1e-3, 1e6


def transconductor(coefficients):
    net = network([TONE, 2 * TONE, 3 * TONE],
                  lambda f: [1.0, -GM / LOAD],
                  lambda f: [0.0, -1.0 / LOAD])
    element = phasor.Nonlinearity("m1", "M1", 0, (("in", "0"),), coefficients, labels=("gm",))
    return net, element


@pytest.mark.parametrize("k2", [4e-3, -4e-3])
def test_square_law_second_harmonic(k2):
    net, element = transconductor({(2,): k2})
    amplitude = 0.2
    result = phasor.closed_loop_harmonics(net, [element], TONE, amplitude)

    assert result.second / result.fundamental == pytest.approx(k2 * amplitude / (2 * GM), rel=1e-12)
    assert result.hd2_dbc == pytest.approx(20 * np.log10(abs(k2) * amplitude / (2 * GM)), abs=1e-9)
    assert result.third == 0


@pytest.mark.parametrize("k3", [2e-3, -2e-3])
def test_pure_cubic_third_harmonic(k3):
    net, element = transconductor({(3,): k3})
    amplitude = 0.2
    result = phasor.closed_loop_harmonics(net, [element], TONE, amplitude)

    assert result.third / result.fundamental == pytest.approx(k3 * amplitude ** 2 / (4 * GM), rel=1e-12)
    assert result.second == 0


def test_terms_add_up_to_the_total():
    net, element = transconductor({(2,): 4e-3, (3,): 2e-3})
    result = phasor.closed_loop_harmonics(net, [element], TONE, 0.2)
    assert sum(term[2] for term in result.third_terms) == pytest.approx(result.third, rel=1e-12)
    assert sum(term[2] for term in result.second_terms) == pytest.approx(result.second, rel=1e-12)
    ranked = phasor.ranked_terms(result.second_terms, result.fundamental)
    assert ranked[0][:2] == ("M1", "K2gm")


# ------------------------------------------------------------------------------
# Nonlinear LP filter of section 2.3.1
# ------------------------------------------------------------------------------
# Parameters of Figure 2-10: ga = 10 mS, K2 = ga/5, K3 = -ga/10, CL = 5 pF, 1 V peak.

GA, CL = 10e-3, 5e-12
K2, K3 = GA / 5, -GA / 10


def lp_filter(frequencies):
    pole = GA / CL
    return network(frequencies,
                   lambda f: [1.0, 1 / (1 + 2j * np.pi * f / pole)],
                   lambda f: [0.0, 1 / (GA + 2j * np.pi * f * CL)])


@pytest.mark.parametrize("tone", [30e6, 100e6, 318e6])
def test_lp_filter_against_the_book(tone):
    net = lp_filter([tone, 2 * tone, 3 * tone])
    element = phasor.Nonlinearity("r", "R", 0, (("in", "out"),), {(2,): K2, (3,): K3},
                                  labels=("g",))
    result = phasor.closed_loop_harmonics(net, [element], tone, 1.0)

    x = 1j * 2 * np.pi * tone * CL / GA
    second = 0.5 * (K2 / GA) * x ** 2 / ((1 + x) ** 2 * (1 + 2 * x))            # (2-32)
    third = 0.25 * (K3 / GA - 2 * (K2 / GA) ** 2 / (1 + 2 * x)) \
        * x ** 3 / ((1 + x) ** 3 * (1 + 3 * x))                                   # (2-35)
    assert result.second == pytest.approx(second, rel=1e-9)
    assert result.third == pytest.approx(third, rel=1e-9)


# ------------------------------------------------------------------------------
# Junction charge against a time-domain solution
# ------------------------------------------------------------------------------
# An RC low-pass whose capacitor follows C(v) = C0 + K2C v + K3C v^2, as (3-2)
# writes it, solved by fourth-order Runge-Kutta over settled periods.

R_SERIES, C0, K2C, K3C = 1e3, 1e-12, 0.2e-12, 0.1e-12


def rc_transient(tone, amplitude, periods=40, steps=2000):
    step = 1 / tone / steps

    def slope(time, voltage):
        drive = amplitude * np.cos(2 * np.pi * tone * time)
        return (drive - voltage) / R_SERIES / (C0 + K2C * voltage + K3C * voltage ** 2)

    voltage, record = 0.0, []
    for number in range(periods * steps):
        time = number * step
        k1 = slope(time, voltage)
        k2 = slope(time + step / 2, voltage + step / 2 * k1)
        k3 = slope(time + step / 2, voltage + step / 2 * k2)
        k4 = slope(time + step, voltage + step * k3)
        voltage += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if number >= (periods - 4) * steps:
            record.append(voltage)
    spectrum = np.fft.rfft(record) / len(record) * 2
    return spectrum[4], spectrum[8], spectrum[12]


def test_junction_charge_against_time_domain():
    tone, amplitude = 100e6, 0.1
    conductance = 1 / R_SERIES
    net = network([tone, 2 * tone, 3 * tone],
                  lambda f: [1.0, 1 / (1 + 2j * np.pi * f * R_SERIES * C0)],
                  lambda f: [0.0, -1 / (conductance + 2j * np.pi * f * C0)])
    element = phasor.Nonlinearity("cj", "C", 0, (("out", "0"),), {(2,): K2C, (3,): K3C},
                                  labels=("j",), charge=True)
    result = phasor.closed_loop_harmonics(net, [element], tone, amplitude)
    first, second, third = rc_transient(tone, amplitude)

    assert abs(result.second / result.fundamental) == pytest.approx(abs(second / first), rel=0.02)
    assert abs(result.third / result.fundamental) == pytest.approx(abs(third / first), rel=0.05)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_density_and_groups():
    frequencies = np.logspace(3, 7, 41)
    gain = 2e3
    net = network(frequencies, lambda f: [1.0, 1.0], lambda f: [0.0, gain])
    white, flicker = 1e-22, 1e-16
    sources = [phasor.NoiseSource("m1", "pair", 0, white, flicker, 1.0),
               phasor.NoiseSource("r1", "resistors", 0, white)]
    density, groups = phasor.output_noise_density(net, sources, frequencies)

    expected = gain * np.sqrt(2 * white + flicker / frequencies)
    assert density == pytest.approx(expected, rel=1e-12)
    assert groups["resistors"] == pytest.approx(np.full(41, gain ** 2 * white), rel=1e-12)
    band = phasor.integrated_rms(frequencies, groups["resistors"])
    assert band == pytest.approx(gain * np.sqrt(white * (1e7 - 1e3)), rel=1e-12)
    # a sum of two power laws is not one, so a 10-point decade is close, not exact
    flat_and_flicker = phasor.integrated_rms(frequencies, density ** 2)
    assert flat_and_flicker == pytest.approx(
        gain * np.sqrt(2 * white * (1e7 - 1e3) + flicker * np.log(1e4)), rel=1e-3)


def test_resistor_noise_is_4kt_over_r():
    assert phasor.resistor_noise(1e3, 27.0) == pytest.approx(
        4 * 1.380649e-23 * 300.15 / 1e3, rel=1e-12)
    with pytest.raises(phasor.ModelError):
        phasor.resistor_noise(0.0, 27.0)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_response_that_is_not_finite_fails():
    with pytest.raises(phasor.ModelError):
        network([1e6, 2e6, 3e6], lambda f: [1.0, np.nan], lambda f: [0.0, 1.0])


def test_frequency_outside_the_runs_fails():
    net, element = transconductor({(2,): 1e-3})
    with pytest.raises(phasor.ModelError):
        phasor.closed_loop_harmonics(net, [element], 2 * TONE, 0.1)


def test_unknown_control_node_fails():
    net, _ = transconductor({(2,): 1e-3})
    element = phasor.Nonlinearity("m1", "M1", 0, (("gate", "0"),), {(2,): 1e-3})
    with pytest.raises(phasor.ModelError):
        phasor.closed_loop_harmonics(net, [element], TONE, 0.1)


@pytest.mark.parametrize("coefficients", [
    {},
    {(2,): float("nan")},
    {(2, 0): 1e-3},
    {(1,): 1e-3},
    {(4,): 1e-3},
])
def test_missing_or_garbled_coefficients_fail(coefficients):
    net, _ = transconductor({(2,): 1e-3})
    element = phasor.Nonlinearity("m1", "M1", 0, (("in", "0"),), coefficients)
    with pytest.raises(phasor.ModelError):
        phasor.closed_loop_harmonics(net, [element], TONE, 0.1)


def test_falling_grid_fails():
    with pytest.raises(phasor.ModelError):
        network([3e6, 2e6, 1e6], lambda f: [1.0, 1.0], lambda f: [0.0, 1.0])


def test_noise_of_one_point_fails():
    with pytest.raises(phasor.ModelError):
        phasor.integrated_rms([1e3], [1e-16])


def test_common_modes_are_kept_apart():
    # two outputs and two inputs, each with its own level at 2w
    tone = 1e6
    nodes = ["a", "b", "outp", "outn"]
    net = phasor.Network(
        [tone, 2 * tone, 3 * tone], nodes,
        np.array([[0.01, -0.01, 1.0, -1.0]] * 3, dtype=complex),
        np.array([[[0.3], [0.1], [2.0], [1.0]]] * 3, dtype=complex))
    element = phasor.Nonlinearity("m", "M", 0, (("outp", "outn"),), {(2,): 1e-3})
    result = phasor.closed_loop_harmonics(net, [element], tone, 1.0, inputs=("a", "b"))
    current = 0.5 * 1e-3 * 2.0 ** 2
    assert result.output_common_second == pytest.approx(1.5 * current)
    assert result.input_common_second == pytest.approx(0.2 * current)
    assert result.input_first[0] == pytest.approx(0.02)
