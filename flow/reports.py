import json
import re

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
SECTION = re.compile(r"^report_checks -path_delay (max|min)\s*$")
DERATE = re.compile(r"^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$")


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: {text!r} is not a finite number")
    return value


def count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{what}: {value!r} is not a count")
    return value


def paths(lines, corner, delay, name):
    """Slacks of the paths in one report_checks section, each checked for its corner and type."""
    found, path = [], None
    for line in lines:
        if line.startswith("Startpoint:"):
            if path is not None:
                raise ReportError(f"{name}: a {delay} path has no slack line")
            path = {}
        elif path is None:
            if line.strip() and line.strip() != "No paths found.":
                raise ReportError(f"{name}: unexpected line outside a path: {line.strip()!r}")
        elif line.startswith("Corner:"):
            path["corner"] = line.split(":", 1)[1].strip()
        elif line.startswith("Path Type:"):
            path["type"] = line.split(":", 1)[1].strip()
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"{name}: unreadable slack line {line.strip()!r}")
            slack = number(match.group(1), f"{name} slack")
            met = match.group(2) == "MET"
            if (met and slack < 0) or (not met and slack >= 0):
                raise ReportError(f"{name}: slack {match.group(1)} marked {match.group(2)}")
            if path.get("corner") != corner:
                raise ReportError(f"{name}: a {delay} path is at corner {path.get('corner')}, not {corner}")
            if path.get("type") != delay:
                raise ReportError(f"{name}: a path of type {path.get('type')} in the {delay} section")
            found.append(slack)
            path = None
    if path is not None:
        raise ReportError(f"{name}: the last {delay} path has no slack line")
    if not found:
        raise ReportError(f"{name}: no {delay} path")
    return found


def corner_slacks(text, corner, name="corner report"):
    """Worst setup (max) and hold (min) slack, in ns, of one corner's report."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise ReportError(f"{name}: does not start with 'corner {corner}'")
    sections, current = {}, None
    for line in lines[1:]:
        match = SECTION.match(line)
        if match:
            current = match.group(1)
            if current in sections:
                raise ReportError(f"{name}: two {current} sections")
            sections[current] = []
        elif current is None:
            if line.strip():
                raise ReportError(f"{name}: unexpected line before the first section: {line.strip()!r}")
        else:
            sections[current].append(line)
    for delay in ("max", "min"):
        if delay not in sections:
            raise ReportError(f"{name}: no report_checks -path_delay {delay} section")
    setup = min(paths(sections["max"], corner, "max", name))
    hold = min(paths(sections["min"], corner, "min", name))
    return setup, hold


def worst(slacks):
    """The corner with the least slack, and that slack: slacks maps corner to ns."""
    if not slacks:
        raise ReportError("no corner to take the worst of")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def derates(text, name="sdc"):
    """Early and late timing derates that an SDC sets."""
    found = {}
    for line in text.splitlines():
        match = DERATE.match(line)
        if match:
            found[match.group(1)] = number(match.group(2), f"{name} derate")
    for side in ("early", "late"):
        if side not in found:
            raise ReportError(f"{name}: no set_timing_derate -{side}")
    return found["early"], found["late"]


def metrics(text, keys, name="metrics"):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{name}: not a table of metrics")
    missing = [key for key in keys if key not in data]
    if missing:
        raise ReportError(f"{name}: no {', '.join(missing)}")
    return {key: data[key] for key in keys}


def route_drc(text, name="route metrics"):
    """Violations that the detailed router's own DRC left in the routed layout."""
    key = "detailedroute__route__drc_errors"
    return count(metrics(text, [key], name)[key], f"{name} {key}")


def final_design(text, name="final metrics"):
    """Cell count (standard cells, taps included, fill excluded), their area and the core area in um2."""
    keys = {
        "cells": "finish__design__instance__count__stdcell",
        "area_um2": "finish__design__instance__area__stdcell",
        "core_area_um2": "finish__design__core__area",
        "setup_ws_ns": "finish__timing__setup__ws",
        "hold_ws_ns": "finish__timing__hold__ws",
    }
    found = metrics(text, keys.values(), name)
    design = {}
    for figure, key in keys.items():
        value = found[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{name} {key}: {value!r} is not a number")
        design[figure] = number(str(value), f"{name} {key}")
    design["cells"] = count(found[keys["cells"]], f"{name} {keys['cells']}")
    return design


def route_check(text, name="route check"):
    """Antenna violations and unrouted nets of the final layout, and the nets it looked at."""
    patterns = {
        "antenna_nets": re.compile(r"^antenna violating nets (\S+)$"),
        "unrouted_nets": re.compile(r"^unrouted nets (\S+)$"),
        "routed_nets": re.compile(r"^nets with two or more pins (\S+)$"),
    }
    found = {}
    for line in text.splitlines():
        for figure, pattern in patterns.items():
            match = pattern.match(line.strip())
            if match:
                if figure in found:
                    raise ReportError(f"{name}: two lines for {figure}")
                if not match.group(1).isdigit():
                    raise ReportError(f"{name}: {line.strip()!r} holds no count")
                found[figure] = int(match.group(1))
    missing = [figure for figure in patterns if figure not in found]
    if missing:
        raise ReportError(f"{name}: no line for {', '.join(missing)}")
    if found["routed_nets"] == 0:
        raise ReportError(f"{name}: no net was checked")
    return found
