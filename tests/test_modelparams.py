"""The model's parameter file."""

import math
import re

import pytest

from tools import modelparams

VALUES = {
    "TAU1_NS": 4331.7, "TAU2_NS": 3996.5, "C2_OVER_C1": 0.2001, "EDGE_NS": 0.0145, "BOW_V": -3.8e-5,
    "SHIFT_V": 2.0e-7, "BUFFER_V": -2.3e-4, "BUFFER_GAIN": 1.3e-6,
    "KICK_SMP_V": [8e-6, 6e-6, 5e-6, -1e-6, -4e-6, -5e-6],
    "KICK_LATCH_V": [1.9e-3, 1.94e-3, 1.93e-3, 1.75e-3, 1.52e-3, 1.48e-3],
    "OFFSET_V": 6.95e-4, "NOISE_V": 2.97e-4, "DELAY_NS": 0.498,
}


def macro_values(text):
    """Return {name: value or list} from the macro's body."""
    body = text.split("`define SKIMPASS_MODEL_PARAMS", 1)[1].replace("\\\n", " ")
    found = {}
    for name, inner in re.findall(r"\.(\w+)\(('\{[^}]*\}|[^)]*)\)", body):
        if inner.startswith("'{"):
            found[name] = [float(value) for value in inner[2:-1].split(",")]
        else:
            found[name] = float(inner)
    return found


def test_file_names_its_writer_and_corner_and_holds_every_value():
    print("modelparams: every parameter comes back from the macro, with its sign")
    text = modelparams.text(VALUES, "benches/model.py", "ss_cold", "transistor runs")
    first, second = text.splitlines()[:2]
    assert first.startswith("//") and second.startswith("//")
    assert "benches/model.py" in second and "ss_cold" in second
    found = macro_values(text)
    assert set(found) == set(VALUES)
    for name, value in VALUES.items():
        assert found[name] == pytest.approx(value, rel=1e-8)
    # each continued line ends in a backslash, and the last one does not
    lines = text.splitlines()[2:]
    assert all(line.endswith("\\") for line in lines[:-1]) and not lines[-1].endswith("\\")
    assert "PRESET_V" not in text and "SEED" not in text


def test_missing_short_or_garbled_values_fail():
    for broken in ({key: value for key, value in VALUES.items() if key != "OFFSET_V"},
                   dict(VALUES, KICK_SMP_V=[0.0] * 5),
                   dict(VALUES, EDGE_NS=math.nan),
                   dict(VALUES, NOISE_V=-1e-4),
                   dict(VALUES, APERTURE_NS=3.0)):
        with pytest.raises(ValueError):
            modelparams.text(broken, "benches/model.py", "tt", "transistor runs")
