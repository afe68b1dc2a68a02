# ============================================================================
#  loop_decks.py  deck text for the loop bench
# ============================================================================

from namlc.osc import CORE_VCTRL_F

REF_HZ     = 312.5e6
DIVIDE     = 24
PRESCALE   = 4
EDGE_S     = 50e-12
SOURCE_OHM = 50

# C2 (1 pF) and C3 in the core, the shunt that the alignment charges
SHUNT_F    = 1e-12 + CORE_VCTRL_F
STATIC_RSHUNT = 1e10

# width of the pulse that clears the detector at the start
CLEAR_S    = 0.4e-9

# The locked run's train follows the feedback with the bench hold closed
# until a feedback period within START_TOLERANCE of the reference's has been
# seen, at most START_CHECKS times.
START_TOLERANCE = 0.02
START_CHECKS    = 5

# ramp that opens the transistor run's bench hold
RELEASE_S  = 200e-12

# The whole deck's operating point needs 330 nS from every node to ground,
# which pulled the pump's source mirror gates 60 mV below vbp through their
# transmission gates at ss_cold and doubled the source current. The gates
# hold about 3 pF behind some 300 kOhm, so they came back only over
# microseconds. The transistor run therefore presets the gates of the
# segments that trim 011 turns on to their references (vbp or ib_cp) as read
# in the static run, whose shunts are 10 GOhm (each reference by its vector
# in that run's first copy).
PUMP_GATES = (("v(xcp_p0.vbp)", ("gpf", "gp0", "gp1")), ("v(ib_p0)", ("gnf", "gn0", "gn1")))


def _head(title, header, netlist):
    return f"""{title}
* ============================================================================
*  {title}
* ============================================================================

.include {header}
.include {netlist}
.option method=trap
"""


def _bias_loads(names):
    # Each ib_* user has a diode to vss, so an idle output gets one as well.
    return "".join(f"xmld_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=0.5u\n"
                   for name in names)


def _code(prefix, value, bits, vdd):
    return "".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if value >> bit & 1 else 0}\n"
                   for bit in range(bits))


# ----------------------------------------------------------------------------
#  Settling run: behavioural oscillator and dividers
# ----------------------------------------------------------------------------

def settled_stop(level, first_edge, window, spread, drift, after, chunk, limit, fine=None):
    """Control lines that pause the settling run every chunk reference cycles.

    At each pause the phase errors of the last 2 window cycles are read,
    pairing the k-th reference and feedback edges. The run counts as settled
    at the first pause where the last window errors lie within spread of
    each other and their mean is within drift of the window before, and it
    ends after more cycles past that pause, or at limit cycles.

    fine, when given, is (control lines, wait). The first pause that meets
    the test then runs those lines instead, which turn on fine time points,
    and the test starts again with both windows at least wait cycles past
    that pause.
    """
    period = 1 / REF_HZ
    switch, wait = fine if fine else ("", 0)
    return f"""let period = {period:.9e}
let pairs = {2 * window}
let settled = 0
let phase = {0 if fine else 1}
let fine = 0
let ended = 0
let pause = {first_edge:.9e} + (pairs - 0.5) * period
stop when time > $&pause
run
while ended = 0
  let index = pairs - {2 * window} + 1
  let older = 0
  let newer = 0
  let high = -1
  let low = 1
  while index <= pairs
    meas tran lag trig v(ref_ck) val={level:.6f} rise=$&index targ v(fb) val={level:.6f} rise=$&index
    if index > pairs - {window}
      let newer = newer + lag
      if lag > high
        let high = lag
      end
      if lag < low
        let low = lag
      end
    else
      let older = older + lag
    end
    let index = index + 1
  end
  let width = high - low
  let moved = abs(newer - older) / {window}
  echo "settle check $&pairs cycles, spread $&width s, drift $&moved s"
  let judged = 1
  if pairs - {2 * window} < fine
    let judged = 0
  end
  if settled = 0
    if judged = 1
      if width <= {spread:.4e}
        if moved <= {drift:.4e}
          if phase = 0
{switch}            let phase = 1
            let fine = pairs + {wait}
            echo "settle fine from $&fine cycles"
          else
            let settled = pairs
            echo "settle settled at $&settled cycles"
          end
        end
      end
    end
  end
  if settled > 0
    if pairs >= settled + {after}
      let ended = 1
    end
  end
  if pairs >= {limit}
    let ended = 1
  end
  if ended = 0
    let pairs = pairs + {chunk}
    let pause = {first_edge:.9e} + (pairs - 0.5) * period
    delete all
    stop when time > $&pause
    resume
  end
end
echo "settle ran $&pairs cycles"
"""


