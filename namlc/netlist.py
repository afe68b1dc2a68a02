# ============================================================================
#  netlist.py  elements of a flat subcircuit, found by their nets
# ============================================================================

import dataclasses
import re

# Pins of the kit's devices. A subcircuit instance of any other model is read
# with the pins written before its first parameter.
PINS = {
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "rppd":         3,
    "cap_cmim":     2,
}

# pairs of pins that may be written either way round
SWAPPED = {
    "sg13_lv_nmos": (0, 2),
    "sg13_lv_pmos": (0, 2),
    "rppd":         (0, 1),
    "cap_cmim":     (0, 1),
}

CAPACITORS = ("cap_cmim",)
PLAIN      = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}
COMMENT    = re.compile(r"(^|\s)[$;].*$")
EQUALS     = re.compile(r"\s*=\s*")


@dataclasses.dataclass(frozen=True)
class Element:
    name:  str
    nets:  tuple
    model: str
    tail:  tuple

    @property
    def capacitor(self):
        return self.name[0] == "c" or self.model in CAPACITORS

    def line(self, name, nets):
        if name[0] != self.name[0]:
            raise ValueError(f"{self.name}: a copy must keep the element letter, not {name}")
        return " ".join([name, *nets, *self.tail])


# ----------------------------------------------------------------------------
#  Reading
# ----------------------------------------------------------------------------

def _lines(text):
    """Logical lines in lower case, comments dropped and continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = EQUALS.sub("=", COMMENT.sub("", raw)).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def element(line):
    """One element line as an Element; a line that cannot be read raises."""
    words = line.split()
    name, letter = words[0], words[0][0]
    if letter == "x":
        first = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if first < 3:
            raise ValueError(f"{name}: no pins or no model in '{line}'")
        model = words[first - 1]
        nets = tuple(words[1:first - 1])
        if model in PINS and len(nets) != PINS[model]:
            raise ValueError(f"{name}: {len(nets)} pins on {model}, expected {PINS[model]}")
        return Element(name, nets, model, tuple(words[first - 1:]))
    if letter in PLAIN:
        count = PLAIN[letter]
        if len(words) < count + 2 or "=" in words[count + 1]:
            raise ValueError(f"{name}: too few words in '{line}'")
        return Element(name, tuple(words[1:count + 1]), words[count + 1],
                       tuple(words[count + 1:]))
    raise ValueError(f"{name}: element '{letter}' is not expected in a block")


def subcircuit(text, name):
    """(ports, elements) of the one flat definition of subcircuit name."""
    name = name.lower()
    found = []
    inside = None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if inside is not None:
                raise ValueError(f"{inside[0]}: nested subcircuit {words[1:2]}")
            inside = (words[1] if len(words) > 1 else "", words[2:], [])
        elif words[0] == ".ends":
            if inside is None:
                raise ValueError(".ends outside a subcircuit")
            if inside[0] == name:
                found.append(inside)
            inside = None
        elif inside is not None and inside[0] == name and not words[0].startswith("."):
            inside[2].append(element(line))
    if inside is not None:
        raise ValueError(f"{inside[0]}: no .ends")
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of subcircuit {name}, expected one")
    ports, elements = tuple(found[0][1]), found[0][2]
    if not elements:
        raise ValueError(f"{name}: no elements")
    names = [item.name for item in elements]
    if len(set(names)) != len(names):
        raise ValueError(f"{name}: two elements share a name")
    return ports, elements


# ----------------------------------------------------------------------------
#  Selection
# ----------------------------------------------------------------------------

def _fits(nets, pattern):
    return len(nets) == len(pattern) and all(want is None or net == want
                                             for net, want in zip(nets, pattern))


def find(elements, model, pattern, what):
    """Every element of model whose nets fit pattern (None fits any net).

    Each finger or part of a device may be its own instance, so all that fit
    are returned. None at all raises, naming what was looked for.
    """
    pattern = tuple(None if net is None else net.lower() for net in pattern)
    swap = SWAPPED.get(model)
    found = []
    for item in elements:
        if item.model != model:
            continue
        nets = item.nets
        turned = nets
        if swap:
            turned = list(nets)
            turned[swap[0]], turned[swap[1]] = turned[swap[1]], turned[swap[0]]
        if _fits(nets, pattern) or _fits(tuple(turned), pattern):
            found.append(item)
    if not found:
        shown = " ".join(net or "*" for net in pattern)
        raise ValueError(f"no {what} ({model} on {shown}) in the netlist")
    return found


def touching(elements, nets):
    """Every element with a pin on one of nets."""
    nets = {net.lower() for net in nets}
    found = [item for item in elements if nets & set(item.nets)]
    if not found:
        raise ValueError(f"nothing is connected to {' '.join(sorted(nets))}")
    return found


def with_parameter(elements, models, key, value):
    """Elements of models with parameter key set to value, the rest as they are."""
    key = key.lower()
    changed = []
    for item in elements:
        if item.model in models:
            kept = [word for word in item.tail[1:] if word.split("=")[0] != key]
            item = dataclasses.replace(item, tail=(item.tail[0], *kept, f"{key}={value}"))
        changed.append(item)
    return changed


# ----------------------------------------------------------------------------
#  Copies
# ----------------------------------------------------------------------------

def copy(elements, nets, tag):
    """Lines of elements renamed with tag and their nets mapped by nets.

    A capacitor's pin on a net outside the map goes to ground, which is where
    the extraction's coupling to other parts of the block is left. Any other
    element on such a net raises, because its bias would be unknown.
    """
    nets = {key.lower(): value for key, value in nets.items()}
    lines = []
    for item in elements:
        mapped = []
        for net in item.nets:
            if net in nets:
                mapped.append(nets[net])
            elif item.capacitor:
                mapped.append("0")
            else:
                raise ValueError(f"{item.name}: net {net} has no bias in the bench")
        lines.append(item.line(f"{item.name}_{tag}", mapped))
    return lines
