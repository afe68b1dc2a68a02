# ============================================================================
#  osc.py  open-loop runs of the transistor oscillator
# ============================================================================

import dataclasses
import os

import numpy as np

from namlc import lockfig, measure, spice

STOP_S    = 10e-9
WINDOWS   = ((4e-9, 6e-9), (6e-9, 8e-9), (8e-9, 10e-9))
STEPS     = 50
F_NOMINAL = 7.5e9
KICK_V    = 0.1

# vco_core's load on vctrl (its C3 plates, 2.4 pF, and the varactors' node,
# 1.06 pF at tt), for decks that hold the filter without the core
CORE_VCTRL_F = 3.5e-12

UNUSED_BIAS = ("ib_cp", "ib_c2c_fb", "ib_c2c_out", "ib_mux", "ib_win")


@dataclasses.dataclass(frozen=True)
class Point:
    band:  int
    vctrl: float

    @property
    def name(self):
        return f"osc_b{self.band}_{self.vctrl:.4f}".replace(".", "p").replace("-", "m")


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def supply_and_bias(vdd, band, unused):
    """Supply, hold low, band bits and the bias block, its unused outputs
    loaded by a diode each, as the benches around the core share them."""
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}"
                     for bit in range(3))
    loads = "\n".join(f"xload_{port} {port} {port} 0 0 sg13_lv_nmos w=2u l=0.5u"
                      for port in unused)
    return f"""vsup   vdd   0 {vdd}
vhold  hold  0 0
vholdb holdb 0 {vdd}
{bits}

xbias  hold ib_cp ib_vco ib_div1 ib_div2 ib_c2c_fb ib_c2c_out ib_mux ib_win
+      vmid vwin_hi vwin_lo vdd 0 bias
{loads}"""


def deck(point, header, netlist, vdd, data, stop=STOP_S, tank=None, probes=(), steps=STEPS,
         core_supply=False, frequency=F_NOMINAL):
    """Core, coil and bias, loaded by both CML stages as in the PLL.

    vctrl is driven as in the locked loop: a source holds cp_out, and the
    loop filter's R3 lies between it and the core, which holds C3. hold is low,
    so vmid is what the locked loop sees. tank gives the (common mode,
    difference) of tank_p and tank_n at the start, by default vdd/2 and
    twice KICK_V. probes are written after the deck's own five vectors.
    With core_supply the core draws its supply through vcore_supply, whose
    current a probe can read. The step is a steps-th of a cycle at
    frequency.
    """
    step = 1 / (steps * frequency)
    supply = "vdd_core" if core_supply else "vdd"
    ammeter = "vcore_supply vdd vdd_core 0\n" if core_supply else ""
    common, kick = (vdd / 2, 2 * KICK_V) if tank is None else tank
    return f"""open-loop oscillator, band {point.band}, vctrl {point.vctrl:.4f} V
.include {header}
.include {netlist}
.option method=trap

{supply_and_bias(vdd, point.band, UNUSED_BIAS)}

vcp    cp_out 0 {point.vctrl}
xlf    cp_out vctrl vmid hold holdb vdd 0 loopfilter

{ammeter}xcore  vctrl vmid band0 band1 band2 ib_vco tank_p tank_n {supply} 0 vco_core
xcoil  tank_p tank_n 0 coil
xdiv1  tank_p tank_n ib_div1 div2_p div2_n vdd 0 cml_div2 scale=1
xdiv2  div2_p div2_n ib_div2 div4_p div4_n vdd 0 cml_div2 scale=0.67

.ic v(vctrl)={point.vctrl} v(xlf.c1)={point.vctrl}
+   v(tank_p)={common + kick / 2:.6f} v(tank_n)={common - kick / 2:.6f}

.tran {step:.5g} {stop:.5g} 0 {step:.5g}
.control
run
wrdata {data} v(tank_p) v(tank_n) v(vctrl) v(vmid) v(xcore.vbias){"".join(" " + probe for probe in probes)}
quit
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Frequency
# ----------------------------------------------------------------------------

def frequency(time, vectors, windows=WINDOWS):
    """Frequency of the tank read in three windows and extrapolated.

    The default kick leaves a charge on the varactor bias that decays over
    about 0.5 us, so this reads the band some 20 to 30 MHz high. A start on
    the common mode that cancels that charge (tank=) avoids it.
    """
    return lockfig.settled_frequency(time, vectors[0] - vectors[1], windows)


def window_frequency(time, vectors, window):
    """Mean frequency of the tank over one (start, stop) window."""
    return measure.frequency(time, vectors[0] - vectors[1], 0.0, *window)


def orbit(time, vectors, window):
    """(common mode, differential peak amplitude) of the tank over a window."""
    time, tank_p = measure._wave_pair(time, vectors[0])
    time, tank_n = measure._wave_pair(time, vectors[1])
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2 * STEPS or time[-1] < window[1]:
        raise ValueError(f"the run does not cover {window[0]:.3g} to {window[1]:.3g} s")
    crossings = measure.crossings(time[inside], tank_p[inside] - tank_n[inside], 0.0, "rise")
    if crossings.size < 3:
        raise ValueError("the tank does not oscillate in the window")
    common = 0.5 * (tank_p[inside] + tank_n[inside])
    difference = tank_p[inside] - tank_n[inside]
    return float(np.mean(common)), float(0.5 * (np.max(difference) - np.min(difference)))


def bias_shift(time, vectors, window):
    """Mean varactor bias over a window less its value at the operating point."""
    time, vbias = measure._wave_pair(time, vectors[4])
    inside = (time >= window[0]) & (time <= window[1])
    if not np.any(inside):
        raise ValueError(f"no samples between {window[0]:.3g} and {window[1]:.3g} s")
    return float(np.mean(vbias[inside]) - vbias[0])


def run_points(points, vdd, workers=spice.WORKERS, stop=STOP_S, tank=None, probes=()):
    """{Point: spice.Result} of every point, each from its own run."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    jobs = [spice.Job(point.name, deck(point, header, netlist, vdd, f"{point.name}.txt",
                                       stop, tank, probes),
                      (f"{point.name}.txt",)) for point in points]
    results = spice.run_all(jobs, workers)
    return {point: results[point.name] for point in points}


def measure_points(points, vdd, workers=spice.WORKERS):
    """{Point: frequency in Hz} of every point, each from its own run."""
    results = run_points(points, vdd, workers)
    return {point: frequency(*result.data[0]) for point, result in results.items()}


def vmid_of(result):
    """vmid at the end of a run, as the locked loop sees it."""
    time, vectors = result.data[0]
    return float(measure._vector(vectors[3], "vmid")[-1])