def fine_marks(ref_delay, count, spacing, every):
    """Marker sources for the settling run's fine time points, and the control
    lines that turn them on.

    Each of count pulse sources places four time points spacing/4 apart,
    the sources side by side from each reference source edge once switched.
    A pulse source only sets its next time point when it reaches the one
    before, so the markers run from the start, every every-th cycle and a
    quarter period after the edge, where the detector is quiet. The switch
    moves them onto the edges at one cycle, from their next burst on.
    """
    period = 1 / REF_HZ
    step = spacing / 4
    lines, switch = [], []
    for index in range(count):
        delay = ref_delay + index * spacing
        shape = f"{step:.3e} {step:.3e} {step:.3e}"
        lines += [f"vmark{index} mark{index} 0 pulse(0 1 {delay + period / 4:.6e} {shape} "
                  f"{every * period:.9e})",
                  f"rmark{index} mark{index} 0 1meg"]
        switch.append(f"            alter @vmark{index}[pulse] = [ 0 1 {delay:.6e} {shape} "
                      f"{period:.9e} ]\n")
    return "\n".join(lines) + "\n", "".join(switch)


def settling(header, netlist, vdd, fit, vlock, phase0, first_count, ref_delay, stop, step,
             data, check, marks=""):
    period = 1 / REF_HZ
    f0, v0, k1, k2 = fit
    return _head("loop bench settling run, behavioural oscillator and dividers",
                 header, netlist) + f"""
vsup   vdd 0 {vdd}
vhold  hold 0 0
vholdb holdb 0 {vdd}
ven    cp_en 0 {vdd}
{_code("trim", 0b011, 3, vdd)}
vref   ref_src 0 pulse(0 {vdd} {ref_delay} {EDGE_S} {EDGE_S} {period / 2 - EDGE_S} {period})
rref   ref_src ref_in {SOURCE_OHM}

xbias  hold ib_cp ib_vco ib_div1 ib_div2 ib_c2c_fb ib_c2c_out ib_mux ib_win
+      vmid vwin_hi vwin_lo vdd 0 bias
{_bias_loads(["ib_vco", "ib_div1", "ib_div2", "ib_c2c_fb", "ib_c2c_out", "ib_mux", "ib_win"])}
xrefbuf ref_in ref_ck vdd 0 refbuf
xpfd   ref_ck fb up upb dn dnb vdd 0 pfd
* negative oscillator gain: up drives the sink
xcp    dn dnb up upb trim0 trim1 trim2 cp_en ib_cp cp_out vdd 0 chargepump
xlf    cp_out vctrl vmid hold holdb vdd 0 loopfilter

* ----------------------------------------------------------------------------
*  Behavioural oscillator with the CML divide-by-4, TSPC divide-by-6
* ----------------------------------------------------------------------------

* C3 and the varactors' node of the core
nvco   vctrl osc_p osc_n 0 vco_fit
.model vco_fit vco_behav f0={f0} v0={v0} k1={k1} k2={k2} fnom={DIVIDE * REF_HZ}
+      phase0={phase0} divide={PRESCALE} cin={CORE_VCTRL_F:.4g} vcm={vdd / 2} amp={vdd / 2}

* Every XSPICE delay is set. The adc_bridge fires at the first time point
* past a crossing, and the oscillator model places one 0.1 ps after each
* crossing of its output, so the divided edge carries no time-step jitter.
aosc   [osc_p] [osc_d] osc_adc
.model osc_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
adiv   osc_d fb_d div6
.model div6 d_fdiv(div_factor={DIVIDE // PRESCALE} high_cycles={DIVIDE // PRESCALE // 2}
+      i_count={first_count} rise_delay=1e-12 fall_delay=1e-12)
afb    [fb_d] [fb] fb_dac
.model fb_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15
+      t_rise={EDGE_S} t_fall={EDGE_S})

* time-point markers, no load on the loop
{marks}
.ic v(vctrl)={vlock} v(cp_out)={vlock} v(xlf.c1)={vlock} v(xcp.dum)={vlock}

.tran {step} {stop} 0 {step}
.control
save v(ref_ck) v(fb) v(vctrl)
{check}wrdata {data} v(ref_ck) v(fb) v(vctrl)
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Static offset: detector and pump open loop at the lock voltage
# ----------------------------------------------------------------------------

def static_offset(header, netlist, vdd, vlock, fb_delays, stop, step, data):
    """One copy of the settling run's detector path a feedback delay.

    Each copy has its own reference buffer, so each detector sees the
    settling run's reference edge. Each feedback is an ideal edge of the
    settling run's shape, delayed from the reference source by its own
    amount, so the offsets straddle zero once the buffer's delay is taken off.
    The pump's dummy node starts at the lock voltage, where its buffer holds
    it once the switches run, because from its operating point near vdd the
    buffer takes some 20 ns to bring it down.
    """
    period = 1 / REF_HZ
    lines = [_head("loop bench static offset of the detector and pump", header, netlist),
             f"vsup   vdd 0 {vdd}",
             "vhold  hold 0 0",
             f"vholdb holdb 0 {vdd}",
             f"ven    cp_en 0 {vdd}",
             _code("trim", 0b011, 3, vdd),
             f"vref   ref_src 0 pulse(0 {vdd} 1n {EDGE_S} {EDGE_S} {period / 2 - EDGE_S} {period})"]
    saves = []
    ics = []
    for index, delay in enumerate(fb_delays):
        name = f"p{index}"
        lines += [
            "",
            f"xbias_{name} hold ib_{name} ibv_{name} ib1_{name} ib2_{name} ibf_{name} ibo_{name}",
            f"+      ibm_{name} ibw_{name} vmid_{name} wh_{name} wl_{name} vdd 0 bias",
            _bias_loads([f"ibv_{name}", f"ib1_{name}", f"ib2_{name}", f"ibf_{name}",
                         f"ibo_{name}", f"ibm_{name}", f"ibw_{name}"]).rstrip(),
            f"vfb_{name} fb_{name} 0 pulse(0 {vdd} {1e-9 + delay:.6e} {EDGE_S} {EDGE_S} "
            f"{period / 2 - EDGE_S} {period})",
            f"rref_{name} ref_src ri_{name} {SOURCE_OHM}",
            f"xrefbuf_{name} ri_{name} ref_{name} vdd 0 refbuf",
            f"xpfd_{name} ref_{name} fb_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd 0 pfd",
            "* negative oscillator gain: up drives the sink",
            f"xcp_{name} dn_{name} dnb_{name} up_{name} upb_{name} trim0 trim1 trim2 cp_en "
            f"ib_{name} cp_{name} vdd 0 chargepump",
            f"vpump_{name} cp_{name} lf_{name} 0",
            f"vleak_{name} vmid_{name} vm_{name} 0",
            f"xlf_{name} lf_{name} vctrl_{name} vm_{name} hold holdb vdd 0 loopfilter",
            f"cvco_{name} vctrl_{name} 0 {CORE_VCTRL_F:.4g}"]
        saves += [f"v(ref_{name})", f"v(fb_{name})", f"i(vpump_{name})", f"i(vleak_{name})",
                  f"v(lf_{name})"]
        ics += [f"v(lf_{name})={vlock}", f"v(vctrl_{name})={vlock}", f"v(xlf_{name}.c1)={vlock}",
                f"v(cp_{name})={vlock}", f"v(xcp_{name}.dum)={vlock}"]
    # The pump's references of the first copy close the record, for the
    # transistor run's preset of the mirror gates.
    saves += [reference for reference, _ in PUMP_GATES]
    # The filter floats in DC. At ss_cold its operating point failed every
    # stepping, and the transient's own operating point, which ignores .ic,
    # started the pump from 43 mV. The shunts keep the operating point.
    lines += ["", ".ic " + " ".join(ics), f".option rshunt={STATIC_RSHUNT:g}", "",
              f".tran {step} {stop} 0 {step}",
              ".control",
              f"save {' '.join(saves)}",
              "run",
              f"wrdata {data} {' '.join(saves)}",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
#  Transistor run: whole deck
# ----------------------------------------------------------------------------

def _whole(pll_core, header, netlist, vdd, band, title, reference, preset):
    """The whole deck with its controls and the pump enabled, up to the analysis."""
    return _head(title, header, netlist) + f"""
