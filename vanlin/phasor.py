# ------------------------------------------------------------------------------
# phasor.py    phasor-method harmonics and noise of the closed loop
# ------------------------------------------------------------------------------
"""Harmonic distortion and output noise of vanlin by the phasor method of
Design Criteria for Low Distortion in Feedback Opamp Circuits.

The linear part is the whole circuit, OTA, CMFB, feedback network, source and
load together, linearised at its operating point by ngspice AC runs: one run
from the source and one from a unit current injected in place of each
nonlinear element. Each element's response, the circuit's response at nw to
a current at that element, is therefore the split of section 3.2.2, and the
node equations (C-1) of Appendix C are solved for the whole circuit at once,
both halves and the common-mode loop included. The second- and third-order
currents of each element follow (2-31) and (2-34) of section 2.3, extended
to the several controlling voltages of (3-1) and to the junction charges of
(3-2).
"""

from dataclasses import dataclass, field

import numpy as np

from vanlin import taylor

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


class ModelError(ValueError):
    """Inputs that the model can't evaluate."""


# ------------------------------------------------------------------------------
# Circuit description
# ------------------------------------------------------------------------------

@dataclass
class Nonlinearity:
    """One nonlinear current of the circuit, injected between two nodes.

    coefficients hold {exponent: K} of orders 2 and 3 in the controlling
    voltages. With charge set, they are the K2C and K3C of (3-2) for a single
    voltage, and the current is the time derivative of the charge.
    """
    name: str
    group: str
    injection: int
    controls: tuple                 # ((plus node, minus node), ...)
    coefficients: dict
    labels: tuple = ("gm", "gd", "gmb")
    charge: bool = False


@dataclass
class NoiseSource:
    """A noise current between the nodes of one injection."""
    name: str
    group: str
    injection: int
    white: float                    # A^2/Hz
    flicker: float = 0.0            # A^2/Hz at 1 Hz
    exponent: float = 1.0

    def density(self, frequency):
        return self.white + self.flicker / np.power(frequency, self.exponent)


@dataclass
class Network:
    """Responses of the linearised circuit on a frequency grid.

    source[f, node] is the node voltage for 1 V of differential source,
    injected[f, node, j] the node voltage for 1 A at injection j.
    """
    frequencies: np.ndarray
    nodes: list
    source: np.ndarray
    injected: np.ndarray
    output: tuple = ("outp", "outn")
    index: dict = field(init=False)

    def __post_init__(self):
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        if np.any(np.diff(self.frequencies) <= 0):
            raise ModelError("network frequencies must rise")
        points, count = len(self.frequencies), len(self.nodes)
        if self.source.shape != (points, count):
            raise ModelError(f"source responses {self.source.shape}, expected {(points, count)}")
        if self.injected.ndim != 3 or self.injected.shape[:2] != (points, count):
            raise ModelError(f"injection responses {self.injected.shape} do not fit the grid")
        if not (np.all(np.isfinite(self.source)) and np.all(np.isfinite(self.injected))):
            raise ModelError("network responses that are not finite")
        self.index = {node: number for number, node in enumerate(self.nodes)}
        for node in self.output:
            if node != "0" and node not in self.index:
                raise ModelError(f"output node {node} has no response")

    def _at(self, table, frequency):
        grid = self.frequencies
        if not grid[0] <= frequency <= grid[-1] * (1 + 1e-12):
            raise ModelError(f"{frequency:g} Hz lies outside the AC runs")
        exact = np.flatnonzero(np.isclose(grid, frequency, rtol=1e-9, atol=0))
        if exact.size:
            return table[exact[0]]
        upper = int(np.searchsorted(grid, frequency))
        lower = upper - 1
        weight = np.log(frequency / grid[lower]) / np.log(grid[upper] / grid[lower])
        return (1 - weight) * table[lower] + weight * table[upper]

    def source_response(self, frequency):
        return self._at(self.source, frequency)

    def injection_response(self, frequency):
        return self._at(self.injected, frequency)

    def selector(self, pairs):
        """Matrix that turns node voltages into the voltages across pairs."""
        matrix = np.zeros((len(pairs), len(self.nodes)))
        for row, (plus, minus) in enumerate(pairs):
            for node, sign in ((plus, 1.0), (minus, -1.0)):
                if node == "0":
                    continue
                if node not in self.index:
                    raise ModelError(f"node {node} has no response")
                matrix[row, self.index[node]] += sign
        return matrix

    def output_row(self):
        return self.selector([self.output])[0]


# ------------------------------------------------------------------------------
# Nonlinear currents, section 2.3
# ------------------------------------------------------------------------------

