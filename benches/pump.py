# ============================================================================
#  pump.py  static phase error and reference spur, with mismatch
# ============================================================================

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import fingers, measure, osc, pumpfig, spice  # noqa: E402

HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))

# reference and feedback
REF_HZ        = 312.5e6
T_REF         = 1 / REF_HZ
EDGE_S        = 50e-12
SOURCE_OHM    = 50
FIRST_EDGE    = 1.7e-9
MID_EDGE      = FIRST_EDGE + EDGE_S / 2

# Each cycle is judged from 0.5 ns before its reference edge to 0.5 ns before
# the next, so the pulse and its tail lie inside one window.
LEAD_S        = 0.5e-9

# control window
POINTS        = 5
CYCLES        = 4
FIRST_CYCLES  = 6
RELEASE_AT    = 1.0e-9
SWITCH_S      = 50e-12
R1_PROBE_V    = 0.1

# feedback servo
START_DELAY   = 90e-12
SERVO_S_PER_C = 8e-12 / 1e-15
SAMPLE_AT     = 2.4e-9
SAMPLE_S      = 150e-12
REACH_S       = 10e-12

# The charge of one cycle scatters by up to 0.2 fC at ss_cold, so a secant is
# read only across 10 ps of offset, and the zero is the mean of the last two
# cycles.
SPREAD_S      = 10e-12
ZERO_CYCLES   = 2

# The ripple is interpolated to the zero between the last two cycles where
# their offsets lie this far apart.
INTERPOLATE_S = 1e-12

# detector gain over Icp near zero, used where the servo starts at its zero
DETECTOR_GAIN = 1.2

# The truncation error sets the step, a few ps over the pulse. The limit
# keeps the sampling window between pulses resolved.
MAX_STEP      = 40e-12

# Band 0 holds the least bank capacitance, so the varactors make the largest
# share of its tank and it has the steepest gain of all bands. Its slope is
# read across vmid, where the varactor C-V step lies. The varactor bias is
# still settling at 3.3 ns, but both points move together. The spur lies
# some 50 dB under its limit, so a few percent of gain do not matter.
OSC_BAND      = 0
OSC_SPAN_V    = 0.05
OSC_STOP      = 3.3e-9
OSC_WINDOWS   = ((0.9e-9, 1.7e-9), (1.7e-9, 2.5e-9), (2.5e-9, 3.3e-9))

# On the kit's RF form, trap at 25 steps a cycle stopped on a time step too
# small some 80 ps into the start, so these runs take 50 as the band bench does.
OSC_STEPS     = 50

UNUSED_BIAS = ("ib_div1", "ib_div2", "ib_c2c_fb", "ib_c2c_out", "ib_mux", "ib_win")
SAVED = ("v(ref_ck)", "v(fb)", "v(vctrl)", "v(cp_out)", "i(vpump)", "i(vleak)",
         "v(vmid)", "v(vwin_lo)", "v(vwin_hi)", "v(delay)", "v(held)")

# The sink and source cascodes are probed by their nets, since the extracted
# pump names its devices otherwise than the schematic.
CASCODES = ((("cn", "vcn", "mn"), "sg13_lv_nmos"), (("cpn", "vcp", "mp"), "sg13_lv_pmos"))


class BenchFailure(Exception):
    pass


# ----------------------------------------------------------------------------
#  Timing
# ----------------------------------------------------------------------------

def cascode_probes():
    """ids probes of the sink and source cascodes of the pump xcp."""
    with open(NETLIST) as handle:
        text = handle.read()
    return [f"@n.xcp.{spice.subcircuit_instance(text, 'chargepump', nets, model).lower()}.n{model}[ids]"
            for nets, model in CASCODES]


def edge(index):
    """Middle of the reference source's rising edge in cycle index."""
    return MID_EDGE + index * T_REF


def window(index):
    return edge(index) - LEAD_S


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def fractions():
    return [point / (POINTS - 1) for point in range(POINTS)]


def cycles(point):
    return FIRST_CYCLES if point == 0 else CYCLES


def stop(point):
    return window(cycles(point)) + SWITCH_S


def load_netlist():
    """Copy of the netlist in the run folder with the core's pairs and bank
    switches on the kit's quasi-static form, and its path.

    On the RF form the off bank switches held the step near 1 ps over the
    whole cycle, which cost seven parts in eight of the deck's time, while
    neither they nor the pairs carry a signal on the tied tank. The varactors
    load vctrl and stay on the RF form. The oscillator gain runs keep the
    whole core.
    """
    with open(NETLIST) as stream:
        text, _ = fingers.quiet_load(stream.read())
    path = os.path.join(spice.run_folder(), "pump_cells.spice")
    with open(path, "w") as stream:
        stream.write(f"* core pairs and switches on the quasi-static form, from {NETLIST}\n" + text)
    return path


