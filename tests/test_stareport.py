"""Known answers for the OpenSTA report and ORFS metrics readers."""

import json

import pytest

from tools import stareport

POWER = """Annotated 4410 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.000000e-04 2.000000e-05 1.000000e-07 4.201000e-04  54.2%
Combinational        3.000000e-05 4.000000e-05 2.000000e-07 7.020000e-05   9.1%
Clock                2.000000e-04 8.000000e-05 5.000000e-08 2.800500e-04  36.1%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                6.300000e-04 1.400000e-04 3.500000e-07 7.703500e-04 100.0%
                            81.8%        18.2%         0.0%
"""


def test_slacks_known_answer():
    print("stareport: setup and hold slack lines, one negative")
    slacks = stareport.read_slacks("Found 0 unannotated drivers.\nslack setup 0.412\nslack hold -0.031\n")
    assert slacks == {"setup": pytest.approx(0.412), "hold": pytest.approx(-0.031)}


@pytest.mark.parametrize("text", [
    "slack setup 0.4\n",
    "slack setup 0.4\nslack hold abc\n",
    "slack setup 0.4\nslack hold 0.1\nslack hold 0.2\n",
    "slack setup 1e+30\nslack hold 0.1\n",
    "slack setup 0.4 ns\nslack hold 0.1\n",
    "",
])
def test_garbled_slacks_fail(text):
    with pytest.raises(ValueError):
        stareport.read_slacks(text)


def test_worst_slack_in_both_orders():
    slow = {"setup": 0.21, "hold": 0.30}
    fast = {"setup": 0.90, "hold": 0.05}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = stareport.worst_slacks(corners)
        assert worst["setup"] == (0.21, "slow")
        assert worst["hold"] == (0.05, "fast")


def test_negative_slack_is_the_worst():
    worst = stareport.worst_slacks({"slow": {"setup": -0.2, "hold": 0.1},
                                    "fast": {"setup": 0.2, "hold": -0.1}})
    assert worst["setup"] == (-0.2, "slow")
    assert worst["hold"] == (-0.1, "fast")


def test_no_corner_fails():
    with pytest.raises(ValueError):
        stareport.worst_slacks({})


def test_unannotated_drivers():
    text = "Found 3 unannotated drivers.\nFound 1 partially unannotated drivers.\n"
    assert stareport.unannotated_drivers(text) == 4
    with pytest.raises(ValueError):
        stareport.unannotated_drivers("Found 3 unannotated drivers.\n")


def test_unannotated_pins():
    assert stareport.unannotated_pins("Annotated 4410 pin activities.\nvcd          4410\nunannotated     2\n") == 2
    with pytest.raises(ValueError):
        stareport.unannotated_pins("Annotated 4410 pin activities.\n")


def test_power_known_answer():
    print("stareport: power groups of a report_power table")
    groups = stareport.read_power(POWER)
    assert groups["Sequential"]["total"] == pytest.approx(4.201e-4)
    assert groups["Clock"]["internal"] == pytest.approx(2.0e-4)
    assert groups["Combinational"]["switching"] == pytest.approx(4.0e-5)
    assert groups["Total"]["total"] == pytest.approx(7.7035e-4)


@pytest.mark.parametrize("old, new", [
    ("Clock                2.000000e-04", "Clock                4.000000e-04"),
    ("Total                6.300000e-04 1.400000e-04 3.500000e-07 7.703500e-04",
     "Total                6.300000e-04 1.400000e-04 3.500000e-07 1.540700e-03"),
    ("Sequential           4.000000e-04", "Sequential           4.000000e-0x"),
    ("Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n", ""),
    ("Combinational        3.000000e-05", "Combinational       -3.000000e-05"),
])
def test_garbled_power_fails(old, new):
    assert old in POWER
    with pytest.raises(ValueError):
        stareport.read_power(POWER.replace(old, new))


def test_empty_power_report_fails():
    with pytest.raises(ValueError):
        stareport.read_power("Error: no design\n")


def test_route_violations(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 452,
                                "detailedroute__route__drc_errors": 3}))
    assert stareport.route_violations(path) == 3


@pytest.mark.parametrize("content", [
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "none"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": 1.5}),
    "{\"detailedroute__route__drc_errors\": ",
])
def test_garbled_metrics_fail(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    path.write_text(content)
    with pytest.raises(ValueError):
        stareport.route_violations(path)


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(OSError):
        stareport.route_violations(tmp_path / "5_2_route.json")
