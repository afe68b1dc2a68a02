#!/usr/bin/env python3
# ============================================================================
#  cml2cmos.py  CML to CMOS converter testbench
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
#  Settings
# ----------------------------------------------------------------------------

HEADER      = os.environ["SIGNOFF_HEADER"]
NETLIST     = os.environ["SIGNOFF_NETLIST"]

TANK_GHZ    = 8.4                      # gives 4.2 GHz and 2.1 GHz taps
TANK_SWING  = 0.6                      # V peak per side
CYCLES      = 96
STEPS       = 50
SETTLE      = 0.4                      # share of the run left out of every figure

DECK = """\
cml2cmos testbench
* ============================================================================
*  cml2cmos deck, written by benches/cml2cmos.py
* ============================================================================
.include {header}
.include {netlist}

* supplies
vdd    vdd    0 {{vdd}}
vddf   vddf   0 {{vdd}}
vddo   vddo   0 {{vdd}}
vddb   vddb   0 {{vdd}}

* oscillator tank through the source resistance
vsp    sp     0 dc {{vdd/2}} sin({{vdd/2}} {amplitude} {frequency} 0 0 0)
vsn    sn     0 dc {{vdd/2}} sin({{vdd/2}} {amplitude} {frequency} 0 0 180)
rsp    sp     tank_p 50
rsn    sn     tank_n 50

* bias block, unused outputs into their users' diodes
xbias  0 ib_cp ib_vco ib1 ib2 ibfb ibob ib_mux ib_win vmid vwin_hi vwin_lo vddb 0 bias
xdcp   ib_cp  ib_cp  0 0 sg13_lv_nmos w=1u l=0.26u
xdvco  ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=0.26u
xdwin  ib_win ib_win 0 0 sg13_lv_nmos w=1u l=0.26u
xdmux  ib_mux ib_mux 0 0 sg13_lv_nmos w=1u l=0.26u
vif    ibfb   ibf    0
vio    ibob   ibo    0

* divider chain as the clock source
x1     tank_p tank_n ib1 div2_p div2_n vdd 0 cml_div2 scale=1
x2     div2_p div2_n ib2 div4_p div4_n vdd 0 cml_div2 scale=0.67

* feedback converter into a TSPC clock input, output converter into the post-divider
xfb    div4_p div4_n ibf ck_fb vddf 0 cml2cmos
xout   div2_p div2_n ibo ck_out vddo 0 cml2cmos
cfb    ck_fb  0 6f
cout   ck_out 0 10f

.ic v(x1.m_p)={{vdd}} v(x1.m_n)={{vdd-0.3}} v(x2.m_p)={{vdd}} v(x2.m_n)={{vdd-0.3}}
.option method=trap
.tran {step} {stop} 0 {step}
.control
run
wrdata {data} v(div4_p) v(div4_n) v(div2_p) v(div2_n) v(ck_fb) v(ck_out) i(vddf) i(vddo) i(vif) i(vio) v(xfb.amp) v(xout.amp)
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Figures of one converter
# ----------------------------------------------------------------------------

def converter(time, clock, output, supply, amplifier, reference, vdd):
    edges_in = measure.crossings(time, clock, 0.0)
    if edges_in.size < 4:
        raise RuntimeError("converter input has too few edges")

    # whole input cycles only, so the duty cycle is not biased by the ends
    window = (time >= edges_in[0]) & (time <= edges_in[-1])
    duty = float(np.mean(output[window] > vdd / 2))

    edges_out = measure.crossings(time, output, vdd / 2)
    edges_out = edges_out[(edges_out >= edges_in[0]) & (edges_out < edges_in[-1])]
    if edges_out.size == 0:
        every_cycle = 0
    else:
        counts = measure.cycle_counts(edges_out, edges_in)
        every_cycle = int(np.all(counts == 1))
    return {
        "duty_pct": duty * 100,
        "high_v": float(np.max(output[window])),
        "low_v": float(np.min(output[window])),
        "every_cycle": every_cycle,
        "i_ma": -float(np.mean(supply[window])) * 1e3,
        "ib_ua": float(np.mean(reference[window])) * 1e6,
        "amp_swing_v": float(np.ptp(amplifier[window])),
    }


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    frequency = TANK_GHZ * 1e9
    stop = CYCLES / frequency
    deck = DECK.format(header=HEADER, netlist=NETLIST, amplitude=TANK_SWING,
                       frequency=frequency, step=1 / frequency / STEPS, stop=stop,
                       data="cml2cmos.txt")
    time, vectors = spice.run("cml2cmos", deck, ["cml2cmos.txt"]).data[0]
    if time[-1] < 0.99 * stop:
        raise spice.SimulationError(f"converter deck stopped at {time[-1]:.3e} s")
    keep = time >= SETTLE * stop
    time = time[keep]
    vectors = {key: wave[keep] for key, wave in vectors.items()}

    feedback = converter(time, vectors[0] - vectors[1], vectors[4], vectors[6], vectors[10],
                         vectors[8], vdd)
    output = converter(time, vectors[2] - vectors[3], vectors[5], vectors[7], vectors[11],
                       vectors[9], vdd)
    figures = {}
    for tap, converted in (("2g1", feedback), ("4g2", output)):
        for name, value in converted.items():
            figures[f"c2c_{tap}_{name}"] = value
        figures[f"c2c_{tap}_power_mw"] = converted["i_ma"] * vdd
    spice.report(figures)


if __name__ == "__main__":
    main()
