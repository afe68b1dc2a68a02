# ============================================================================
#  fingers.py  parallel transistor fingers merged into one device
# ============================================================================

"""Merge the single-finger transistors of an extracted netlist.

Magic writes every finger of a drawn transistor as a device of its own, so
the core's 40 transistors come out as some 560. Fingers on the same nets,
with the same model, length and finger width, become one device with the
summed width, finger count and junction areas. Capacitors, resistors and
every other line pass through unchanged.
"""

import re
import sys

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED      = ("w", "ad", "as", "pd", "ps")
PARAMETER   = re.compile(r"^([a-z_]\w*)=(\S+)$", re.IGNORECASE)
NUMBER      = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE       = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
               "meg": 1e6, "g": 1e9, "t": 1e12, None: 1.0}


# ----------------------------------------------------------------------------
#  One transistor line
# ----------------------------------------------------------------------------

def _transistor(line):
    """(name, [d, g, s, b], model, {parameter: text}) or None."""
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
    return words[0], words[1:5], words[5].lower(), parameters


def _si(text):
    match = NUMBER.match(text)
    if not match:
        return None
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def _number(parameters, key, name):
    value = _si(parameters[key])
    if value is None or not value >= 0:
        raise ValueError(f"{name}: {key}={parameters[key]!r} is not a size")
    return value


def _format(value):
    return f"{value:.6g}"


# ----------------------------------------------------------------------------
#  Merge
# ----------------------------------------------------------------------------

def merge(text):
    """The netlist with parallel fingers merged, and (before, after) counts."""
    lines = text.splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise ValueError("continuation lines are not read; write each device on one line")

    groups = {}
    order = []
    out = []
    before = 0
    for line in lines:
        device = _transistor(line)
        if device is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = device
        fingers = int(_number(parameters, "ng", name)) if "ng" in parameters else 1
        if fingers < 1:
            raise ValueError(f"{name}: ng={parameters['ng']!r}")
        finger_width = _number(parameters, "w", name) / fingers
        others = tuple(sorted((key, value) for key, value in parameters.items()
                              if key not in SUMMED + ("ng",)))
        key = (model, gate, bulk, frozenset((drain, source)), _format(finger_width), others)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "others": others, "ng": 0,
                           "sums": {field: 0.0 for field in SUMMED}, "given": set()}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["ng"] += fingers
        flipped = drain != group["nets"][0]
        for field in SUMMED:
            if field not in parameters:
                continue
            target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if flipped else field
            group["sums"][target] += _number(parameters, field, name)
            group["given"].add(target)

    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        group = groups[item]
        fields = [f"{field}={_format(group['sums'][field])}" for field in SUMMED
                  if field in group["given"]]
        fields += [f"{key}={value}" for key, value in group["others"]]
        result.append(" ".join([group["name"], *group["nets"], group["model"], *fields,
                                f"ng={group['ng']}"]))
    return "\n".join(result) + "\n", (before, len(order))


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m namlc.fingers EXTRACTED MERGED")
    with open(argv[1]) as handle:
        text = handle.read()
    merged, (before, after) = merge(text)
    if before == 0:
        raise SystemExit(f"{argv[1]}: no transistors found")
    with open(argv[2], "w") as handle:
        handle.write("* fingers merged by namlc.fingers from " + argv[1] + "\n" + merged)
    print(f"{argv[1]}: {before} transistors merged into {after}")


if __name__ == "__main__":
    main(sys.argv)