* 330 nS from every node to ground gives the dynamic nodes of the TSPC
* dividers a DC path, without which the operating point fails. 100 nS
* failed at tt or ff_cold, depending on which of the bias references'
* nodes were held. The shunt drags the bias block, whose reference
* amplifiers then take some 20 ns to come back and move the oscillator by
* 25 MHz meanwhile, so the bias block's nodes are held at their operating
* point without the shunt, and the shunt is taken off at the first time
* point.
.option rshunt=3e6

.include {pll_core}

vsup   vdd 0 {vdd}
vhold  hold 0 0
vholdb holdb 0 {vdd}
ven    cp_en 0 {vdd}
{_code("band", band, 3, vdd)}
{_code("trim", 0b011, 3, vdd)}
{_code("div_sel", 0b01, 2, vdd)}
vouten out_en 0 {vdd}
{reference}
rref   ref_src ref_in {SOURCE_OHM}

xpll   ref_in band0 band1 band2 trim0 trim1 trim2 hold holdb cp_en
+      div_sel0 div_sel1 out_en clk_out clk_logic clk_window out_of_window vctrl
+      fb_ck vdd 0 pll_core
cload  clk_out 0 100f

{preset}
"""


def start_on_feedback(dn, vdd, train, label):
    """Control lines that take the first time point, drop the operating-point
    shunt, clear the detector if dn rests set once the feedback is low, and
    start the reference train (vref, with its one-pulse source vone) on the
    first rising feedback edge."""
    level = vdd / 2
    return f"""stop when time > 1e-12
