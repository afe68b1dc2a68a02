#!/usr/bin/env python3
# ============================================================================
#  varactor_study.py  candidate varactors on the kit's RF model
# ============================================================================

import argparse
import importlib.util
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import netlist, spice, varactor  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
_spec = importlib.util.spec_from_file_location("varactor_bench", os.path.join(HERE, "varactor.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

FREQUENCY = bench.FREQUENCY
WINDOW    = bench.WINDOW
SWEEP     = range(-8, 9)           # vctrl steps of vdd/32 about vmid
FORMS     = ("qs", "rf", "rfx")    # quasi-static, RF as written, RF finger by finger
MODEL     = "sg13_lv_pmos"


# ----------------------------------------------------------------------------
#  Candidate in the core
# ----------------------------------------------------------------------------

def varactor_lines(side, groups):
    """Instance lines of one side's varactor: groups of (count, w, l, ng).

    The core repeats an instance count times. Here one instance carries
    m=count, which the kit's model takes as that many in parallel and which
    keeps a deck of hundreds of instances fast.
    """
    lines = []
    for index, (count, width, length, fingers) in enumerate(groups):
        lines.append(f"xmv_{side}_{index} vctrl gate_{side} vctrl vctrl {MODEL} "
                     f"w={width:g}u l={length:g}u ng={fingers} m={count}")
    return lines


def with_candidate(text, groups, replica, coupling):
    """Cells text with the core's varactors, replica and coupling caps replaced."""
    out = []
    inside = False
    placed = replaced = False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == varactor.CORE:
            inside = True
        elif head == ".ends":
            inside = False
        if inside and head in ("xmv_p", "xmv_n"):
            if not placed:
                out += varactor_lines("p", groups) + varactor_lines("n", groups)
                placed = True
            continue
        # every device of the replica stack gives way to the one candidate
        if inside and re.fullmatch(r"xmr\d*", head):
            if not replaced:
                width, length = replica
                out.append(f"xmr vbias vbias vmid vmid {MODEL} w={width:g}u l={length:g}u ng=1")
                replaced = True
            continue
        if inside and head in ("xcc_p", "xcc_n") and coupling:
            side = head[-1]
            out.append(f"{head} tank_{side} gate_{side} cap_cmim w={coupling[0]:g}u "
                       f"l={coupling[1]:g}u")
            continue
        out.append(line)
    if not placed:
        raise ValueError("no varactor lines in the core")
    if not replaced:
        raise ValueError("no replica lines in the core")
    return "\n".join(out) + "\n"


def finger_by_finger(elements):
    """Each varactor finger its own ng=1 instance with pre_layout=0 and rfmode=1,
    as the extracted netlist writes a drawn device."""
    out = []
    for item in elements:
        if item.model != MODEL or not item.name.startswith("xmv_"):
            out.append(item)
            continue
        values = dict(word.split("=", 1) for word in item.tail[1:])
        fingers = int(values.get("ng", "1"))
        width = float(re.sub("u$", "", values["w"])) / fingers
        count = fingers * int(values.get("m", "1"))
        tail = (MODEL, f"w={width:g}u", f"l={values['l']}", "ng=1", f"m={count}",
                "pre_layout=0", "rfmode=1")
        out.append(netlist.Element(f"{item.name}f", item.nets, MODEL, tail))
    return out


# ----------------------------------------------------------------------------
#  AC deck
# ----------------------------------------------------------------------------

def ac_deck(header, elements, levels, vbias, common, window):
    variants = {"qs": elements,
                "rf": netlist.with_parameter(elements, (MODEL,), "rfmode", 1),
                "rfx": finger_by_finger(elements)}
    lines = [f"vbias  nbias 0 {vbias:.6f}"]
    lines += [f"vctl_{label} ctl_{label} 0 {level:.6f}" for label, level in levels.items()]
    probes = {}
    for form, parts in variants.items():
        labels = levels if form != "rfx" else window
        for label in labels:
            part_lines, part_probes = varactor.varactor_and_branch(
                parts, f"{form}_{label}", label, vbias, common)
            lines += part_lines
            probes.update(part_probes)
    body = "\n".join(lines)
    return f"""candidate varactor at {FREQUENCY / 1e9:g} GHz
.include {header}

{body}

{varactor.control(probes, FREQUENCY, "ac.txt")}
.end
""", list(probes)


def centre(levels, capacitance):
    """vctrl where the branch capacitance crosses the middle of its swept range."""
    pairs = sorted((levels[label], capacitance[label]) for label in capacitance)
    middle = 0.5 * (pairs[0][1] + pairs[-1][1])
    for (v0, c0), (v1, c1) in zip(pairs, pairs[1:]):
        if (c0 - middle) * (c1 - middle) <= 0 and c1 != c0:
            return v0 + (middle - c0) * (v1 - v0) / (c1 - c0)
    raise ValueError("branch capacitance never crosses its middle")


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def group(text):
    count, width, length, fingers = text.split(",")
    return int(count), float(width), float(length), int(fingers)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--varactor", type=group, action="append", required=True,
                        help="count,w_um,l_um,ng of one side's instances")
    parser.add_argument("--replica", required=True, help="w_um,l_um of xmr")
    parser.add_argument("--coupling", help="w_um,l_um of xcc")
    arguments = parser.parse_args()
    replica = tuple(float(x) for x in arguments.replica.split(","))
    coupling = tuple(float(x) for x in arguments.coupling.split(",")) if arguments.coupling else None

    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(cells) as stream:
        text = with_candidate(stream.read(), arguments.varactor, replica, coupling)
    path = os.path.join(spice.run_folder(), "candidate.spice")
    with open(path, "w") as stream:
        stream.write(text)
    _, elements = netlist.subcircuit(text, varactor.CORE)

    vmid, vbias, common = bench.operating_point(header, path, vdd)
    levels = {f"s{k + 8:02d}": vmid + k * vdd / 32 for k in SWEEP}
    window = {"low": vmid - WINDOW * vdd, "vmid": vmid, "high": vmid + WINDOW * vdd}
    levels.update(window)
    deck, names = ac_deck(header, elements, levels, vbias, common, window)
    spice.run("ac", deck, ["ac.txt"])
    admittances = varactor.read_admittances(os.path.join(spice.run_folder(), "ac.txt"), names,
                                            FREQUENCY)
    parts = {name: varactor.series(value, FREQUENCY) for name, value in admittances.items()}

    figures = {"vmid_v": vmid, "vbias_v": vbias}
    for form in FORMS:
        for part in ("device", "branch"):
            for label in window:
                capacitance, quality = parts[f"{part}_{form}_{label}"]
                figures[f"{part}_{form}_{label}_cv_ff"] = capacitance * 1e15
                figures[f"{part}_{form}_{label}_q"] = quality
    for form in ("qs", "rf"):
        swept = {label: parts[f"branch_{form}_{label}"][0] for label in levels
                 if label.startswith("s")}
        figures[f"branch_{form}_centre_mv"] = 1e3 * (centre(levels, swept) - vmid)
    for form in ("qs", "rf"):
        for part in ("device", "branch"):
            for label in sorted(label for label in levels if label.startswith("s")):
                capacitance, quality = parts[f"{part}_{form}_{label}"]
                figures[f"{part}_{form}_{label}_cv_ff"] = capacitance * 1e15
                figures[f"{part}_{form}_{label}_q"] = quality
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"varactor_study: {failure}", file=sys.stderr)
        sys.exit(1)
