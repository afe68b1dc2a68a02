#!/usr/bin/env python3
# ============================================================================
#  cml_div2.py  CML divider chain testbench
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
#  Settings
# ----------------------------------------------------------------------------

HEADER    = os.environ["SIGNOFF_HEADER"]
NETLIST   = os.environ["SIGNOFF_NETLIST"]

TANK_SWING   = 0.6                     # V peak per side, low end of the tank
TANK_HIGH    = 1.0                     # V peak per side, high end of the tank
SOURCE_OHMS  = 50
CHECK_GHZ    = (6.8, 7.5, 8.4)
SWEEP_GHZ    = [5.0 + 0.5 * k for k in range(13)]
SENSE_GHZ    = (5.0, 6.8, 7.5, 8.4, 10.0)
SENSE_LIMITS = (0.02, 0.6)
SENSE_STEPS  = 5
CYCLES       = 48
STEPS        = 50
SETTLE       = 0.4                     # share of the run left out of every figure

# Master and slave outputs of both stages at power-up, 1 meaning p high
START_STATES = ((1, 1), (1, 0), (0, 1), (0, 0))

DECK = """\
cml_div2 chain testbench
* ============================================================================
*  cml_div2 chain deck, written by benches/cml_div2.py
* ============================================================================
.include {header}
.include {netlist}

* supplies
vdd   vdd   0 {{vdd}}
vdd1  vdd1  0 {{vdd}}
vdd2  vdd2  0 {{vdd}}
vddm  vddm  0 {{vdd}}
vddb  vddb  0 {{vdd}}

* oscillator tank, its common mode and swing through the source resistance
vsp   sp    0 dc {{vdd/2}} sin({{vdd/2}} {amplitude} {frequency} 0 0 0)
vsn   sn    0 dc {{vdd/2}} sin({{vdd/2}} {amplitude} {frequency} 0 0 180)
rsp   sp    tank_p {source_ohms}
rsn   sn    tank_n {source_ohms}

* bias block, unused outputs into their users' diodes
xbias 0 ib_cp ib_vco ib1b ib2b ibcb ib_c2c_out ibmb ib_win vmid vwin_hi vwin_lo vddb 0 bias
xdcp  ib_cp  ib_cp  0 0 sg13_lv_nmos w=1u l=0.26u
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=0.26u
xdwin ib_win ib_win 0 0 sg13_lv_nmos w=1u l=0.26u
xdout ib_c2c_out ib_c2c_out 0 0 sg13_lv_nmos w=1u l=0.26u
vi1   ib1b  ib1    0
vi2   ib2b  ib2    0
vic   ibcb  ibc    0
vim   ibmb  ibm    0

* divider chain with its real loads
x1    tank_p tank_n ib1 div2_p div2_n vdd1 0 cml_div2 scale=1
x2    div2_p div2_n ib2 div4_p div4_n vdd2 0 cml_div2 scale=0.67
xmux  div2_p div2_n div4_p div4_n vdd ibm mux_p mux_n vddm 0 outmux
xc2c  div4_p div4_n ibc div4_ck vdd 0 cml2cmos
ctspc div4_ck 0 6f

.ic v(x1.m_p)={m1_p} v(x1.m_n)={m1_n} v(x1.q_p)={q1_p} v(x1.q_n)={q1_n}
.ic v(x2.m_p)={m2_p} v(x2.m_n)={m2_n} v(x2.q_p)={q2_p} v(x2.q_n)={q2_n}
.option method=trap
.tran {step} {stop} 0 {step}
.control
run
wrdata {data} v(tank_p) v(tank_n) v(div2_p) v(div2_n) v(div4_p) v(div4_n) i(vdd1) i(vdd2) v(mux_p) v(mux_n) i(vddm) i(vi1) i(vi2) i(vim)
.endc
.end
"""


# ----------------------------------------------------------------------------
#  One run
# ----------------------------------------------------------------------------

def level(state, vdd):
    return (vdd, vdd - 0.3) if state else (vdd - 0.3, vdd)


def simulate(frequency_ghz, amplitude, state=(1, 1)):
    vdd = float(os.environ["SIGNOFF_VDD"])
    frequency = frequency_ghz * 1e9
    tag = f"div_{frequency_ghz:.2f}_{amplitude:.4f}_{state[0]}{state[1]}"
    data = tag + ".txt"
    master, slave = level(state[0], vdd), level(state[1], vdd)
    deck = DECK.format(
        header=HEADER, netlist=NETLIST, amplitude=amplitude, frequency=frequency,
        source_ohms=SOURCE_OHMS, step=1 / frequency / STEPS, stop=CYCLES / frequency,
        data=data, m1_p=master[0], m1_n=master[1], q1_p=slave[0], q1_n=slave[1],
        m2_p=master[0], m2_n=master[1], q2_p=slave[0], q2_n=slave[1])
    time, vectors = spice.run(tag, deck, [data]).data[0]
    if time[-1] < 0.99 * CYCLES / frequency:
        raise spice.SimulationError(f"{tag} stopped at {time[-1]:.3e} s")
    return evaluate(time, vectors, CYCLES / frequency)


