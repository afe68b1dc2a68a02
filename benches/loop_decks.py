# ============================================================================
#  loop_decks.py  deck text for the loop bench
# ============================================================================

import numpy as np

REF_HZ = 312.5e6
DIVIDE = 24
PRESCALE = 4
EDGE_S = 50e-12
SOURCE_OHM = 50

UNUSED_BIAS = ["ib_cp", "ib_div2", "ib_c2c_fb", "ib_c2c_out", "ib_mux", "ib_win"]


def _head(title, header, netlist):
    return f"""{title}
* ============================================================================
*  {title}
* ============================================================================

.include {header}
.include {netlist}
.option method=trap
"""


def _bias_loads(names, indent=""):
    # Each ib_* user has a diode to vss, so an idle output gets one as well.
    return "".join(f"xmld_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=0.5u\n"
                   for name in names)


def _code(prefix, value, bits, vdd):
    return "".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if value >> bit & 1 else 0}\n"
                   for bit in range(bits))


# ----------------------------------------------------------------------------
#  Open-loop oscillator
# ----------------------------------------------------------------------------

def open_loop(header, netlist, vdd, band, vctrl, stop, step, data):
    """vco_core, coil and bias with the first CML stage as load."""
    return _head(f"loop bench open-loop oscillator, band {band}, vctrl {vctrl:.3f} V",
                 header, netlist) + f"""
vsup   vdd 0 {vdd}
vhold  hold 0 0
vctrl  vctrl 0 {vctrl}
{_code("band", band, 3, vdd)}
xbias  hold ib_cp ib_vco ib_div1 ib_div2 ib_c2c_fb ib_c2c_out ib_mux ib_win
+      vmid vwin_hi vwin_lo vdd 0 bias
{_bias_loads(UNUSED_BIAS)}
xcore  vctrl vmid band0 band1 band2 ib_vco tank_p tank_n vdd 0 vco_core
xcoil  tank_p tank_n 0 coil
xdiv1  tank_p tank_n ib_div1 div2_p div2_n vdd 0 cml_div2 scale=1

* kick
.ic v(tank_p)={vdd / 2 + 0.1} v(tank_n)={vdd / 2 - 0.1}

.tran {step} {stop} 0 {step}
.control
save v(tank_p) v(tank_n) v(vmid)
run
wrdata {data} v(tank_p) v(tank_n) v(vmid)
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Settling run: behavioural oscillator and dividers
# ----------------------------------------------------------------------------

def settling(header, netlist, vdd, fit, vlock, phase0, first_count, ref_delay, stop, step, data):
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

* C3 of the loop filter leaves 0.2 pF to the varactor control node
nvco   vctrl osc_p osc_n 0 vco_fit
.model vco_fit vco_behav f0={f0} v0={v0} k1={k1} k2={k2} fnom={DIVIDE * REF_HZ}
+      phase0={phase0} divide={PRESCALE} cin=0.2p vcm={vdd / 2} amp={vdd / 2}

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

.ic v(vctrl)={vlock} v(cp_out)={vlock} v(xlf.c1)={vlock}

.tran {step} {stop} 0 {step}
.control
save v(ref_ck) v(fb) v(vctrl)
run
wrdata {data} v(ref_ck) v(fb) v(vctrl)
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
            f"cvco_{name} vctrl_{name} 0 0.2p"]
        saves += [f"v(ref_{name})", f"v(fb_{name})", f"i(vpump_{name})", f"i(vleak_{name})"]
        ics += [f"v(lf_{name})={vlock}", f"v(vctrl_{name})={vlock}", f"v(xlf_{name}.c1)={vlock}",
                f"v(cp_{name})={vlock}"]
    lines += ["", ".ic " + " ".join(ics), "",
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

def reference_pwl(vdd, delay, stop, step_at, step_s):
    """Reference with real edges, every edge from step_at on delayed by step_s."""
    period = 1 / REF_HZ
    points = [(0.0, 0.0)]
    level = 0.0
    edge = delay
    while edge < stop:
        shift = step_s if edge >= step_at else 0.0
        target = vdd if level == 0.0 else 0.0
        points.append((edge + shift, level))
        points.append((edge + shift + EDGE_S, target))
        level = target
        edge += period / 2
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def transistor(pll_core, header, netlist, vdd, band, vlock, ref_delay, enable_at,
               step_at, step_s, stop, step, data):
    pwl = reference_pwl(vdd, ref_delay, stop, step_at, step_s)
    return _head("loop bench transistor run, whole deck", header, netlist) + f"""
* 10 nS from every node to ground gives the dynamic nodes of the TSPC
* dividers a DC path, without which the operating point fails. It leaks
* 6 nA from vctrl, which offsets the phase by 0.3 ps.
.option rshunt=1e8

.include {pll_core}

vsup   vdd 0 {vdd}
vhold  hold 0 0
vholdb holdb 0 {vdd}
ven    cp_en 0 pwl(0 0 {enable_at} 0 {enable_at + EDGE_S} {vdd})
{_code("band", band, 3, vdd)}
{_code("trim", 0b011, 3, vdd)}
{_code("div_sel", 0b01, 2, vdd)}
vouten out_en 0 {vdd}
vref   ref_src 0 pwl({pwl})
rref   ref_src ref_in {SOURCE_OHM}

xpll   ref_in band0 band1 band2 trim0 trim1 trim2 hold holdb cp_en
+      div_sel0 div_sel1 out_en clk_out clk_logic clk_window out_of_window vctrl
+      fb_ck vdd 0 pll_core
cload  clk_out 0 100f

* preset for the fitted lock voltage, with a kick to the tank
.ic v(vctrl)={vlock} v(xpll.cp_out)={vlock} v(xpll.xlf.c1)={vlock}
+   v(xpll.tank_p)={vdd / 2 + 0.1} v(xpll.tank_n)={vdd / 2 - 0.1}

.tran {step} {stop} 0 {step}
.control
save v(xpll.tank_p) v(xpll.tank_n) v(xpll.ref_ck) v(fb_ck) v(vctrl)
run
wrdata {data} v(xpll.tank_p) v(xpll.tank_n) v(xpll.ref_ck) v(fb_ck) v(vctrl)
.endc
.end
"""
