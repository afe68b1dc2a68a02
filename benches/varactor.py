#!/usr/bin/env python3
# ============================================================================
#  varactor.py  varactor and bank unit figures of the core
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import netlist, osc, spice, varactor  # noqa: E402

FREQUENCY   = 7.5e9
WINDOW      = 3 / 16           # window ends from vmid, share of vdd
LEVELS      = ("low", "vmid", "high")
UNITS       = range(3)
BIAS_BAND   = 4
UNUSED      = ("ib_cp", "ib_div1", "ib_div2", "ib_c2c_fb", "ib_c2c_out", "ib_mux", "ib_win")
TRANSISTORS = ("sg13_lv_pmos", "sg13_lv_nmos")


# ----------------------------------------------------------------------------
#  Operating point of the core on its bias
# ----------------------------------------------------------------------------

def operating_point(header, cells, vdd):
    """(vmid, varactor gate bias, tank common mode) with hold low."""
    text = f"""varactor bias of the core on the bias block
.include {header}
.include {cells}

{osc.supply_and_bias(vdd, BIAS_BAND, UNUSED)}

vctrl  vctrl 0 {vdd / 2}
xcore  vctrl vmid band0 band1 band2 ib_vco tank_p tank_n vdd 0 vco_core
xcoil  tank_p tank_n 0 coil

.control
op
wrdata op.txt v(vmid) v(xcore.vbias) v(tank_p) v(tank_n)
quit
.endc
.end
"""
    _, vectors = spice.run("op", text, ["op.txt"]).data[0]
    if len(vectors) != 4:
        raise spice.SimulationError(f"op: {len(vectors)} vectors, expected 4")
    vmid, vbias, tank_p, tank_n = (float(vectors[k][-1]) for k in range(4))
    if not 0 < vbias < vmid < vdd:
        raise spice.SimulationError(f"op: vbias {vbias:.4f} V and vmid {vmid:.4f} V "
                                    "are out of order")
    return vmid, vbias, 0.5 * (tank_p + tank_n)


# ----------------------------------------------------------------------------
#  AC deck of the parts, each copy on its own nets
# ----------------------------------------------------------------------------

def ac_deck(header, cells, elements, levels, vbias, common, vdd):
    """Deck and names of every part's admittance.

    The device alone gives its own Y11 at the gate. Branches and bank units
    are driven across the tank and give one side's admittance to the
    virtual ground.
    """
    lines = [f"vbias  nbias 0 {vbias:.6f}"]
    lines += [f"vctl_{label} ctl_{label} 0 {level:.6f}" for label, level in levels.items()]
    probes = {}

    # varactor alone and its branches
    # Each is run on both forms of the kit's model. The core is drawn on the RF
    # form, whose non-quasi-static channel and gate resistance set Qv. The
    # quasi-static form has no channel resistance behind the gate, so its Qv
    # reads in the thousands, and it is kept for its capacitance.
    variants = {"": netlist.with_parameter(elements, TRANSISTORS, "rfmode", 0),
                "rf_": netlist.with_parameter(elements, TRANSISTORS, "rfmode", 1)}
    for variant, parts in variants.items():
        for label in levels:
            part_lines, part_probes = varactor.varactor_and_branch(
                parts, f"{variant}{label}", label, vbias, common)
            lines += part_lines
            probes.update(part_probes)

    # bank units, switch off with its nodes at vdd, and on
    for unit in UNITS:
        for state, (gate, nodes) in (("off", (0, vdd)), ("on", (vdd, 0))):
            tag = f"bank{unit}_{state}"
            sources, probes[tag] = varactor.tank_drive(tag, common)
            lines += sources
            lines += [f"vsw_{tag} sw_{tag} 0 {gate}", f"vbb_{tag} bb_{tag} 0 {nodes}"]
            lines += netlist.copy(varactor.bank_unit(elements, unit),
                                  {"tank_p": f"tp_{tag}", "tank_n": f"tn_{tag}",
                                   f"bank{unit}_p": f"bp_{tag}", f"bank{unit}_n": f"bn_{tag}",
                                   f"sw{unit}": f"sw_{tag}", f"bandb{unit}": f"bb_{tag}",
                                   "vss": "0"}, tag)

    names = [line.split()[0] for line in lines]
    if len(set(names)) != len(names):
        raise ValueError("two lines of the AC deck share a name")
    body = "\n".join(lines)
    text = f"""varactor and bank units at {FREQUENCY / 1e9:g} GHz
.include {header}

* parts of {varactor.CORE} as read from {cells}
{body}

{varactor.control(probes, FREQUENCY, "ac.txt")}
.end
"""
    return text, list(probes)


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(cells) as stream:
        _, elements = netlist.subcircuit(stream.read(), varactor.CORE)

    vmid, vbias, common = operating_point(header, cells, vdd)
    levels = dict(zip(LEVELS, (vmid - WINDOW * vdd, vmid, vmid + WINDOW * vdd)))
    text, names = ac_deck(header, cells, elements, levels, vbias, common, vdd)
    spice.run("ac", text, ["ac.txt"])
    admittances = varactor.read_admittances(os.path.join(spice.run_folder(), "ac.txt"), names,
                                            FREQUENCY)
    parts = {}
    for name, admittance in admittances.items():
        try:
            parts[name] = varactor.series(admittance, FREQUENCY)
        except ValueError as failure:
            raise spice.SimulationError(f"ac: {name}: {failure}") from None

    figures = {"vmid_v": vmid, "vbias_v": vbias,
               "vctrl_low_v": levels["low"], "vctrl_high_v": levels["high"]}
    for variant in ("", "rf_"):
        for part, suffix in (("device", ""), ("branch", "_branch")):
            for label in LEVELS:
                capacitance, quality = parts[f"{part}_{variant}{label}"]
                figures[f"cv{suffix}_{variant}{label}_ff"] = capacitance * 1e15
                figures[f"qv{suffix}_{variant}{label}"] = quality
    for unit in UNITS:
        for state in ("off", "on"):
            capacitance, quality = parts[f"bank{unit}_{state}"]
            figures[f"ca{unit}_{state}_ff"] = capacitance * 1e15
            figures[f"qa{unit}_{state}"] = quality
    figures["qa_on_min"] = min(figures[f"qa{unit}_on"] for unit in UNITS)
    figures["qv_branch_rf_min"] = min(figures[f"qv_branch_rf_{label}"] for label in LEVELS)
    spice.report(figures)


if __name__ == "__main__":
    try:
        if sys.argv[1:]:
            raise ValueError(f"unknown arguments {sys.argv[1:]}")
        main()
    except (spice.SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"varactor: {failure}", file=sys.stderr)
        sys.exit(1)
