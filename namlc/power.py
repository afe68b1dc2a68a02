# ============================================================================
#  power.py  supply power by block and the logic's power report
# ============================================================================

import dataclasses
import math
import re

import numpy as np

from namlc import measure


# ----------------------------------------------------------------------------
#  Top level with a supply a block
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Instance:
    name:   str
    block:  str
    supply: str


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def split_supplies(text, subcircuit, supply="vdd", ground="vss"):
    """The instances of a subcircuit as top-level lines, each on its own supply.

    Every instance's supply net becomes supply_INSTANCE and the ground net
    becomes node 0; the other nets keep their names. Returns the lines and
    the instances that hold the supply net, in netlist order.
    """
    body, ports, closed = None, None, False
    for line in _logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            if body is not None:
                raise ValueError(f"subcircuit {subcircuit} is defined twice")
            body, ports = [], [word for word in words[2:] if "=" not in word]
        elif body is not None and not closed:
            if words[0].lower() == ".ends":
                closed = True
            else:
                body.append(words)
    if body is None:
        raise ValueError(f"no subcircuit {subcircuit}")
    if not closed:
        raise ValueError(f"subcircuit {subcircuit} has no .ends")
    for net in (supply, ground):
        if net not in ports:
            raise ValueError(f"subcircuit {subcircuit} has no port {net}")

    lines, instances = [], []
    for words in body:
        if not words[0].lower().startswith("x"):
            raise ValueError(f"{subcircuit}: {words[0]} is not a subcircuit instance")
        plain = [index for index, word in enumerate(words) if "=" not in word]
        block = words[plain[-1]]
        nodes = words[1:plain[-1]]
        if not nodes:
            raise ValueError(f"{subcircuit}: instance {words[0]} has no nodes")
        name = words[0]
        if supply in nodes:
            instances.append(Instance(name, block, f"{supply}_{name}"))
        nodes = [f"{supply}_{name}" if node == supply else "0" if node == ground else node
                 for node in nodes]
        lines.append(" ".join([name, *nodes, *words[plain[-1]:]]))
    if not instances:
        raise ValueError(f"{subcircuit}: no instance uses {supply}")
    return lines, instances


# ----------------------------------------------------------------------------
#  Averages over whole cycles
# ----------------------------------------------------------------------------

def window_average(time, wave, start, stop):
    """Mean of wave from start to stop, by the trapezoid rule, with both ends
    interpolated."""
    time, wave = measure._wave_pair(time, wave)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s lies outside the record "
                         f"({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, wave)], wave[inside],
                             [np.interp(stop, time, wave)]])
    return float(np.trapezoid(values, points) / (stop - start))


def whole_cycles(edges, settle, cycles):
    """(start, stop) of cycles whole cycles that follow the first settle."""
    edges = measure._edges(edges, "edges", 2)
    if settle < 0 or cycles < 1 or int(settle) != settle or int(cycles) != cycles:
        raise ValueError("settle and cycles must be whole counts, cycles at least 1")
    if edges.size < settle + cycles + 1:
        raise ValueError(f"{edges.size} edges, {settle + cycles + 1} needed")
    return float(edges[settle]), float(edges[settle + cycles])


def supply_power(time, current, vdd, window):
    """Power that a supply source delivers over a window, in W.

    ngspice gives a source's current into its positive terminal, so a
    source that feeds its load reads negative.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply voltage {vdd} is not positive")
    return -vdd * window_average(time, current, *window)


# ----------------------------------------------------------------------------
#  OpenSTA report_power
# ----------------------------------------------------------------------------

TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")


def report_total(text):
    """Total power in W from the report_power table of OpenSTA."""
    if re.search(r"^Error\b", text, re.MULTILINE):
        raise ValueError("the power report holds an error")
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.MULTILINE):
        raise ValueError("the power report has no table")
    found = [TOTAL.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ValueError(f"the power report has {len(found)} Total lines, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0].groups())
    except ValueError:
        raise ValueError(f"the Total line is not numeric: {found[0].group(0)}") from None
    parts = (internal, switching, leakage, total)
    if not all(math.isfinite(value) and value >= 0 for value in parts):
        raise ValueError(f"the Total line holds a negative or non-finite power: {found[0].group(0)}")
    if abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
        raise ValueError(f"the Total line's parts do not add up: {found[0].group(0)}")
    if total <= 0:
        raise ValueError("the power report's total is zero")
    return total