run
* The operating point's shunts give way to 1 TOhm. With none left, the
* power deck on the kit's RF form stopped on a time step too small in the
* bias block some 5 ns into the run.
option rshunt=1e12
delete all

* The detector can rest with dn set at the operating point, and a reference
* pulse clears it only once the feedback is low: with the feedback high, dn
* stayed set and the pump sourced some 75 uA until the first feedback edge
* at ss_cold. The pulse is short so that it ends before the feedback rises.
stop when v(fb_ck) < {0.05 * vdd:.6f}
resume
delete all
let last = length(time) - 1
if v({dn})[last] > {level:.6f}
  let source = time[last] + 10p
  alter @vone[pulse] = [ 0 {vdd} $&source {EDGE_S} {EDGE_S} {CLEAR_S:.3e} 2 ]
  echo "{label} start: detector cleared"
end

* First rising edge of the feedback. The run halts once the edge is near
* the rail, because halted halfway up it the next time step collapsed at
* ff_cold.
stop when v(fb_ck) > {0.95 * vdd:.6f}
resume
delete all
meas tran first when v(fb_ck)={level:.6f} rise=last
echo "{label} start: first feedback edge at $&first s"
let last = length(time) - 1
let source = time[last] + 10p
alter @vref[pulse] = {train}"""


def regular_start(level, train):
    """Control lines that follow start_on_feedback: the train runs on with
    the bench hold closed until the feedback (fb_ck, read at level) has
    ended a period within START_TOLERANCE of the reference's (the vector
    period), then starts again one period after that edge, at source. The
    run stops with an error line if START_CHECKS reference periods pass
    without one."""
    return f"""* While the tank swing builds, the divider chain can give a first period
* that is not 24 oscillator cycles (2.1 ns against 3.2 at ss_hot). At 0.75
* of each reference period the last feedback edge is read, and the train
* runs on with the hold closed until a feedback period within {START_TOLERANCE:.0%} of the
* reference's ends; it then restarts one period after that edge, and the
* hold opens there.
let previous = first
let found = 0
let checks = 0
while checks < {START_CHECKS}
  let checks = checks + 1
  let pause = source + 0.75 * period
  stop when time > $&pause
  resume
  delete all
  meas tran fbedge when v(fb_ck)={level:.6f} rise=last
  if fbedge > previous + 0.5 * period
    if abs(fbedge - previous - period) < {START_TOLERANCE:g} * period
      let found = 1
    end
    let previous = fbedge
  end
  let source = source + period
  if found = 1
    let source = fbedge + period
    alter @vref[pulse] = {train}
    break
  end
end
if found = 0
  echo "error: tran start: no feedback period within {START_TOLERANCE:.0%} of the reference's in {START_CHECKS} periods"
  quit
