# ============================================================================
#  fingers.py  equal transistor fingers merged into one instance
# ============================================================================

"""Merge the equal single-finger transistors of an extracted netlist.

Magic writes every finger of a drawn transistor as a device of its own, so
the core's 40 transistors come out as some 600. Fingers on the same nets
with the same parameters become one instance with m set to their count,
which the kit's models multiply exactly. The fingers at the end of a row
differ only in their junction areas and perimeters, in which the junction
model is linear, so they join their row with the mean geometry of the
group, which keeps its sums. A zero there asks the kit to compute its own
value, so fingers with a zero join only fingers with zeros in the same
places. Fingers are not summed into one wider device with ng, because the
models then give different junction and fringe capacitance (65 fF less on
the core's tank at tt).

Magic also leaves the body of every rppd as a node that only capacitors
reach, which signoff ties to ground through 1e15 Ohm. Given the layout's
table of bodies, each body's capacitors are split equally onto the two nets
of its resistor and the tie is dropped. Every other line passes through
unchanged.

With --quasi-static, a merged netlist is copied with every rfmode=1 set to
rfmode=0, the kit's quasi-static form of the same devices.
"""

import re
import sys

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAP        = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
GEOMETRY    = ("ad", "as", "pd", "ps")
UNIT        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PARAMETER   = re.compile(r"^([a-z_]\w*)=(\S+)$", re.IGNORECASE)
COUNT       = re.compile(r"^[1-9]\d*$")
RFMODE      = re.compile(r"(?<!\S)(rfmode\s*=\s*)(\S+)", re.IGNORECASE)


# ----------------------------------------------------------------------------
#  One transistor line
# ----------------------------------------------------------------------------

def _transistor(line):
    """(name, (d, g, s, b), model, {parameter: text}) or None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or words[5].lower() not in TRANSISTORS:
        return None
    parameters = {}
    for word in words[6:]:
        match = PARAMETER.match(word)
        if not match:
            raise ValueError(f"{words[0]}: cannot read {word!r}")
        key = match.group(1).lower()
        if key in parameters:
            raise ValueError(f"{words[0]}: {key} given twice")
        parameters[key] = match.group(2)
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"{words[0]}: no {key}")
    if "m" in parameters and not COUNT.match(parameters["m"]):
        raise ValueError(f"{words[0]}: m={parameters['m']!r} is not a count")
    return words[0], tuple(words[1:5]), words[5].lower(), parameters


def _canonical(nets, parameters):
    """Drain and source in name order, their junction figures swapped with
    them, since the kit's transistors are symmetric."""
    drain, gate, source, bulk = nets
    if drain <= source:
        return nets, parameters
    swapped = {SWAP.get(key, key): value for key, value in parameters.items()}
    return (source, gate, drain, bulk), swapped


# ----------------------------------------------------------------------------
#  Resistor bodies
# ----------------------------------------------------------------------------

def body_node(x, y):
    """Name that signoff gives a net by the lower left corner of its first
    shape, such as net_22_5_n66_2 at (22.5, -66.2)."""
    def word(value):
        return f"{round(value, 3):.9g}".replace("-", "n").replace(".", "_")
    return f"net_{word(x)}_{word(y)}"


def read_bodies(text):
    """{body node: (net, net)} from lines of x, y (um) and the two nets."""
    bodies = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise ValueError(f"body table line {number}: expected x y net net, got {line!r}")
        try:
            x, y = float(words[0]), float(words[1])
        except ValueError:
            raise ValueError(f"body table line {number}: cannot read {line!r}") from None
        bodies[body_node(x, y)] = (words[2], words[3])
    if not bodies:
        raise ValueError("the body table is empty")
    return bodies


def _farads(words):
    try:
        return float(words[3])
    except (IndexError, ValueError):
        raise ValueError(f"{words[0]}: cannot read the value of {' '.join(words)!r}") from None


def fold_bodies(text, bodies):
    """The netlist with each body's capacitors split onto its resistor's
    nets and its ground tie dropped, and the number of bodies folded."""
    lines = text.splitlines()
    rows = [line.split() for line in lines]
    resistors = {frozenset(words[1:3]) for words in rows
                 if len(words) > 4 and words[0][0] in "xX" and words[4].lower() == "rppd"}
    seen = set()
    out = []
    for line, words in zip(lines, rows):
        touched = [node for node in words[1:3] if node in bodies]
        if not touched:
            out.append(line)
            continue
        seen.update(touched)
        if words[0][0] in "rR" and words[2] == "0" and len(touched) == 1:
            continue
        if words[0][0] not in "cC" or len(words) != 4:
            raise ValueError(f"{words[0]}: a resistor body should meet only capacitors, not {line!r}")
        ends = [bodies.get(node, (node,)) for node in words[1:3]]
        share = _farads(words) / (len(ends[0]) * len(ends[1]))
        parts = [(a, b) for a in ends[0] for b in ends[1] if a != b]
        for index, (a, b) in enumerate(parts):
            out.append(f"{words[0]}{'abcd'[index]} {a} {b} {share:.6g}")

    for node, nets in bodies.items():
        if node not in seen:
            raise ValueError(f"no node {node} in the netlist: the body table does not fit this extraction")
        if frozenset(nets) not in resistors:
            raise ValueError(f"{node}: no rppd between {nets[0]} and {nets[1]}")
    return "\n".join(out) + "\n", len(seen)


# ----------------------------------------------------------------------------
#  Merge
# ----------------------------------------------------------------------------

