"""Input-referred noise estimate of the sampled comparator."""

import math
import re

BOLTZMANN = 1.380649e-23


def cap_size(netlist_text, cell):
    """Return (w, l) in metres of the first cap_cmim inside a subcircuit."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and "cap_cmim" in words:
            sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)u\b", line))
            if set(sizes) != {"w", "l"}:
                raise ValueError(f"cannot read the size of '{line.strip()}'")
            return float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6
    raise ValueError(f"no cap_cmim in subcircuit {cell}")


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
