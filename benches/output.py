# ============================================================================
#  output.py  fabric-clock output path through divide changes
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from namlc import spice  # noqa: E402
from namlc.measure import crossings, edges_before  # noqa: E402

# ----------------------------------------------------------------------------
#  Stimulus
# ----------------------------------------------------------------------------

FVCO = 7.68e9
TANK_SWING = 0.45          # V peak on each side
TANK_SOURCE = 100.0        # Ohm on each side
STEPS_PER_CYCLE = 50
EDGE = 100e-12             # logic output edge

# The logic cycle is cut from 12.5 ns to 1 ns to keep the run short. The
# post-divider sees only the order of the edges and their spacing in output
# clock cycles, which stays at least three cycles at every setting.
LOGIC_CYCLE = 1.0e-9

# The narrowest pulse after a tap change moves by about 1 % with the phase
# of the request against the divided clocks. Every event therefore lies a
# whole number of /8 cycles from a round time, which holds its phase while
# the windows between events are resized.
CYCLE_8 = 8 / FVCO

# The first enable waits for the converters' AC coupling to settle from the
# operating point, which the product does long before its output is enabled.
# The slicer's coupling settles within 4 ns at every corner.
ENABLE  = 6.0e-9  - 1 * CYCLE_8
RESET   = 13.5e-9 - 3 * CYCLE_8
WRITE_8 = 26.0e-9 - 5 * CYCLE_8
WRITE_2 = 42.5e-9 - 6 * CYCLE_8
STOP    = 56.2e-9 - 7 * CYCLE_8

# (time, out_en, div_sel1, div_sel0)
EVENTS = [
    (0.0,                          0, 0, 0),
    (ENABLE,                       1, 0, 0),
    (RESET,                        0, 0, 1),
    (RESET + 4 * LOGIC_CYCLE,      1, 0, 1),
    (WRITE_8,                      0, 0, 1),
    (WRITE_8 + 4 * LOGIC_CYCLE,    0, 1, 0),
    (WRITE_8 + 8 * LOGIC_CYCLE,    1, 1, 0),
    (WRITE_2,                      0, 1, 0),
    (WRITE_2 + 4 * LOGIC_CYCLE,    0, 0, 0),
    (WRITE_2 + 8 * LOGIC_CYCLE,    1, 0, 0),
]

# Settled windows, each holding a whole number of output cycles and a half,
# and ending at least 0.3 ns before the next write. Each starts after the
# gate has reopened, which takes three ck8 cycles from the request (3.1 ns
# with the /4 tap). The narrowest pulse is read over the whole run, so the
# windows need only be long enough to count a wrong divide.
WINDOWS = [
    ("div2_first", 2, ENABLE + 3.0e-9,   7.5),
    ("div4",       4, RESET + 8.0e-9,    3.5),
    ("div8",       8, WRITE_8 + 11.5e-9, 3.5),
    ("div2_last",  2, WRITE_2 + 10.5e-9, 6.5),
]

# The nominal half-period of a pulse is that of the fastest setting in force
# from this long before it, which covers the gate's retiming latency.
LOOKBACK = 5e-9


def divide_of(div_sel1, div_sel0):
    if div_sel1:
        return 8
    return 4 if div_sel0 else 2


