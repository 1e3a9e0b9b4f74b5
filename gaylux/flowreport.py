"""Figures of the calibration logic from the stock OpenROAD flow's own reports.

Every reader raises ReportError on a missing file, section or line, or an unreadable number.
"""

import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")

# each corner is judged at both ends of the kit's temperature range; the flow itself repairs
# the first of each pair, which is the slower for setup at 1.60 V and the faster for hold
LIBRARIES = {"slow": ("ss_n40C_1v60", "ss_100C_1v60"), "fast": ("ff_n40C_1v95", "ff_100C_1v95")}
KIT_CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"

# the flow's tolerance against a replay of one corner: several corners in one session mix a little
COMBINED_TOLERANCE_NS = 0.025

# the replays time the 2.5 ns clock of the 400 Mb/s mode, which the flow repairs at, under section
# titles of its own, and the 4 ns clock of the 250 Mb/s mode under the titles without a period
SECTION_400MBPS = "report_worst_slack at 2.5 ns"
SECTION_250MBPS = "report_worst_slack"

RULE = re.compile(r"^={20,}\s*$")
DASHES = re.compile(r"^-{20,}\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
INTEGER = re.compile(r"[-+]?\d+")


class ReportError(ValueError):
    """A report that is missing, incomplete or unreadable."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def number(text, where):
    """A finite number written in full, or ReportError."""
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise ReportError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def integer(text, where):
    text = text.strip()
    if not INTEGER.fullmatch(text):
        raise ReportError(f"{where}: '{text}' is not a count")
    return int(text)


def sections(text):
    """{title: body lines} of a report in report_metrics' layout: a rule of '=', the title, a rule of '-', the body."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if RULE.match(lines[index]) and index + 2 < len(lines) and DASHES.match(lines[index + 2]):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not RULE.match(lines[index]):
                body.append(lines[index])
                index += 1
            if title in found:
                raise ReportError(f"the section '{title}' appears twice")
            found[title] = body
        else:
            index += 1
    return found


def section(text, name, where):
    """The body of the one section whose title is NAME after the stage word ('finish report_worst_slack')."""
    matches = [body for title, body in sections(text).items() if title == name or title.endswith(" " + name)]
    if not matches:
        raise ReportError(f"{where}: no section '{name}'")
    if len(matches) > 1:
        raise ReportError(f"{where}: more than one section '{name}'")
    return matches[0]


def labelled(body, label, where):
    """The one value after LABEL on a line of its own within a section ('worst slack max 0.22')."""
    pattern = re.compile(rf"^\s*{re.escape(label)}\s+(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, body) if match]
    if not values:
        raise ReportError(f"{where}: no line '{label} ...'")
    if len(values) > 1:
        raise ReportError(f"{where}: '{label}' is given more than once")
    return values[0]


def worst_slacks(path, name=SECTION_250MBPS):
    """(setup, hold) worst slack in ns from the section NAME: 'worst slack max' and 'worst slack min'."""
    where = str(path)
    body = section(read_text(path), name, where)
    setup = number(labelled(body, "worst slack max", where), f"{where}: worst slack max")
    hold = number(labelled(body, "worst slack min", where), f"{where}: worst slack min")
    return setup, hold


def drc_count(path):
    """Entries of detailed routing's DRC report (5_route_drc.rpt); the router leaves it empty when clean.

    Each entry is a line 'violation type: ...' followed by indented 'srcs:' and 'bbox =' lines."""
    count = 0
    for number_, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith("violation type:"):
            raise ReportError(f"{path}:{number_}: unexpected line '{line.strip()}'")
        count += 1
    return count


DRV_COUNTS = {
    "max_slew_violation_count": "max slew violation count",
    "max_fanout_violation_count": "max fanout violation count",
    "max_cap_violation_count": "max cap violation count",
}


def drv_counts(path):
    """{name: count} of the final report's slew, fanout and capacitance violations (6_finish.rpt)."""
    text = read_text(path)
    where = str(path)
    return {name: integer(labelled(section(text, name, where), label, where), f"{where}: {label}")
            for name, label in DRV_COUNTS.items()}


def metrics(path):
    """The flow's metrics of one step (logs/.../*.json) as a dict."""
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return data


def metric(data, key, where):
    if key not in data:
        raise ReportError(f"{where}: no metric {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: metric {key} is '{value}', not a number")
    return value


def count_metric(data, key, where):
    value = metric(data, key, where)
    if value != int(value) or value < 0:
        raise ReportError(f"{where}: metric {key} is {value}, not a count")
    return int(value)


def check_combined(per_corner, setup, hold, tolerance=COMBINED_TOLERANCE_NS):
    """The flow's own combined worst slacks must be the worst of the corners replayed one at a time."""
    for kind, index, flow_value in (("setup", 0, setup), ("hold", 1, hold)):
        worst_corner = min(per_corner, key=lambda corner: per_corner[corner][index])
        worst = per_corner[worst_corner][index]
        if abs(worst - flow_value) > tolerance:
            raise ReportError(f"{kind}: the worst corner ({worst_corner}, {worst:.4f} ns) is not the flow's own "
                              f"combined slack ({flow_value:.4f} ns) within {tolerance * 1e3:.0f} ps")


def corner_slacks(per_library, libraries=None):
    """{corner: (setup, hold)}, each the worst over the corner's libraries."""
    libraries = LIBRARIES if libraries is None else libraries
    found = {}
    for corner, names in libraries.items():
        missing = [name for name in names if name not in per_library]
        if missing:
            raise ReportError(f"no timing of {', '.join(missing)}")
        found[corner] = (min(per_library[name][0] for name in names), min(per_library[name][1] for name in names))
    return found


def kit_gate_kept(netlist, cell=KIT_CLOCK_GATE):
    if not re.search(rf"^\s*{re.escape(cell)}\s", read_text(netlist), re.M):
        raise ReportError(f"{netlist}: the kit clock gate {cell} is missing from the final netlist")


def figures(reports, logs, results):
    """Every figure of the bench from one flow's report, log and result folders (ORFS's layout)."""
    reports, logs, results = Path(reports), Path(logs), Path(results)
    kit_gate_kept(results / "6_final.v")

    # violations: detailed routing's DRC entries, antenna nets left after the router's repair (its metrics;
    # check_antennas), and the final report's slew, fanout and capacitance violations. Unrouted nets stop the
    # flow itself ('Design has unrouted nets.'), which fails the bench.
    route = metrics(logs / "5_2_route.json")
    violations = drc_count(reports / "5_route_drc.rpt")
    violations += count_metric(route, "detailedroute__antenna__violating__nets", logs / "5_2_route.json")
    violations += sum(drv_counts(reports / "6_finish.rpt").values())

    # per corner: the flow times its two libraries in one session and reports only their worst, so each
    # library is timed again alone on the final layout (flow/corner_sta.tcl), at both clocks; the flow's
    # own pair, at the clock it repaired for, must agree with that worst
    libraries = [library for corner in CORNERS for library in LIBRARIES[corner]]
    per_library = {library: worst_slacks(reports / f"flow_sta_{library}.rpt") for library in libraries}
    at_400mbps = {library: worst_slacks(reports / f"flow_sta_{library}.rpt", SECTION_400MBPS)
                  for library in libraries}
    finish = metrics(logs / "6_report.json")
    check_combined({corner: at_400mbps[LIBRARIES[corner][0]] for corner in CORNERS},
                   metric(finish, "finish__timing__setup__ws", logs / "6_report.json"),
                   metric(finish, "finish__timing__hold__ws", logs / "6_report.json"))

    found = {"violations": violations}
    for corner, (setup, hold) in corner_slacks(per_library).items():
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    for corner, (setup, _) in corner_slacks(at_400mbps).items():
        found[f"setup_slack_{corner}_400mbps_ns"] = setup
    for library, (setup, hold) in per_library.items():
        found[f"setup_slack_{library}_ns"] = setup
        found[f"hold_slack_{library}_ns"] = hold
    for library, (setup, _) in at_400mbps.items():
        found[f"setup_slack_{library}_400mbps_ns"] = setup
    found["area_um2"] = metric(finish, "finish__design__instance__area__stdcell", logs / "6_report.json")
    found["cells"] = count_metric(finish, "finish__design__instance__count__stdcell", logs / "6_report.json")
    return found