def check_coefficients(element):
    """Every coefficient of order 2 or 3, finite, on the element's controls."""
    if not element.coefficients:
        raise ModelError(f"{element.name} has no coefficients")
    for exponent, value in element.coefficients.items():
        if len(exponent) != len(element.controls) or any(power < 0 for power in exponent):
            raise ModelError(f"{element.name}: exponent {exponent} does not fit its"
                             f" {len(element.controls)} controls")
        if sum(exponent) not in (2, 3):
            raise ModelError(f"{element.name}: coefficient of order {sum(exponent)}")
        if not np.isfinite(value):
            raise ModelError(f"{element.name}: coefficient {exponent} is not finite")


def monomial_factors(exponent):
    """Control indices of a monomial with repetition, (2, 1) -> [0, 0, 1]."""
    return [index for index, power in enumerate(exponent) for _ in range(power)]


def second_order_current(coefficients, first):
    """Phasor at 2w of the order-2 terms, (2-31): 1/2 K2 V1^2 for each term."""
    total = 0j
    for exponent, value in coefficients.items():
        if sum(exponent) != 2:
            continue
        i, j = monomial_factors(exponent)
        total += 0.5 * value * first[i] * first[j]
    return total


def third_order_current(coefficients, first, second):
    """Phasor at 3w, (2-34): K2 V1 V2 mixing plus 1/4 K3 V1^3 for each term."""
    total = 0j
    for exponent, value in coefficients.items():
        factors = monomial_factors(exponent)
        if len(factors) == 2:
            i, j = factors
            total += 0.5 * value * (first[i] * second[j] + second[i] * first[j])
        elif len(factors) == 3:
            i, j, k = factors
            total += 0.25 * value * first[i] * first[j] * first[k]
    return total


def charge_coefficients(coefficients):
    """K2C and K3C of (3-2) as the charge polynomial, q2 = K2C/2, q3 = K3C/3."""
    charge = {}
    for exponent, value in coefficients.items():
        order = sum(exponent)
        if order not in (2, 3):
            raise ModelError(f"junction coefficient of order {order}")
        charge[exponent] = value / order
    return charge


def element_current(element, order, frequency, first, second=None):
    """The element's phasor current at order x w, from its controlling voltages."""
    coefficients = element.coefficients
    if element.charge:
        coefficients = charge_coefficients(coefficients)
    if order == 2:
        current = second_order_current(coefficients, first)
    elif order == 3:
        current = third_order_current(coefficients, first, second)
    else:
        raise ModelError(f"order {order} is not modelled")
    if element.charge:
        current *= 1j * 2 * np.pi * order * frequency
    return current


# ------------------------------------------------------------------------------
# Closed-loop harmonics, Appendices B and C
# ------------------------------------------------------------------------------

@dataclass
class Harmonics:
    frequency: float
    source_amplitude: float
    fundamental: complex
    second: complex
    third: complex
    second_terms: list              # (group, term, output phasor)
    third_terms: list
    output_common_second: complex   # common mode of the outputs at 2w
    input_first: tuple              # OTA input (Ve, Vcm) at w, if asked
    input_common_second: complex    # OTA input common mode at 2w, if asked

    @property
    def hd2_dbc(self):
        return 20 * np.log10(abs(self.second) / abs(self.fundamental))

    @property
    def hd3_dbc(self):
        return 20 * np.log10(abs(self.third) / abs(self.fundamental))


def element_terms(element, order, frequency, first, second=None):
    """The element's current split by coefficient, as {term name: phasor}.

    Order-3 mixing terms are returned per coefficient and summed over the
    second-order voltage, which is split by source elsewhere.
    """
    terms = {}
    for exponent, value in element.coefficients.items():
        if sum(exponent) not in (2, 3) or (order == 2 and sum(exponent) == 3):
            continue
        single = Nonlinearity(element.name, element.group, element.injection,
                              element.controls, {exponent: value}, element.labels,
                              element.charge)
        label = taylor.name(exponent, element.labels)
        if element.charge:
            label = f"{label}C"
        terms[label] = element_current(single, order, frequency, first, second)
    return terms


