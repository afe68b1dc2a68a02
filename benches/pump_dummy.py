#!/usr/bin/env python3
# ============================================================================
#  pump_dummy.py  pump dummy node against cp_out over the window
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from namlc import pumpfig, spice  # noqa: E402
import pump  # noqa: E402

# idle interval, then a train of equal reference and feedback edges
IDLE_S        = 100e-9
TRAIN_CYCLES  = 16
MEAN_CYCLES   = 4
IDLE_MEAN_S   = 1e-9


def stop():
    return IDLE_S + TRAIN_CYCLES * pump.T_REF


def deck():
    """dum and cp_out at each point of the window, cp_out held by a source,
    through an idle interval and then a train of equal edges."""
    vdd = pump.VDD
    loads = "\n".join(f"xload_{port} {port} {port} 0 0 sg13_lv_nmos w=2u l=0.5u"
                      for port in pump.UNUSED_BIAS + ("ib_vco",))
    runs = []
    for point, fraction in enumerate(pump.fractions()):
        runs += [f"alter vfraction dc = {fraction:.4f}",
                 f"tran 10p {stop():.6e} 0 {pump.MAX_STEP:.3e}",
                 f"wrdata dummy{point}.txt v(xcp.dum) v(cp_out)"]
    control = "\n".join(runs)
    pulse = (f"pulse(0 {vdd} {IDLE_S:.6e} {pump.EDGE_S:.3e} {pump.EDGE_S:.3e} "
             f"{pump.T_REF / 2 - pump.EDGE_S:.6e} {pump.T_REF:.6e})")

    return f"""pump dummy-node bench
.include {pump.HEADER}
.include {pump.NETLIST}

* 10 GOhm from every node to ground, as in the pump deck. Without them the
* extracted pump took about 29 Newton iterations a time point, seven times
* the run's time.
.option method=trap klu rshunt=1e10

vsup   vdd    0 {vdd}
vhold  hold   0 0
ven    cp_en  0 {vdd}
vtrim0 trim0  0 {vdd}
vtrim1 trim1  0 {vdd}
vtrim2 trim2  0 0

xbias  hold ib_cp ib_vco ib_div1 ib_div2 ib_c2c_fb ib_c2c_out ib_mux ib_win
+      vmid vwin_hi vwin_lo vdd 0 bias
{loads}

vref   ref_ck 0 {pulse}
vfb    fb     0 {pulse}
xpfd   ref_ck fb up upb dn dnb vdd 0 pfd
xcp    dn dnb up upb trim0 trim1 trim2 cp_en ib_cp cp_out vdd 0 chargepump

vfraction fraction 0 dc 0
bout   cp_out 0 v = v(vwin_lo) + v(fraction) * (v(vwin_hi) - v(vwin_lo))

{pump.armed_detector()}

.control
save v(xcp.dum) v(cp_out)
{control}
.endc
.end
"""


def point_figures(time, vectors):
    """dum less cp_out at the end of the idle interval and over the last
    cycles of the train."""
    if sorted(vectors) != [0, 1]:
        raise ValueError("the dummy-node record holds no dum and cp_out")
    dummy, output = vectors[0], vectors[1]
    idle = pumpfig.dummy_offset(time, dummy, output, IDLE_S - IDLE_MEAN_S, IDLE_S)
    train = pumpfig.dummy_offset(time, dummy, output, stop() - MEAN_CYCLES * pump.T_REF, stop())
    return idle, train


def main():
    if not (pump.HEADER and pump.NETLIST and pump.VDD > 0):
        print("pump_dummy: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        result = spice.run("dummy", deck(), [f"dummy{point}.txt" for point in range(pump.POINTS)])
        points = [point_figures(time, columns) for time, columns in result.data]
        _, idle = pumpfig.worst([idle for idle, _ in points])
        _, train = pumpfig.worst([train for _, train in points])
        spice.report({"dummy_idle_mv": idle / 1e-3,
                      "dummy_train_mv": train / 1e-3,
                      "dummy_offset_mv": max(abs(idle), abs(train)) / 1e-3,
                      "dummy_cpu_s": result.cpu_s})
    except (spice.SimulationError, ValueError) as failure:
        print(f"pump_dummy: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