def pwl_inverted(column, vdd):
    """PWL of the complement of one event column, for a driving inverter."""
    points = []
    level = None
    for event in EVENTS:
        time, value = event[0], event[column]
        new = 0.0 if value else vdd
        if level is None:
            points.append((0.0, new))
        elif new != level:
            points.append((time, level))
            points.append((time + EDGE, new))
        level = new
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def deck(header, netlist, vdd):
    step = 1.0 / FVCO / STEPS_PER_CYCLE
    logic = []
    for name, column in (("out_en", 1), ("div_sel1", 2), ("div_sel0", 3)):
        logic.append(f"vsrc_{name} src_{name} 0 pwl({pwl_inverted(column, vdd)})")
        logic.append(f"xlp_{name} {name} src_{name} vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u")
        logic.append(f"xln_{name} {name} src_{name} 0 0 sg13_lv_nmos w=0.5u l=0.13u")
    logic = "\n".join(logic)
    return f"""fabric-clock output path
* ============================================================================
*  output.sp  fabric-clock output path through divide changes
* ============================================================================
.include {header}
.include {netlist}
.option method=trap

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------
vdd       vdd       0 {{vdd}}
vdd_bias  vdd_bias  0 {{vdd}}
vdd_logic vdd_logic 0 {{vdd}}

* ----------------------------------------------------------------------------
*  Oscillator stand-in, tank swing through a source resistance
* ----------------------------------------------------------------------------
vtank_p src_p 0 sin({{vdd/2}} {TANK_SWING} {FVCO:.6e} 0 0 0)
vtank_n src_n 0 sin({{vdd/2}} {TANK_SWING} {FVCO:.6e} 0 0 180)
rtank_p src_p tank_p {TANK_SOURCE}
rtank_n src_n tank_n {TANK_SOURCE}

* ----------------------------------------------------------------------------
*  Bias, unused outputs into their users' diodes
* ----------------------------------------------------------------------------
xbias 0 ib_cp ib_vco ib_div1 ib_div2 ib_c2c_fb ib_c2c_out ib_mux ib_win
+ vmid vwin_hi vwin_lo vdd_bias 0 bias
xdcp  ib_cp  ib_cp  0 0 sg13_lv_nmos w=1u l=0.26u
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=0.26u
xdwin ib_win ib_win 0 0 sg13_lv_nmos w=1u l=0.26u

* ----------------------------------------------------------------------------
*  Dividers, loaded as in the product
* ----------------------------------------------------------------------------
* second stage at two thirds of the first's tail, as in the power budget
xdiv1 tank_p tank_n ib_div1 div2_p div2_n vdd 0 cml_div2 scale=1
xdiv2 div2_p div2_n ib_div2 div4_p div4_n vdd 0 cml_div2 scale=0.67
xfb   div4_p div4_n ib_c2c_fb fb vdd 0 cml2cmos
cfb   fb 0 5f

* The dividers are symmetric and would stay in their balanced operating
* point under a balanced clock, so each output pair starts apart.
.ic v(div2_p)={vdd:.3f} v(div2_n)={vdd - 0.4:.3f} v(div4_p)={vdd:.3f} v(div4_n)={vdd - 0.4:.3f}

* The operating point failed now and then at ss_cold on the selector's tail
* gates, which float while their switches are both near off. A 1 TOhm shunt
* on every node lets it converge and moves no current that the bench reads.
.option rshunt=1e12

* ----------------------------------------------------------------------------
*  Output path
* ----------------------------------------------------------------------------
vm_mux vdd vdd_mux 0
vm_c2c vdd vdd_c2c 0
xmux  div2_p div2_n div4_p div4_n sel_tap ib_mux_in mux_p mux_n vdd_mux 0 outmux
xc2c  mux_p mux_n ib_c2c_in ck vdd_c2c 0 cml2cmos
vi_mux ib_mux ib_mux_in 0
vi_c2c ib_c2c_out ib_c2c_in 0
xdiv8 ck ck8 vdd 0 tspc_div2
xpost ck ck8 div_sel0 div_sel1 out_en out sel_tap vdd 0 postdiv
xdrv  out clk_out vdd 0 outdrv
cload clk_out 0 100f

* ----------------------------------------------------------------------------
*  Logic outputs, real edges through a kit inverter
* ----------------------------------------------------------------------------
{logic}

.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {STOP:.4e} 0 {step:.4e}
wrdata output.txt v(clk_out) i(vdd) v(sel_tap) v(ck) v(ck8) v(out) i(vm_mux) i(vm_c2c) i(vi_mux) i(vi_c2c) v(mux_p) v(xc2c.amp)
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Measurements
# ----------------------------------------------------------------------------

def settings():
    """(time, divide) of each div_sel change, first entry at time 0."""
    changes = []
    for time, _, div_sel1, div_sel0 in EVENTS:
        divide = divide_of(div_sel1, div_sel0)
        if not changes or changes[-1][1] != divide:
            changes.append((time, divide))
    return changes


def fastest_divide(start, stop):
    changes = settings()
    divide = None
    for index, (time, value) in enumerate(changes):
        end = changes[index + 1][0] if index + 1 < len(changes) else np.inf
        if time <= stop and end >= start - LOOKBACK:
            divide = value if divide is None else min(divide, value)
    return divide


def pulse_edges(time, clock, level):
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    if edges.size < 3:
        raise ValueError(f"clk_out has {edges.size} crossings of vdd/2, too few for a pulse")
    return edges


def narrowest_pulse(edges):
    widths = np.diff(edges)
    ratios = np.array([width * FVCO * 2 / fastest_divide(start, start + width)
                       for start, width in zip(edges[:-1], widths)])
    worst = int(np.argmin(widths))
    return widths[worst], float(ratios.min()), edges[worst]


def narrowest_pulse_between(edges, start, stop):
    """Narrowest pulse within [start, stop], None when there is none."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        return None
    return float(np.diff(inside).min())