def closed_loop_harmonics(network, elements, frequency, source_amplitude, split=True,
                          inputs=None):
    """HD2 and HD3 at the differential output for a source tone of the given
    peak differential amplitude, with every term's share of the output
    unless split is off.
    """
    if not elements:
        raise ModelError("no nonlinear elements")
    for element in elements:
        check_coefficients(element)
    out = network.output_row()
    common = 0.5 * np.abs(network.selector([network.output])[0])
    selectors = [network.selector(element.controls) for element in elements]
    injections = [element.injection for element in elements]

    # first order
    node_first = source_amplitude * network.source_response(frequency)
    first = [selector @ node_first for selector in selectors]
    fundamental = out @ node_first

    # second order
    response_2 = network.injection_response(2 * frequency)[:, injections]
    current_2 = np.array([element_current(element, 2, frequency, x1)
                          for element, x1 in zip(elements, first)])
    node_second = response_2 @ current_2
    second = [selector @ node_second for selector in selectors]

    second_terms = []
    for number, (element, x1) in enumerate(zip(elements, first) if split else []):
        gain = out @ response_2[:, number]
        for label, current in element_terms(element, 2, frequency, x1).items():
            second_terms.append((element.group, label, gain * current))

    # third order, with the mixing split by the source of the 2w voltage
    response_3 = network.injection_response(3 * frequency)[:, injections]
    current_3 = np.array([element_current(element, 3, frequency, x1, x2)
                          for element, x1, x2 in zip(elements, first, second)])
    node_third = response_3 @ current_3

    third_terms = []
    for number, (element, x1, selector) in enumerate(zip(elements, first, selectors)
                                                      if split else []):
        gain = out @ response_3[:, number]
        cubic = {exponent: value for exponent, value in element.coefficients.items()
                 if sum(exponent) == 3}
        if cubic:
            part = Nonlinearity(element.name, element.group, element.injection,
                                element.controls, cubic, element.labels, element.charge)
            for label, current in element_terms(part, 3, frequency, x1,
                                                np.zeros_like(x1)).items():
                third_terms.append((element.group, label, gain * current))

        quadratic = {exponent: value for exponent, value in element.coefficients.items()
                     if sum(exponent) == 2}
        if not quadratic:
            continue
        part = Nonlinearity(element.name, element.group, element.injection,
                            element.controls, quadratic, element.labels, element.charge)
        for source_number, source in enumerate(elements):
            if current_2[source_number] == 0:
                continue
            x2 = selector @ (response_2[:, source_number] * current_2[source_number])
            current = element_current(part, 3, frequency, x1, x2)
            third_terms.append((element.group, f"K2 x 2w from {source.group}", gain * current))

    # the OTA as a two-input device, section 3.2.1
    input_first, input_common_second = (0j, 0j), 0j
    if inputs is not None:
        differential = network.selector([inputs])[0]
        input_common = 0.5 * np.abs(differential)
        input_first = (differential @ node_first, input_common @ node_first)
        input_common_second = input_common @ node_second

    return Harmonics(
        frequency=frequency,
        source_amplitude=source_amplitude,
        fundamental=fundamental,
        second=out @ node_second,
        third=out @ node_third,
        second_terms=second_terms,
        third_terms=third_terms,
        output_common_second=common @ node_second,
        input_first=input_first,
        input_common_second=input_common_second,
    )


def ranked_terms(terms, fundamental):
    """Terms summed by (group, term), largest first, as (group, term, dBc, phasor)."""
    totals = {}
    for group, label, phasor in terms:
        totals[(group, label)] = totals.get((group, label), 0j) + phasor
    ranked = []
    for (group, label), phasor in totals.items():
        if phasor == 0:
            continue
        level = 20 * np.log10(abs(phasor) / abs(fundamental))
        ranked.append((group, label, level, phasor))
    ranked.sort(key=lambda item: -abs(item[3]))
    return ranked


def source_amplitude_for(network, frequency, output_vppd):
    """Source amplitude that gives the output swing, from the first-order gain."""
    gain = abs(network.output_row() @ network.source_response(frequency))
    if not gain > 0:
        raise ModelError(f"no first-order gain at {frequency:g} Hz")
    return output_vppd / 2 / gain


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

def output_noise_density(network, sources, frequencies):
    """Differential output noise density (V/rtHz) and each source's power
    (V^2/Hz), as (total, {group: power}).
    """
    out = network.output_row()
    frequencies = np.asarray(frequencies, dtype=float)
    groups = {}
    total = np.zeros(len(frequencies))
    for number, frequency in enumerate(frequencies):
        gains = out @ network.injection_response(frequency)
        for source in sources:
            power = abs(gains[source.injection]) ** 2 * source.density(frequency)
            groups.setdefault(source.group, np.zeros(len(frequencies)))[number] += power
            total[number] += power
    return np.sqrt(total), groups


def integrated_rms(frequencies, power):
    """Root of a power density integrated over frequency.

    Between two points the density is taken as a power law of frequency, as
    ngspice's noise analysis takes it, so a flat or a 1/f density is
    integrated exactly on any grid.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.asarray(power, dtype=float)
    if len(frequencies) < 2 or len(power) != len(frequencies):
        raise ModelError("noise needs two or more points with a density at each")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ModelError("noise frequencies must be positive and rise")
    if not np.all(np.isfinite(power)) or np.any(power < 0):
        raise ModelError("noise densities must be finite and not negative")
    total = 0.0
    for f1, f2, p1, p2 in zip(frequencies[:-1], frequencies[1:], power[:-1], power[1:]):
        ratio = f2 / f1
        if p1 == 0 or p2 == 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = np.log(p2 / p1) / np.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(ratio)
        else:
            total += p1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return float(np.sqrt(total))


def resistor_noise(resistance, temperature_c):
    """Thermal current noise of a resistor, 4kT/R."""
    if not resistance > 0:
        raise ModelError(f"resistance {resistance} is not positive")
    return 4 * BOLTZMANN * (temperature_c + KELVIN) / resistance
