"""Readers of OpenSTA reports and ORFS metrics."""

import json
import re

# OpenSTA reports a clock with no constrained path as a slack of about 1e30
UNCONSTRAINED = 1e6

POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_slacks(text):
    """Return {"setup": ns, "hold": ns} from the 'slack setup X' and 'slack hold X' lines."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] != "slack":
            continue
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise ValueError(f"cannot read '{line.strip()}'")
        if fields[1] in found:
            raise ValueError(f"{fields[1]} slack is given twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"cannot read '{line.strip()}'") from None
        if value != value or abs(value) >= UNCONSTRAINED:
            raise ValueError(f"{fields[1]} slack {fields[2]}: no constrained path")
        found[fields[1]] = value
    missing = {"setup", "hold"} - set(found)
    if missing:
        raise ValueError("no " + " or ".join(sorted(missing)) + " slack in the report")
    return found


def worst_slacks(corners):
    """Return the least setup and hold slack over {corner: {"setup": ns, "hold": ns}}, with its corner."""
    if not corners:
        raise ValueError("no corner was timed")
    worst = {}
    for kind in ("setup", "hold"):
        corner = min(corners, key=lambda name: corners[name][kind])
        worst[kind] = (corners[corner][kind], corner)
    return worst


def unannotated_drivers(text):
    """Return the count of drivers that the SPEF left unannotated, wholly or in part."""
    counts = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers\.", text, re.MULTILINE)
    if len(counts) != 2:
        raise ValueError("no parasitic annotation report")
    return sum(int(count) for count in counts)


def unannotated_pins(text):
    """Return the count of pins that report_activity_annotation found without activity."""
    counts = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(counts) != 1 or not re.search(r"^vcd\s+\d+\s*$", text, re.MULTILINE):
        raise ValueError("no activity annotation report")
    return int(counts[0])


def read_power(text):
    """Return {group: {"internal", "switching", "leakage", "total"}} in watts from report_power."""
    groups = {}
    pattern = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+({NUMBER})%)?\s*$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match or match.group(1) not in POWER_GROUPS + ("Total",):
            continue
        if match.group(1) in groups:
            raise ValueError(f"power group {match.group(1)} is given twice")
        groups[match.group(1)] = dict(zip(("internal", "switching", "leakage", "total"),
                                          (float(value) for value in match.group(2, 3, 4, 5))))
    missing = [name for name in POWER_GROUPS + ("Total",) if name not in groups]
    if missing:
        raise ValueError("no power of " + ", ".join(missing) + " in the report")
    for name, row in groups.items():
        if min(row.values()) < 0:
            raise ValueError(f"negative power in group {name}")
        parts = row["internal"] + row["switching"] + row["leakage"]
        if abs(parts - row["total"]) > 1e-3 * max(row["total"], 1e-9):
            raise ValueError(f"the parts of group {name} do not add up to its total")
    total = sum(groups[name]["total"] for name in POWER_GROUPS)
    if abs(total - groups["Total"]["total"]) > 1e-3 * groups["Total"]["total"]:
        raise ValueError("the groups do not add up to the total")
    if groups["Total"]["total"] <= 0:
        raise ValueError("the report gives no power")
    return groups


def route_violations(path):
    """Return detailedroute__route__drc_errors from the routing stage's JSON metrics."""
    with open(path) as handle:
        metrics = json.load(handle)
    if not isinstance(metrics, dict) or "detailedroute__route__drc_errors" not in metrics:
        raise ValueError(f"{path} holds no detailedroute__route__drc_errors")
    value = metrics["detailedroute__route__drc_errors"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise ValueError(f"{path}: detailedroute__route__drc_errors is {value!r}")
    return int(value)