def armed_detector():
    """Preset of the detector xpfd between two cycles."""
    return (f".ic v(xpfd.au)={VDD} v(xpfd.ad)={VDD} v(xpfd.qu)={VDD} v(xpfd.qd)={VDD} v(xpfd.aub)=0\n"
            f"+   v(xpfd.adb)=0 v(xpfd.upi)=0 v(xpfd.dni)=0 v(xpfd.rst)=0 v(xpfd.rstb)={VDD}")


def pump_deck(saved, netlist=NETLIST):
    """One session: R1 at the operating point, then one run a point of the
    window, each from its own operating point and the last point's offset."""
    ramp = T_REF - SWITCH_S
    loads = "\n".join(f"xload_{port} {port} {port} 0 0 sg13_lv_nmos w=2u l=0.5u"
                      for port in UNUSED_BIAS)

    # The servo's last delay starts the next run; the first point gets the
    # longest run, because the servo starts far from its offset.
    advance = ["let next = $start + {:.6g} * v(held)[length(v(held))-1]".format(
                   SERVO_S_PER_C * 1e-12 / 1e-9),
               "set start = $&next"]
    runs = []
    for point, fraction in enumerate(fractions()):
        runs += [f"alter vfraction dc = {fraction:.4f}",
                 "alter vstart dc = $start",
                 f"tran 10p {stop(point):.6e} 0 {MAX_STEP:.3e}",
                 f"wrdata pump{point}.txt {' '.join(saved)}",
                 *advance]
    control = "\n".join(runs)

    return f"""pump bench, detector and pump over the control window
.include {HEADER}
.include {netlist}
* The net charge is a small difference of two pulses, so the truncation
* error is held 70 times tighter than by default. The 10 GOhm shunt on
* every node keeps the matrix regular where the kit's rppd model leaves an
* internal node of a core resistor without conductance (ff_hot), and it lets
* the operating point of the core on the kit's RF form converge by gmin
* stepping, which failed at ss_cold with 1 TOhm. It carries 60 pA at mid-rail,
* outside the pump's own current, and a start at mid-rail helps it further.
.option method=trap trtol=0.1 klu rshunt=1e10
.nodeset v(vmid)={VDD / 2:.4f} v(vctrl)={VDD / 2:.4f} v(tank)={VDD / 2:.4f}

vsup   vdd    0 {VDD}
vhold  hold   0 0
vholdb holdb  0 {VDD}
ven    cp_en  0 {VDD}
vtrim0 trim0  0 {VDD}
vtrim1 trim1  0 {VDD}
vtrim2 trim2  0 0
vband0 band0  0 0
vband1 band1  0 0
vband2 band2  0 0

* ----------------------------------------------------------------------------
*  Bias, oscillator core as a load, detector path
* ----------------------------------------------------------------------------

xbias  hold ib_cp ib_vco ib_div1 ib_div2 ib_c2c_fb ib_c2c_out ib_mux ib_win
+      vmid vwin_hi vwin_lo vdd 0 bias
{loads}

* The tank ports are tied together, so the core draws its current and loads
* vmid and vctrl as in the loop without oscillating.
xcore  vctrl vmid band0 band1 band2 ib_vco tank tank vdd 0 vco_core

vref   ref_src 0 pulse(0 {VDD} {FIRST_EDGE:.6e} {EDGE_S:.3e} {EDGE_S:.3e} {T_REF / 2 - EDGE_S:.6e} {T_REF:.6e})
rref   ref_src ref_in {SOURCE_OHM}
xrefbuf ref_in ref_ck vdd 0 refbuf
xpfd   ref_ck fb up upb dn dnb vdd 0 pfd

* negative oscillator gain: up drives the sink
xcp    dn dnb up upb trim0 trim1 trim2 cp_en ib_cp cp_pump vdd 0 chargepump
vpump  cp_pump cp_out 0
vleak  vmid vm 0
xlf    cp_out vctrl vm hold holdb vdd 0 loopfilter

* ----------------------------------------------------------------------------
*  Feedback edge, delayed from the reference source by the servo
* ----------------------------------------------------------------------------

* ramp is the time from the reference source's edge in ns, wrapped at half a cycle
vramp  ramp 0 pulse({-ramp / 2e-9:.6f} {ramp / 2e-9:.6f} {MID_EDGE - ramp / 2:.6e} {ramp:.6e} {SWITCH_S:.3e} 0 {T_REF:.6e})
vgate  high 0 pulse(1 0 {MID_EDGE + T_REF / 2 - 2 * SWITCH_S:.6e} {SWITCH_S:.3e} {SWITCH_S:.3e} {2 * SWITCH_S:.3e} {T_REF:.6e})
bfb    fb 0 v = {VDD} * v(high) * min(max((v(ramp) - v(delay)) / {EDGE_S / 1e-9:.4f} + 0.5, 0), 1)

* Net filter charge, 1 mV a fC, sampled late in each cycle, after the pulse
* and its tail. The servo moves the feedback edge by the charge of the cycles
* before. It ignores the first cycle, whose pulse leaves the slow bias nodes
* of the pump off their periodic state. The sampling conductance rises and
* falls smoothly, because a stiff switch rings under the long quiet steps.
vcount count 0 pwl(0 0 {window(1):.6e} 0 {window(1) + SWITCH_S:.6e} 1)
bcharge 0 charge i = (i(vpump) + i(vleak)) * v(count)
ccharge charge 0 1p
rcharge charge 0 1e12
bsample 0 held i = (v(charge) - v(held)) * 0.02 * exp(-((time - {MID_EDGE + SAMPLE_AT:.6e}) / {T_REF:.6e}
+      - floor((time - {MID_EDGE + SAMPLE_AT:.6e}) / {T_REF:.6e} + 0.5)) ^ 2 / {(SAMPLE_S / T_REF) ** 2:.6e})
cheld  held 0 1p
rheld  held 0 1e12
vstart start 0 dc {START_DELAY / 1e-9:.4f}
bdelay delay 0 v = v(start) + {SERVO_S_PER_C * 1e-12 / 1e-9:.6g} * v(held)

* ----------------------------------------------------------------------------
*  Filter held at the point until the first reference edge
* ----------------------------------------------------------------------------

vfraction fraction 0 dc 0
bset   set 0 v = v(vwin_lo) + v(fraction) * (v(vwin_hi) - v(vwin_lo))
vr1    r1_probe 0 dc 0
bsetcp set_cp 0 v = v(set) + v(r1_probe)
vpreset preset 0 pwl(0 1 {RELEASE_AT:.6e} 1 {RELEASE_AT + SWITCH_S:.6e} 0)
spcp   set_cp cp_out preset 0 preset_switch
spctl  set_cp vctrl  preset 0 preset_switch
vprobe set probe_c1 0
spc1   probe_c1 xlf.c1 preset 0 preset_switch
.model preset_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e14)

* The detector starts armed, as between two cycles.
.ic v(charge)=0 v(held)=0
{armed_detector()}

.control
save {" ".join(saved)} i(vprobe)

* R1 from a step of {R1_PROBE_V} V across it
alter vr1 dc = {R1_PROBE_V}
op
let probe = i(vprobe)
print probe
alter vr1 dc = 0

set start = {START_DELAY / 1e-9:.4f}
{control}
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Static offset and ripple
# ----------------------------------------------------------------------------

def single(edges, start, stop, name):
    found = edges[(edges >= start) & (edges < stop)]
    if found.size != 1:
        raise BenchFailure(f"{found.size} {name} edges in the cycle from {start:.4e} s")
    return float(found[0])


def servo_cycles(time, vectors, count=None):
    """Offset, net charge and vctrl coefficient of each of the last count
    cycles, or of every servo cycle of the run."""
    ref = measure.crossings(time, vectors["v(ref_ck)"], VDD / 2, "rise")
    fb = measure.crossings(time, vectors["v(fb)"], VDD / 2, "rise")
    last = int(round((time[-1] - SWITCH_S - window(0)) / T_REF))
    if count is None:
        count = last - 1
    if count < ZERO_CYCLES or count > last - 1:
        raise BenchFailure(f"a run of {last} cycles holds no {count} servo cycles")
    starts = np.array([window(index) for index in range(last - count, last)])
    charges = pumpfig.cycle_charges(time, vectors["i(vpump)"] + vectors["i(vleak)"], starts, T_REF)
    offsets = np.array([single(fb, start, start + T_REF, "feedback") -
                        single(ref, start, start + T_REF, "reference") for start in starts])
    coefficients = [pumpfig.fundamental(time, vectors["v(vctrl)"], start, T_REF) for start in starts]
    return starts, offsets, charges, coefficients


def point_figures(time, vectors, probes):
    """Offset at zero net charge, ripple there, voltage, detector slope and
    pump currents of one point's run.

    The last cycles lie closest to the zero, and the rest of the way is taken
    along the secant from the first servo cycle, or along the nominal
    detector gain where the servo moved less than SPREAD_S. Both ends of the
    secant lie on the side from which the servo approaches, so it does not
    span the bend of the detector's characteristic at zero offset.
    """
    starts, offsets, charges, coefficients = servo_cycles(time, vectors)
    sink, source = (abs(pumpfig.cycle_charges(time, vectors[name], starts[-1:], T_REF)[0]) / T_REF
                    for name in probes)

    slope = pumpfig.secant(offsets, charges, SPREAD_S)
    if slope is None:
        slope = -DETECTOR_GAIN * 0.5 * (sink + source)
    # up drives the sink, so the charge falls as the feedback lags
    if slope >= 0:
        raise BenchFailure("charge does not fall as the feedback lags")
    zero = pumpfig.mean_zero(offsets[-ZERO_CYCLES:], charges[-ZERO_CYCLES:], slope, REACH_S)

    if abs(offsets[-1] - offsets[-2]) >= INTERPOLATE_S:
        coefficient = pumpfig.interpolate(offsets[-2:], coefficients[-2:], zero)
    else:
        coefficient = coefficients[-1]

    last = (time >= starts[-1]) & (time <= starts[-1] + T_REF)
    return {"offset": zero, "ripple": pumpfig.amplitude(coefficient), "slope": -slope,
            "voltage": float(np.mean(vectors["v(cp_out)"][last])),
            "sink": sink, "source": source,
            "bias": {name: float(np.mean(vectors[f"v({name})"][last]))
                     for name in ("vmid", "vwin_lo", "vwin_hi")}}


def probe_r1(log):
    """R1 from the current of the probe step, printed by the session."""
    found = re.findall(r"^\s*probe\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchFailure("the R1 probe current is missing from the log")
    current = abs(float(found[0]))
    if not current > 0:
        raise BenchFailure("no current through R1 at the operating point")
    return R1_PROBE_V / current


# ----------------------------------------------------------------------------
#  Oscillator gain
# ----------------------------------------------------------------------------

def oscillator_gain(vmid):
    points = [osc.Point(OSC_BAND, round(vmid + side * OSC_SPAN_V, 4)) for side in (-1, 1)]
    jobs = [spice.Job(point.name, osc.deck(point, HEADER, NETLIST, VDD, f"{point.name}.txt",
                                           stop=OSC_STOP, steps=OSC_STEPS), (f"{point.name}.txt",))
            for point in points]
    results = spice.run_all(jobs)
    cpu = sum(result.cpu_s for result in results.values())
    frequencies = []
    for point in points:
        time, vectors = results[point.name].data[0]
        frequencies.append(osc.frequency(time, vectors, OSC_WINDOWS))
    return pumpfig.gain([point.vctrl for point in points], frequencies), frequencies, cpu


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def main():
    if not (HEADER and NETLIST and np.isfinite(VDD)):
        print("pump: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    files = [f"pump{point}.txt" for point in range(POINTS)]
    try:
        probes = cascode_probes()
        saved = SAVED + tuple(probes)
        result = spice.run("pump", pump_deck(saved, load_netlist()), files)
        points = []
        for time, columns in result.data:
            points.append(point_figures(time, {name: columns[index] for index, name in enumerate(saved)}, probes))
        r1 = probe_r1(result.log)
        middle = points[POINTS // 2]
        gain, frequencies, osc_cpu = oscillator_gain(middle["bias"]["vmid"])
        spurs = [pumpfig.spur_dbc(gain, point["ripple"], REF_HZ) for point in points]
    except (BenchFailure, spice.SimulationError, ValueError, KeyError) as failure:
        print(f"pump: {failure}", file=sys.stderr)
        return 1

    worst_point, worst_offset = pumpfig.worst([point["offset"] for point in points])
    spur_point, spur = pumpfig.highest(spurs)
    icp = 0.5 * (middle["sink"] + middle["source"])

    figures = {"static_phase_error_ps": abs(worst_offset) / 1e-12,
               "static_offset_ps": worst_offset / 1e-12,
               "ref_spur_dbc": spur,
               "ref_spur_ripple_uv": points[spur_point]["ripple"] / 1e-6,
               "kvco_mhz_per_v": gain / 1e6,
               "icp_r1_v": icp * r1}
    for index, point in enumerate(points):
        figures[f"point{index}_v"] = point["voltage"]
        figures[f"offset{index}_ps"] = point["offset"] / 1e-12
        figures[f"ripple{index}_uv"] = point["ripple"] / 1e-6
    figures.update({"vmid_v": middle["bias"]["vmid"],
                    "vwin_lo_v": middle["bias"]["vwin_lo"],
                    "vwin_hi_v": middle["bias"]["vwin_hi"],
                    "icp_sink_ua": middle["sink"] / 1e-6,
                    "icp_source_ua": middle["source"] / 1e-6,
                    "r1_kohm": r1 / 1e3,
                    "fvco_low_ghz": frequencies[0] / 1e9,
                    "fvco_high_ghz": frequencies[1] / 1e9,
                    "worst_point": worst_point,
                    "pump_cpu_s": result.cpu_s,
                    "osc_cpu_s": osc_cpu})
    try:
        spice.report(figures)
    except ValueError as failure:
        print(f"pump: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
