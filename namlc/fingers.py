# ============================================================================
#  fingers.py  equal transistor fingers merged into one instance
# ============================================================================

"""Merge the equal single-finger transistors of an extracted netlist.

Magic writes every finger of a drawn transistor as a device of its own, so
the core's 40 transistors come out as some 560. Fingers on the same nets
with exactly the same parameters become one instance with m set to their
count, which the kit's models multiply exactly. Fingers are not summed into
one wider device with ng, because the models then give different junction
and fringe capacitance (65 fF less on the core's tank at tt). Capacitors,
resistors and every other line pass through unchanged.
"""

import re
import sys

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAP        = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
PARAMETER   = re.compile(r"^([a-z_]\w*)=(\S+)$", re.IGNORECASE)
COUNT       = re.compile(r"^[1-9]\d*$")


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
        key = (model, nets, tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = [name, 0]
            out.append(key)
        groups[key][1] += count

    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        model, nets, parameters = item
        name, count = groups[item]
        fields = [f"{key}={value}" for key, value in parameters]
        result.append(" ".join([name, *nets, model, *fields, f"m={count}"]))
    return "\n".join(result) + "\n", (before, len(groups))


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m namlc.fingers EXTRACTED MERGED")
    with open(argv[1]) as handle:
        text = handle.read()
    merged, (before, after) = merge(text)
    if before == 0:
        raise SystemExit(f"{argv[1]}: no transistors found")
    with open(argv[2], "w") as handle:
        handle.write(f"* equal fingers merged by namlc.fingers from {argv[1]}\n" + merged)
    print(f"{argv[1]}: {before} transistors merged into {after}")


if __name__ == "__main__":
    main(sys.argv)
