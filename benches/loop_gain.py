#!/usr/bin/env python3
# ============================================================================
#  loop_gain.py  pump current times R1 at vmid
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import corner, loopgain, spice  # noqa: E402


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the model bench's own pump sweep, and the filter alone
    jobs = [spice.Job("pump", corner.pump_deck(header, netlist, vdd), ("fit_pump.txt",)),
            spice.Job("filter", loopgain.filter_deck(header, netlist, vdd),
                      ("filter_op.txt", "filter_ac.txt"))]
    results = spice.run_all(jobs)
    volts, source, sink = corner.read_pump(results["pump"], vdd)
    vmid, values = loopgain.read_filter(results["filter"])
    spice.report(loopgain.figures(vmid, vdd, volts, source, sink, values["r1"]))


if __name__ == "__main__":
    main()