def merge(text):
    """The netlist with equal fingers merged, and (before, after) counts."""
    lines = text.splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise ValueError("continuation lines are not read; write each device on one line")

    groups = {}
    out = []
    before = 0
    for line in lines:
        device = _transistor(line)
        if device is None:
            out.append(line)
            continue
        before += 1
        name, nets, model, parameters = device
        nets, parameters = _canonical(nets, parameters)
        count = int(parameters.pop("m", "1"))
        geometry = {key: _metres(name, key, parameters.pop(key))
                    for key in GEOMETRY if key in parameters}
        zeros = tuple(sorted(key for key, value in geometry.items() if value == 0))
        key = (model, nets, tuple(sorted(parameters.items())), tuple(sorted(geometry)), zeros)
        if key not in groups:
            groups[key] = [name, 0, dict.fromkeys(geometry, 0.0)]
            out.append(key)
        group = groups[key]
        group[1] += count
        for field, value in geometry.items():
            group[2][field] += count * value

    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        model, nets, parameters, _, _ = item
        name, count, sums = groups[item]
        fields = [f"{key}={value}" for key, value in parameters]
        fields += [f"{key}={sums[key] / count:.6g}" for key in GEOMETRY if key in sums]
        result.append(" ".join([name, *nets, model, *fields, f"m={count}"]))
    return "\n".join(result) + "\n", (before, len(groups))


def _metres(name, key, text):
    """A junction area or perimeter in SI units."""
    scale = UNIT.get(text[-1:].lower(), 1.0)
    digits = text[:-1] if text[-1:].lower() in UNIT else text
    try:
        value = float(digits) * scale
    except ValueError:
        raise ValueError(f"{name}: cannot read {key}={text}") from None
    if value < 0:
        raise ValueError(f"{name}: {key}={text} is negative")
    return value


# ----------------------------------------------------------------------------
#  Quasi-static copy
# ----------------------------------------------------------------------------

def quasi_static(text):
    """The netlist with every rfmode=1 set to rfmode=0, and the number set.

    A netlist with none raises, because a copy that changed nothing would
    pass for the quasi-static form. Any other value of rfmode raises too.
    """
    out = []
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("*"):
            out.append(line)
            continue
        values = [match.group(2) for match in RFMODE.finditer(line)]
        for value in values:
            if value not in ("0", "1"):
                raise ValueError(f"line {number}: cannot read rfmode={value}")
        count += values.count("1")
        out.append(RFMODE.sub(lambda match: match.group(1) + "0", line))
    if count == 0:
        raise ValueError("no rfmode=1 in the netlist")
    return "\n".join(out) + "\n", count


def quiet_load(text, cell="vco_core"):
    """The netlist with the cell's rfmode=1 transistors set to rfmode=0,
    except those whose drain, source and bulk all lie on the cell's first
    port (the varactors on vctrl), and the number set.

    A cell held with its tank ends tied carries no RF signal, and only the
    varactors load the control node. A netlist without the cell raises, and
    so does a continuation line or an unread rfmode inside it.
    """
    out = []
    count = 0
    port = None
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("$")[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 2 and words[1].lower() == cell.lower():
            port = words[2]
            found = True
        elif head == ".ends":
            port = None
        if port is None or not words or head.startswith(("*", ".")):
            out.append(line)
            continue
        if head.startswith("+"):
            raise ValueError(f"line {number}: continuation lines in {cell} are not read")
        values = [match.group(2) for match in RFMODE.finditer(line.split("$")[0])]
        for value in values:
            if value not in ("0", "1"):
                raise ValueError(f"line {number}: cannot read rfmode={value}")
        drain, _, source, bulk = (words[1:5] + [None] * 4)[:4]
        if "1" in values and not drain == source == bulk == port:
            code, mark, comment = line.partition("$")
            line = RFMODE.sub(lambda match: match.group(1) + "0", code) + mark + comment
            count += 1
        out.append(line)
    if not found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return "\n".join(out) + "\n", count


def main_quasi_static(source, target):
    with open(source) as handle:
        text = handle.read()
    try:
        copied, count = quasi_static(text)
    except ValueError as error:
        raise SystemExit(f"{source}: {error}") from None
    with open(target, "w") as handle:
        handle.write(f"* rfmode=1 set to rfmode=0 by namlc.fingers from {source}\n" + copied)
    print(f"{source}: rfmode=1 set to rfmode=0 on {count} devices")


def main(argv):
    if len(argv) == 4 and argv[1] == "--quasi-static":
        main_quasi_static(argv[2], argv[3])
        return
    if len(argv) not in (3, 4):
        raise SystemExit("usage: python3 -m namlc.fingers EXTRACTED MERGED [BODIES]\n"
                         "       python3 -m namlc.fingers --quasi-static MERGED COPY")
    with open(argv[1]) as handle:
        text = handle.read()
    if len(argv) == 4:
        with open(argv[3]) as handle:
            text, folded = fold_bodies(text, read_bodies(handle.read()))
        print(f"{argv[1]}: {folded} resistor bodies folded onto their nets")
    merged, (before, after) = merge(text)
    if before == 0:
        raise SystemExit(f"{argv[1]}: no transistors found")
    with open(argv[2], "w") as handle:
        handle.write(f"* equal fingers merged by namlc.fingers from {argv[1]}\n" + merged)
    print(f"{argv[1]}: {before} transistors merged into {after}")


if __name__ == "__main__":
    main(sys.argv)