def divides(fast, slow, minimum):
    if slow.size < minimum:
        return False
    return bool(np.all(measure.cycle_counts(fast, slow) == 2))


def evaluate(time, vectors, stop):
    start = SETTLE * stop
    keep = time >= start
    tank = vectors[0] - vectors[1]
    first = vectors[2] - vectors[3]
    second = vectors[4] - vectors[5]
    edges_in = measure.crossings(time[keep], tank[keep], 0.0)
    edges_1 = measure.crossings(time[keep], first[keep], 0.0)
    edges_2 = measure.crossings(time[keep], second[keep], 0.0)
    if edges_in.size < 0.9 * (1 - SETTLE) * CYCLES:
        raise RuntimeError("input clock edges missing")
    count = int((1 - SETTLE) * CYCLES)
    return {
        "div1": divides(edges_in, edges_1, count // 2 - 2),
        "div2": divides(edges_1, edges_2, count // 4 - 2),
        "swing1": np.ptp(vectors[2][keep]),
        "swing2": np.ptp(vectors[4][keep]),
        "cm1": np.mean(vectors[2][keep]),
        "cm2": np.mean(vectors[4][keep]),
        "low1": np.min(vectors[2][keep]),
        "current1": -np.mean(vectors[6][keep]),
        "current2": -np.mean(vectors[7][keep]),
        "swing_mux": np.ptp(vectors[8][keep]),
        "current_mux": -np.mean(vectors[10][keep]),
        "ib1": np.mean(vectors[11][keep]),
        "ib2": np.mean(vectors[12][keep]),
        "ib_mux": np.mean(vectors[13][keep]),
    }


def label(frequency_ghz):
    return f"{frequency_ghz:.1f}".replace(".", "g")


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def main():
    figures = {}

    # divide ratio, swing and current on the locked range and its margins
    for frequency_ghz in CHECK_GHZ:
        result = simulate(frequency_ghz, TANK_SWING)
        name = label(frequency_ghz)
        figures.update({
            f"div1_ok_{name}":   int(result["div1"]),
            f"div2_ok_{name}":   int(result["div2"]),
            f"swing1_v_{name}":  result["swing1"],
            f"swing2_v_{name}":  result["swing2"],
            f"cm1_v_{name}":     result["cm1"],
            f"cm2_v_{name}":     result["cm2"],
            f"i_div1_ma_{name}": result["current1"] * 1e3,
            f"i_div2_ma_{name}": result["current2"] * 1e3,
            f"swing_mux_v_{name}": result["swing_mux"],
            f"i_mux_ma_{name}":  result["current_mux"] * 1e3,
        })
        if frequency_ghz == 7.5:
            figures.update(ib_div1_ua=result["ib1"] * 1e6, ib_div2_ua=result["ib2"] * 1e6,
                           ib_mux_ua=result["ib_mux"] * 1e6)

    # current at the high end of the tank swing
    result = simulate(7.5, TANK_HIGH)
    figures["div1_ok_7g5_swing_high"] = int(result["div1"])
    figures["i_div1_ma_7g5_swing_high"] = result["current1"] * 1e3

    # every power-up state of master and slave
    good = 0
    for state in START_STATES:
        result = simulate(7.5, TANK_SWING, state)
        good += int(result["div1"] and result["div2"])
    figures["powerup_states_ok"] = good

    # coarse sweep, contiguous range around 7.5 GHz
    passing = {f: simulate(f, TANK_SWING)["div1"] for f in SWEEP_GHZ}
    if not passing[7.5]:
        figures.update(div_fmin_ghz=0.0, div_fmax_ghz=0.0)
    else:
        index = SWEEP_GHZ.index(7.5)
        low = high = index
        while low > 0 and passing[SWEEP_GHZ[low - 1]]:
            low -= 1
        while high < len(SWEEP_GHZ) - 1 and passing[SWEEP_GHZ[high + 1]]:
            high += 1
        figures.update(div_fmin_ghz=SWEEP_GHZ[low], div_fmax_ghz=SWEEP_GHZ[high])

    # sensitivity, smallest swing per side that still divides
    for frequency_ghz in SENSE_GHZ:
        low, high = SENSE_LIMITS
        if not simulate(frequency_ghz, high)["div1"]:
            figures[f"sense_mv_{label(frequency_ghz)}"] = high * 1e3 * 2
            continue
        for _ in range(SENSE_STEPS):
            middle = 0.5 * (low + high)
            if simulate(frequency_ghz, middle)["div1"]:
                high = middle
            else:
                low = middle
        figures[f"sense_mv_{label(frequency_ghz)}"] = high * 1e3

    spice.report(figures)


if __name__ == "__main__":
    main()