def window_figures(time, clock, current, level, vdd):
    count_deviation = 0
    swing_min = np.inf
    currents = {}
    rises = crossings(time, clock, level, "rise")
    for name, divide, start, cycles in WINDOWS:
        length = cycles * divide / FVCO
        stop = start + length
        inside = rises[(rises >= start) & (rises < stop)]
        count_deviation = max(count_deviation, int(np.floor(abs(inside.size - cycles))))

        # a dead window still gets a swing, taken over the whole window
        span = (time >= start) & (time <= stop)
        if np.count_nonzero(span) < 10:
            raise ValueError(f"{name}: too few samples in the window")
        if inside.size < 2:
            swing_min = min(swing_min, clock[span].max() - clock[span].min())
        for first, last in zip(inside[:-1], inside[1:]):
            cycle = (time >= first) & (time <= last)
            swing_min = min(swing_min, clock[cycle].max() - clock[cycle].min())
        currents[name] = -np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0])
    return count_deviation, 100.0 * swing_min / vdd, currents


def stage_figures(time, vectors, window):
    """Tail current, reference current and swing of the selector and the converter."""
    name, divide, start, cycles = window
    span = (time >= start) & (time <= start + cycles * divide / FVCO)
    if np.count_nonzero(span) < 10:
        raise ValueError(f"{name}: too few samples for the stage figures")
    return {
        "mux_i_ma":     1e3 * float(np.mean(vectors[6][span])),
        "c2c_i_ma":     1e3 * float(np.mean(vectors[7][span])),
        "ib_mux_ua":    1e6 * float(np.mean(vectors[8][span])),
        "ib_c2c_out_ua": 1e6 * float(np.mean(vectors[9][span])),
        "mux_swing_v":  float(np.ptp(vectors[10][span])),
        "c2c_amp_swing_v": float(np.ptp(vectors[11][span])),
    }


# ----------------------------------------------------------------------------
#  Run
# ----------------------------------------------------------------------------

def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    time, vectors = spice.run("output", text, ["output.txt"]).data[0]
    clock, current = vectors[0], vectors[1]
    if time[-1] < 0.99 * STOP:
        raise spice.SimulationError(f"transient stopped at {time[-1]:.3e} s")
    level = vdd / 2

    # The gate's clamp holds clk_out low until the first enable.
    startup_edges = edges_before(time, clock, level, ENABLE, idle="low")

    edges = pulse_edges(time, clock, level)
    width, ratio, at = narrowest_pulse(edges)
    reset_width = narrowest_pulse_between(edges, RESET - 1e-9, RESET + 4 * LOGIC_CYCLE + 2e-9)
    count_deviation, swing_pct, currents = window_figures(time, clock, current, level, vdd)

    figures = {
        "narrowest_pulse_ps":    width * 1e12,
        "narrowest_pulse_at_ns": at * 1e9,
        "narrowest_pulse_ratio": ratio,
    }
    if reset_width is not None:
        figures["reset_narrowest_pulse_ps"] = reset_width * 1e12
    figures["startup_edges"] = startup_edges
    figures["count_error"] = count_deviation
    figures["swing_min_pct"] = swing_pct
    for name in ("div2_first", "div4", "div8"):
        figures[f"supply_current_{name}_ma"] = currents[name] * 1e3

    # selector and converter at the /2 tap
    figures.update(stage_figures(time, vectors, WINDOWS[0]))
    spice.report(figures)


if __name__ == "__main__":
    main()
