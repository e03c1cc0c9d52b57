"""Input-referred offset of the chain without its output offset storage."""

import math


def offset_before(output1, output2, gain1, gain2, alpha):
    """Return the input offset (V, as vin - vref at the trip) of the DC-coupled chain.

    output1 and output2 are the differential outputs of preamps 1 and 2 with
    their inputs shorted in track, gain1 and gain2 their gains and alpha the
    share of a bottom-plate step that reaches a top plate. The preamps see
    2 alpha (vin - vref), so an offset Vos at the first input moves the trip to
    -Vos / (2 alpha). The latch's own offset is not included.
    """
    for value in (gain1, gain2, alpha):
        if not math.isfinite(value) or value <= 0:
            raise ValueError("gains and alpha must be positive")
    for value in (output1, output2):
        if not math.isfinite(value):
            raise ValueError("an output offset is not finite")
    first_input = output1 / gain1 + output2 / (gain1 * gain2)
    return -first_input / (2 * alpha)