end
echo "tran start: train from $&source s"
"""


def _preset(vcp, vc1, tank, bias):
    common, kick = tank
    held = "".join(f"\n+   v({node})={volts:.6f}" for node, volts in bias.items())
    return (f"* filter preset, tank started on the common mode found in the fit, and the\n"
            f"* bias block held at its operating point without the shunt\n"
            f".ic v(vctrl)={vcp:.6f} v(xpll.cp_out)={vcp:.6f} v(xpll.xlf.c1)={vc1:.6f}"
            f" v(xpll.xcp.dum)={vcp:.6f}\n"
            f"+   v(xpll.tank_p)={common + kick / 2:.6f} v(xpll.tank_n)={common - kick / 2:.6f}"
            + held)


def locked_run(pll_core, header, netlist, vdd, band, vlock, tank, bias, target, pump,
               align_pairs, step_edge, cycles, step_s, step, data, klu=False):
    """Whole deck started in lock, with one reference phase step.

    The pump runs from the operating point and the reference rests low
    until the first rising edge of the feedback, which it then follows at
    once (one pulse at the start clears the detector if the operating point
    left dn set). A bench switch holds vctrl at its preset, as the product's
    hold does while the tank starts, until the train has followed the
    feedback through one period near the reference's. For align_pairs cycles
    the reference edge is then placed from the last feedback edge and the
    buffer's measured delay, with the phase error at which the pump (pump
    amperes a second of error, from the detector's static run) brings cp_out
    level with C1. The last of those edges meets the detector at target,
    the static offset, and the train runs on from there. Every train edge
    from step_edge on comes step_s late, and the run stops half a period
    after train edge step_edge + cycles.
    """
    period = 1 / REF_HZ
    width = period / 2 - EDGE_S
    level = vdd / 2
    limit = period / 4 - 2 * EDGE_S
    stop = 12e-9 + (START_CHECKS + align_pairs + step_edge + cycles + 2) * period
    vectors = "v(xpll.tank_p) v(xpll.tank_n) v(xpll.ref_ck) v(fb_ck) v(vctrl)"
    solver = ".option klu\n" if klu else ""
    train = f"[ 0 {vdd} $&source {EDGE_S} {EDGE_S} {width:.6e} {period:.9e} ]"
    reference = (f"vref   ref_src ref_one pulse(0 {vdd} 1 {EDGE_S} {EDGE_S} {width:.6e} "
                 f"{period:.9e})\n"
                 f"vone   ref_one 0 pulse(0 {vdd} 1 {EDGE_S} {EDGE_S} {width:.6e} 2)")
    return _whole(pll_core, header, netlist, vdd, band, "loop bench transistor run, whole deck",
                  reference, solver + _preset(vlock, vlock, tank, bias)) + f"""
* Bench hold on cp_out and vctrl, opened as the train starts. The
* varactors take charge from vctrl as the swing builds, and the pump sources
* while dn rests set. The hold is a conductance (10 Ohm at fctl = 1) that
* ramps to zero over {RELEASE_S * 1e12:.0f} ps, because a switch that opened at once stopped
* the run at tt on a time step too small in the bias block.
vfhold fhold 0 {vlock:.6f}
vfctl  fctl 0 pulse(1 0 1 {RELEASE_S:.3e} {RELEASE_S:.3e} 1 2)
bfhold_cp xpll.cp_out fhold i = v(fctl) * (v(xpll.cp_out) - v(fhold)) / 10
bfhold_vc vctrl fhold i = v(fctl) * (v(vctrl) - v(fhold)) / 10

.tran {step} {stop:.6e} 0 {step}
.control
save {vectors} v(xpll.cp_out) v(xpll.xlf.c1) v(xpll.dn) v(xpll.xcp.dum)
let period = {period:.9e}
{start_on_feedback("xpll.dn", vdd, train, "tran")}

{regular_start(level, train)}
alter @vfctl[pulse] = [ 1 0 $&source {RELEASE_S:.3e} {RELEASE_S:.3e} 1 2 ]

* Each pause reads how far cp_out sits from C1 and places the next edge so
* that the pump closes the gap on C2 and C3 ({SHUNT_F * 1e12:.1f} pF with the varactor
* node). The charge that the varactors took as the swing built comes back
* this way, with no current left in R1 to pull vctrl afterwards.
let pairs = 0
while pairs < {align_pairs}
  let pairs = pairs + 1
  let pause = source + 0.75 * period
  stop when time > $&pause
  resume
  delete all
  let from = pause - 1n
  meas tran refedge when v(xpll.ref_ck)={level:.6f} rise=last
  meas tran fbedge when v(fb_ck)={level:.6f} rise=last
  meas tran filter avg v(xpll.cp_out) from=$&from to=$&pause
  meas tran held avg v(xpll.xlf.c1) from=$&from to=$&pause
  let lag = fbedge - refedge
  let short = {SHUNT_F:.4g} * (held - filter)
  let want = {target:.6e}
  if pairs < {align_pairs}
    let want = {target:.6e} - short / {-pump:.6e}
  end
  if want > {target + limit:.6e}
    let want = {target + limit:.6e}
  end
  if want < {target - limit:.6e}
    let want = {target - limit:.6e}
  end
  let buffer = refedge - source
  let source = fbedge + period - want - buffer
  alter @vref[pulse] = {train}
  echo "tran align $&pairs: phase error $&lag s, cp_out $&filter V, C1 $&held V, next $&want s"
end

* phase step
let pause = source + ({step_edge} - 0.25) * period
stop when time > $&pause
resume
delete all
let source = source + {step_s:.6e}
alter @vref[pulse] = {train}
let pause = source + ({step_edge + cycles} + 0.5) * period
stop when time > $&pause
resume
wrdata {data} {vectors} v(xpll.cp_out) v(xpll.xcp.dum)
.endc
.end
"""
