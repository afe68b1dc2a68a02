#!/usr/bin/env python3
# ============================================================================
#  varactor_nmos_study.py  grounded-bulk NMOS varactor with its replica
# ============================================================================

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import spice, varactor  # noqa: E402

FREQUENCY = 7.5e9
WINDOW    = 3 / 16
FINGER    = (1.0, 0.18)            # w, l of one finger (um)
FINGERS   = 80                     # each side
REPLICA_A = 2.5e-6 
FORMS     = {"qs": "", "rf": " rfmode=1", "rfx": " rfmode=1 pre_layout=0"}


def main():
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vmid = vdd / 2
    levels = {"low": vmid - WINDOW * vdd, "vmid": vmid, "high": vmid + WINDOW * vdd}
    width, length = FINGER

    # replica diode from vbias down to vmid, fed from vdd
    lines = [f"vmid vmid 0 {vmid:.6f}", f"vsup vdd 0 {vdd:.6f}", f"irep vdd vbias {REPLICA_A:g}",
             f"xmr vbias vbias vmid 0 sg13_lv_nmos w={width:g}u l={length:g}u ng=1",
             "ebias nbias 0 vbias 0 1"]
    probes = {}
    for form, extra in FORMS.items():
        for label, level in levels.items():
            tag = f"{form}_{label}"
            lines += [f"vctl_{tag} ctl_{tag} 0 {level:.6f}",
                      f"vg_{tag} g_{tag} nbias dc 0 ac 1",
                      f"xmv_{tag} ctl_{tag} g_{tag} ctl_{tag} 0 sg13_lv_nmos w={width:g}u "
                      f"l={length:g}u ng=1 m={FINGERS}{extra}"]
            probes[tag] = f"-i(vg_{tag})"
    body = "\n".join(lines)
    deck = f"""grounded-bulk NMOS varactor at {FREQUENCY / 1e9:g} GHz
.include {header}

{body}

{varactor.control(probes, FREQUENCY, "ac.txt")}
.end
"""
    spice.run("ac", deck, ["ac.txt"])
    admittances = varactor.read_admittances(os.path.join(spice.run_folder(), "ac.txt"),
                                            list(probes), FREQUENCY)
    _, vectors = spice.run("op", deck.replace(varactor.control(probes, FREQUENCY, "ac.txt"),
                                               ".control\nop\nwrdata op.txt v(vbias)\nquit\n.endc"),
                           ["op.txt"]).data[0]
    figures = {"vmid_v": vmid, "vbias_v": float(vectors[0][-1])}
    for tag, admittance in admittances.items():
        capacitance, quality = varactor.series(admittance, FREQUENCY)
        figures[f"device_{tag}_cv_ff"] = capacitance * 1e15
        figures[f"device_{tag}_q"] = quality
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"varactor_nmos_study: {failure}", file=sys.stderr)
        sys.exit(1)
