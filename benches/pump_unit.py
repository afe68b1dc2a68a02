#!/usr/bin/env python3
# ============================================================================
#  pump_unit.py  up and down currents of the pump alone
# ============================================================================

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import pumpfig, spice  # noqa: E402

HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))

IREF   = 10e-6
TRIM   = 0b011          # reset trim
STEP_V = 0.005

# The control window is vmid +- 0.225 V, 0.345 to 0.795 V at 1.14 V. The
# sweep covers that window and the fixed 0.345 to 0.795 V alike.
HALF_WINDOW = 0.225
LOW_V       = 0.345
HIGH_V      = 0.795


class BenchFailure(Exception):
    pass


def window():
    return min(LOW_V, VDD / 2 - HALF_WINDOW), max(HIGH_V, VDD / 2 + HALF_WINDOW)


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def deck():
    """One pump with static switch inputs, cp_out held by a swept source:
    first sourcing, then sinking. One instance serves both, so both
    currents come from the same mismatch sample."""
    low, high = window()
    trim = [VDD if TRIM >> bit & 1 else 0 for bit in range(3)]
    sweep = f"dc vout {low:.4f} {high + STEP_V / 2:.4f} {STEP_V}"
    return f"""pump up and down currents over the control window
.include {HEADER}
.include {NETLIST}

vdd   vdd   0 {VDD}
vup   up    0 {VDD}
vupb  upb   0 0
vdn   dn    0 0
vdnb  dnb   0 {VDD}
vt0   trim0 0 {trim[0]}
vt1   trim1 0 {trim[1]}
vt2   trim2 0 {trim[2]}
ven   en    0 {VDD}
iref  vdd   ib_cp {IREF}
vout  out   0 {VDD / 2}
xcp   up upb dn dnb trim0 trim1 trim2 en ib_cp out vdd 0 chargepump

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweep}
wrdata up.txt i(vout)
alter vup dc=0
alter vupb dc={VDD}
alter vdn dc={VDD}
alter vdnb dc=0
{sweep}
wrdata down.txt i(vout)
quit
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def main():
    if not (HEADER and NETLIST) or math.isnan(VDD):
        raise BenchFailure("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    (control, up), (control_down, down) = spice.simulate("currents", deck(), ["up.txt", "down.txt"])
    if control.size != control_down.size or (control != control_down).any():
        raise BenchFailure("the two sweeps differ")
    low, high = window()
    if abs(control[0] - low) > 1e-6 or abs(control[-1] - high) > STEP_V / 2:
        raise BenchFailure("the sweep does not span the window")

    # current into vout's positive node: out of a sourcing pump, negative when it sinks
    source = up["i(vout)"]
    sink = -down["i(vout)"]
    mismatch, where, icp = pumpfig.current_mismatch(control, source, sink, VDD / 2)
    middle = int(abs(control - VDD / 2).argmin())
    spice.report({
        "window_low_v": control[0],
        "window_high_v": control[-1],
        "iup_low_ua": source[0] * 1e6,
        "iup_mid_ua": source[middle] * 1e6,
        "iup_high_ua": source[-1] * 1e6,
        "idn_low_ua": sink[0] * 1e6,
        "idn_mid_ua": sink[middle] * 1e6,
        "idn_high_ua": sink[-1] * 1e6,
        "icp_ua": icp * 1e6,
        "mismatch_pct": mismatch,
        "mismatch_at_v": where,
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, spice.SimulationError, ValueError) as error:
        print(f"pump_unit: {error}", file=sys.stderr)
        sys.exit(1)
