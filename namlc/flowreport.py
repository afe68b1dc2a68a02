# ============================================================================
#  flowreport.py  figures from the stock flow's and OpenSTA's reports
# ============================================================================

import math
import re

from namlc import spice

SLACK      = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
SIZE       = re.compile(r"^design cells (\S+) area (\S+)\s*$", re.MULTILINE)
PROBLEM    = re.compile(r"^(Error|Warning)\b.*$", re.MULTILINE)
ROUTED     = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.MULTILINE)
LOG_COUNT  = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
LOG_ERROR  = re.compile(r"^\[ERROR\b.*$", re.MULTILINE)
VIOLATION  = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_DETAIL = re.compile(r"^\s*(violation type:|srcs:|bbox\s*=)")


# ----------------------------------------------------------------------------
#  OpenSTA sessions
# ----------------------------------------------------------------------------

def problems(text):
    """Error and warning lines of an OpenSTA log."""
    return [match.group(0) for match in PROBLEM.finditer(text)]


def worst_slack(text, side):
    """The one 'worst slack' figure of a session, in ns; side is max or min."""
    if side not in ("max", "min"):
        raise ValueError(f"side {side!r} is neither max nor min")
    found = [value for kind, value in SLACK.findall(text) if kind == side]
    if len(found) != 1:
        raise ValueError(f"{len(found)} 'worst slack {side}' lines, expected one")
    return spice.finite_number(found[0], f"worst slack {side}")


def worst(slacks):
    """(name, value) of the smallest slack in {name: slack}."""
    if not slacks:
        raise ValueError("no slack to compare")
    for name, value in slacks.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"slack at {name} is not a finite number ({value!r})")
    name = min(slacks, key=lambda key: slacks[key])
    return name, slacks[name]


def design_size(text):
    """(cells, area in um2) from the session's 'design cells N area A' line."""
    found = SIZE.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} 'design cells' lines, expected one")
    count, area = found[0]
    if not re.fullmatch(r"\d+", count) or int(count) == 0:
        raise ValueError(f"cell count {count!r} is not a positive whole number")
    area = spice.finite_number(area, "area")
    if area <= 0:
        raise ValueError(f"area {area} is not positive")
    return int(count), area


# ----------------------------------------------------------------------------
#  Detailed router
# ----------------------------------------------------------------------------

def route_violations(report, log):
    """Violations left by the detailed router.

    report is its DRC report (empty when clean) and log its own log. The
    entries of the one and the last count of the other must agree.
    """
    errors = LOG_ERROR.findall(log)
    if errors:
        raise ValueError(f"the router's log holds an error: {errors[0]}")
    if not ROUTED.search(log):
        raise ValueError("the router's log does not show the routing completed")
    counts = LOG_COUNT.findall(log)
    if not counts:
        raise ValueError("the router's log has no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise ValueError(f"the router's last violation count is not a number ({counts[-1]!r})")
    last = int(counts[-1])

    for line in report.splitlines():
        if line.strip() and not DRC_DETAIL.match(line):
            raise ValueError(f"unexpected line in the DRC report: {line.strip()!r}")
    entries = len(VIOLATION.findall(report))
    if entries != last:
        raise ValueError(f"the DRC report lists {entries} violations and the log counts {last}")
    return last
