"""Input-referred noise estimate of the sampled comparator."""

import math
import re

from tools import settle

BOLTZMANN = 1.380649e-23


def plate_area(units):
    """Return the total area (m^2) of [(w, l, m)] capacitor units."""
    return sum(width * length * multiple for width, length, multiple in units)


def matched_plates(plates, cell, tolerance=0.01):
    """Return the units of one plate of a pair whose total areas agree.

    plates maps each plate net to its units. A cell whose two plates differ
    by more than tolerance has no single capacitance to report, so it fails.
    """
    if len(plates) != 2:
        raise ValueError(f"{cell} has {len(plates)} capacitor plates, not a pair")
    first, second = (plates[name] for name in sorted(plates))
    area_first, area_second = plate_area(first), plate_area(second)
    if abs(area_first - area_second) > tolerance * max(area_first, area_second):
        raise ValueError(f"the plates of {cell} differ: {area_first * 1e12:.2f} and "
                         f"{area_second * 1e12:.2f} um^2")
    return first


def read_spectrum(path):
    """Return (frequencies, values) from a two-column wrdata file."""
    frequencies, values = settle.read_columns(path)
    for number, (frequency, before) in enumerate(zip(frequencies, [0.0] + frequencies), 1):
        if frequency <= before:
            raise ValueError(f"{path}: point {number}: frequencies are not positive and rising")
    return frequencies, values


def band_power(frequencies, density, gain=None, low=0.0):
    """Return the integral of (density * gain)^2 over frequency from low, in V^2.

    density is in V/sqrt(Hz) and gain, if given, is a magnitude on the same
    frequencies. Each interval is integrated as a power law between its ends,
    as ngspice integrates noise.
    """
    if len(frequencies) != len(density) or (gain is not None and len(gain) != len(density)):
        raise ValueError("spectra of unequal length")
    if any(value < 0 for value in density):
        raise ValueError("a noise density is negative")
    power = [value ** 2 * (1.0 if gain is None else gain[index] ** 2)
             for index, value in enumerate(density)]
    total = 0.0
    for index in range(1, len(frequencies)):
        left, right = frequencies[index - 1], frequencies[index]
        if right <= low:
            continue
        if left < low:
            raise ValueError("the band edge falls between two frequencies")
        total += power_law_area(left, right, power[index - 1], power[index])
    return total


def power_law_area(left, right, first, second):
    """Return the integral from left to right of a power law through (left, first) and (right, second)."""
    if first <= 0 or second <= 0:
        return 0.5 * (first + second) * (right - left)
    exponent = math.log(second / first) / math.log(right / left)
    if abs(exponent + 1) < 1e-9:
        return first * left * math.log(right / left)
    return first * left / (exponent + 1) * ((right / left) ** (exponent + 1) - 1)


def same_frequencies(first, second, low=0.0):
    """Return the points of second from low on, after checking that they are those of first."""
    picked = [index for index, frequency in enumerate(second) if frequency >= low * (1 - 1e-9)]
    if len(picked) != len(first) or any(abs(second[index] - frequency) > 1e-6 * frequency
                                        for index, frequency in zip(picked, first)):
        raise ValueError("the spectra are not on the same frequencies")
    return picked


def terms(kelvin, alpha, sample_cap, gain_a2, gain_a3, beta1, beta2, oos_cap,
          track_o1, track_o2, decision_a3, reference):
    """Return the input-referred noise terms in V^2.

    The noise powers are integrated output noise in V^2 (differential), the
    gains are from vin to the node named, and the capacitances are in farads.
    """
    values = [kelvin, alpha, sample_cap, gain_a2, gain_a3, beta1, beta2, oos_cap]
    if any(not math.isfinite(v) or v <= 0 for v in values):
        raise ValueError("temperature, gains and capacitances must be positive")
    powers = [track_o1, track_o2, decision_a3, reference]
    if any(not math.isfinite(p) or p < 0 for p in powers):
        raise ValueError("a noise power is negative or not finite")
    kt = BOLTZMANN * kelvin
    top_cap = sample_cap / alpha
    a2_cap = oos_cap / beta1
    a3_cap = oos_cap / beta2
    return {
        "ktc_top": kt / (2 * alpha ** 2 * top_cap),
        "stored_rst2": (beta1 ** 2 * track_o1 + 2 * kt / a2_cap) / gain_a2 ** 2,
        "stored_rst3": (beta2 ** 2 * track_o2 + 2 * kt / a3_cap) / gain_a3 ** 2,
        "decision": decision_a3 / gain_a3 ** 2,
        "reference": reference,
    }


def total(term_values):
    return math.sqrt(sum(term_values.values()))
