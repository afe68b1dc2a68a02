#!/usr/bin/env python3
# ============================================================================
#  vco_bands.py  oscillator band plan over the control window
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import bands, osc, spice, tuning  # noqa: E402

BANDS        = range(8)
# Every band run is read over the same late window. The three-window
# extrapolation of the open-loop runs switched on for some runs and not others
# at this length, which moved single bands by 30 to 40 MHz.
STOP         = 5.5e-9
SETTLED      = 3.5e-9          # start of the measured part
MIN_SWING    = 0.2             # differential peak (V)
MIN_CYCLES   = 12
SEARCH_ERROR = 55e6            # count error of the band search (Hz)
SWEEP_EDGE   = 0.2             # DC sweep of vctrl from here to vdd less this (V)
SWEEP_STEP   = 0.5e-3

# The drift runs hold the varactor bias at its operating point. Free, the
# start-up pushes it 20 to 50 mV up, and the replica takes hundreds of ns to
# pull it back, at a rate that depends on temperature.
DRIFT_BAND    = 4
DRIFT_TEMPS   = (-40, 125)
DRIFT_STOP    = 12e-9
DRIFT_SETTLED = 10e-9

# The core alone runs at the bias divider's window taps, 5/16 and 11/16 of vdd,
# from an ideal 20 uA and vmid, with vctrl behind R3. C3 is part of the core.
CORE_WINDOW  = 3 / 16
CORE_IB      = 20e-6
CORE_R3      = 1e3


# ----------------------------------------------------------------------------
#  Window comparator and locked vmid
# ----------------------------------------------------------------------------

def window_deck(header, netlist, vdd, sweep=True):
    """Bias with hold low, core, filter and window comparator at DC.

    vctrl follows cp_out through R3, so the sweep of cp_out moves vctrl.
    """
    dc = (f"dc vcp {SWEEP_EDGE} {vdd - SWEEP_EDGE:.4f} {SWEEP_STEP}\n"
          "wrdata sweep.txt v(vctrl) v(out_of_window) v(vmid)")
    return f"""window comparator trip points and locked vmid
.include {header}
.include {netlist}

{osc.supply_and_bias(vdd, DRIFT_BAND, ("ib_cp", "ib_div1", "ib_div2", "ib_c2c_fb", "ib_c2c_out", "ib_mux"))}

vcp    cp_out 0 {vdd / 2}
xlf    cp_out vctrl vmid hold holdb vdd 0 loopfilter
xwin   vctrl vwin_hi vwin_lo ib_win out_of_window vdd 0 vctrl_window
xcore  vctrl vmid band0 band1 band2 ib_vco tank_p tank_n vdd 0 vco_core
xcoil  tank_p tank_n 0 coil

.control
op
wrdata vmid.txt v(vmid) v(xcore.vbias)
{dc if sweep else ""}
quit
.endc
.end
"""


def window(header, netlist, vdd):
    """(vmid with hold low, low trip point, high trip point)."""
    result = spice.run("window", window_deck(header, netlist, vdd), ["vmid.txt", "sweep.txt"])
    (_, point), (_, sweep) = result.data
    vmid = float(point[0][-1])
    low, high = bands.trip_points(sweep[0], sweep[1], vdd / 2, vmid)
    return vmid, low, high


def varactor_bias(header, netlist, vdd, name):
    """Operating point of the varactor bias node with hold low."""
    result = spice.run(name, window_deck(header, netlist, vdd, sweep=False), ["vmid.txt"])
    return float(result.data[0][1][1][-1])


# ----------------------------------------------------------------------------
#  Oscillator runs
# ----------------------------------------------------------------------------

def at_temperature(header, temp):
    """A header that moves the corner to another temperature."""
    path = os.path.join(spice.run_folder(), f"header_{temp:+d}.spice")
    with open(path, "w") as stream:
        stream.write(f".include {header}\n.temp {temp}\n")
    return path


def held_bias(text, level):
    """An oscillator deck with the varactor bias node held at level."""
    anchor = "\n.control\n"
    if text.count(anchor) != 1:
        raise ValueError("oscillator deck has no single .control section")
    hold = f"\n* varactor bias at its operating point\nvbias_held xcore.vbias 0 {level:.6f}\n"
    return text.replace(anchor, hold + anchor)


def core_deck(point, header, netlist, vdd, data):
    """Core and coil alone, on an ideal tail reference and vmid."""
    step = 1 / (osc.STEPS * osc.F_NOMINAL)
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd if point.band >> bit & 1 else 0}"
                     for bit in range(3))
    level = point.vctrl
    return f"""oscillator core alone, band {point.band}, vctrl {level:.4f} V
.include {header}
.include {netlist}
.option method=trap

vsup   vdd  0 {vdd}
vmid   vmid 0 {vdd / 2}
iib    vdd  ib {CORE_IB}
{bits}

vcp    cp_out 0 {level}
rr3    cp_out vctrl {CORE_R3}

xcore  vctrl vmid band0 band1 band2 ib tank_p tank_n vdd 0 vco_core
xcoil  tank_p tank_n 0 coil

.ic v(vctrl)={level} v(tank_p)={vdd / 2 + osc.KICK_V} v(tank_n)={vdd / 2 - osc.KICK_V}

.tran {step:.5g} {STOP:.5g} 0 {step:.5g}
.control
run
wrdata {data} v(tank_p) v(tank_n) v(vctrl) v(vmid)
quit
.endc
.end
"""


def job(name, text):
    return spice.Job(name, text, (f"{name}.txt",))


def frequencies(jobs, reading):
    """{name: (frequency in Hz, vmid at the end)} of every run, each read over
    reading[name], a (start, stop) pair."""
    results = spice.run_all(jobs)
    found = {}
    for name, result in results.items():
        time, vectors = result.data[0]
        start, stop = reading[name]
        try:
            hertz = bands.oscillation(time, vectors[0] - vectors[1], start, stop, MIN_SWING,
                                      MIN_CYCLES)
        except ValueError as failure:
            raise spice.SimulationError(f"{name}: {failure}") from None
        found[name] = (hertz, osc.vmid_of(result))
    return found


# ----------------------------------------------------------------------------
#  Band plan
# ----------------------------------------------------------------------------

def band_plan(f, vlo, vhi, figures):
    low = [f[f"band{band}_vlo"] for band in BANDS]
    high = [f[f"band{band}_vhi"] for band in BANDS]
    ranges = bands.band_ranges(low, high)
    gains = bands.gains(low, high, vhi - vlo)
    figures["kvco_sign"] = bands.gain_sign(gains)
    cover_low, cover_high = bands.coverage(ranges, osc.F_NOMINAL)
    figures["cover_low_ghz"] = cover_low / 1e9
    figures["cover_high_ghz"] = cover_high / 1e9
    figures["overlap_min_pct"] = float(min(bands.overlaps(ranges)))
    figures["width_min_mhz"] = float(min(bands.widths(low, high))) / 1e6
    figures["gain_spread"] = bands.gain_spread(gains)
    figures["kvco_min_mhz_per_v"] = float(min(np.abs(gains))) / 1e6
    figures["kvco_max_mhz_per_v"] = float(max(np.abs(gains))) / 1e6
    return low, high


def pll():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    vmid, vlo, vhi = window(header, netlist, vdd)
    levels = {"vlo": vlo, "vmid": vmid, "vhi": vhi}

    jobs = []
    for band in BANDS:
        for label, level in levels.items():
            name = f"band{band}_{label}"
            text = osc.deck(osc.Point(band, level), header, netlist, vdd, f"{name}.txt", STOP)
            jobs.append(job(name, text))
    reading = {item.name: (SETTLED, STOP) for item in jobs}
    for temp in DRIFT_TEMPS:
        name = f"drift_{'m' if temp < 0 else 'p'}{abs(temp)}"
        shifted = at_temperature(header, temp)
        level = varactor_bias(shifted, netlist, vdd, f"{name}_op")
        text = osc.deck(osc.Point(DRIFT_BAND, vmid), shifted, netlist, vdd, f"{name}.txt",
                        DRIFT_STOP)
        jobs.append(job(name, held_bias(text, level)))
        reading[name] = (DRIFT_SETTLED, DRIFT_STOP)
    runs = frequencies(jobs, reading)
    f = {name: hertz for name, (hertz, _) in runs.items()}

    figures = {"vmid_locked_v": vmid, "trip_lo_v": vlo, "trip_hi_v": vhi,
               "window_mv": 1e3 * (vhi - vlo)}
    figures["vmid_run_shift_mv"] = 1e3 * max(abs(end - vmid) for name, (_, end) in runs.items()
                                             if not name.startswith("drift"))
    low, high = band_plan(f, vlo, vhi, figures)
    for band in BANDS:
        for label in levels:
            figures[f"band{band}_{label}_ghz"] = f[f"band{band}_{label}"] / 1e9

    # reserve after the search error and the drift of a locked band
    steps = bands.steps([f[f"band{band}_vmid"] for band in BANDS])
    drift = f["drift_p125"] - f["drift_m40"]
    widths = bands.widths(low, high)
    figures["step_max_mhz"] = float(max(steps)) / 1e6
    figures["drift_mhz"] = abs(drift) / 1e6
    figures["reserve_mhz"] = bands.reserve(widths, steps, SEARCH_ERROR, drift) / 1e6

    # points of make tuning
    target = os.environ.get("TUNING_PLOT_DATA")
    if target:
        points = [(band, level, f[f"band{band}_{label}"])
                  for band in BANDS for label, level in levels.items()]
        tuning.write(target, {"trip_lo_v": vlo, "vmid_v": vmid, "trip_hi_v": vhi}, points)
    spice.report(figures)


def core():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vlo, vhi = vdd / 2 - CORE_WINDOW * vdd, vdd / 2 + CORE_WINDOW * vdd

    jobs = []
    for band in BANDS:
        for label, level in (("vlo", vlo), ("vhi", vhi)):
            name = f"band{band}_{label}"
            text = core_deck(osc.Point(band, level), header, netlist, vdd, f"{name}.txt")
            jobs.append(job(name, text))
    runs = frequencies(jobs, {item.name: (SETTLED, STOP) for item in jobs})
    f = {name: hertz for name, (hertz, _) in runs.items()}

    figures = {}
    band_plan(f, vlo, vhi, figures)
    for band in BANDS:
        for label in ("vlo", "vhi"):
            figures[f"band{band}_{label}_ghz"] = f[f"band{band}_{label}"] / 1e9
    spice.report(figures)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["core"]:
            core()
        elif sys.argv[1:]:
            raise ValueError(f"unknown arguments {sys.argv[1:]}, expected none or 'core'")
        else:
            pll()
    except (spice.SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"vco_bands: {failure}", file=sys.stderr)
        sys.exit(1)
