# ============================================================================
#  pfd_pump.py  detector path testbench: refbuf, pfd, pump, filter
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from namlc import pumpfig, spice  # noqa: E402
from namlc.osc import CORE_VCTRL_F  # noqa: E402
from namlc.measure import crossings, pulse_widths  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
VMID = VDD / 2
WINDOW = 0.225
REF_PERIOD = 3.2e-9
EDGE = 100e-12

# Charge into the filter counts negative for a leading reference, since up
# drives the sink in pll_core, so charges are multiplied by SENSE.
SENSE = -1

# R1 and R3 are read from the loop filter's own lines in the netlist
FILTER_RESISTORS = ("xr1", "xr3")


class BenchFailure(Exception):
    pass


# ----------------------------------------------------------------------------
#  Running ngspice
# ----------------------------------------------------------------------------

def deck_head(title):
    return [title,
            f".include {HEADER}",
            f".include {NETLIST}",
            ".option method=trap",
            "vdd vdd 0 {vdd}",
            "vhi hi 0 {vdd}",
            "vmid vmid 0 {vdd/2}",
            ""]


def run_deck(name, lines, outputs):
    """Run a deck; return the (time, vectors) of each output file."""
    return spice.run(name, "\n".join(lines) + "\n.end\n", outputs).data


# ----------------------------------------------------------------------------
#  Pump currents over the window
# ----------------------------------------------------------------------------

def pump_lines(name, up, dn, trim, enable, out):
    """One pump with static switch inputs and its own 10 uA reference."""
    level = {1: "hi", 0: "0"}
    ports = [level[up], level[1 - up], level[dn], level[1 - dn],
             level[trim & 1], level[(trim >> 1) & 1], level[(trim >> 2) & 1],
             level[enable], f"ib_{name}", out, "vdd", "0"]
    return [f"iref_{name} vdd ib_{name} 10u",
            f"x{name} {' '.join(ports)} chargepump"]


def measure_currents():
    lines = deck_head("pump currents over the control window")

    # cp_out held by a swept source, one ammeter a pump
    lines += ["vout out 0 {vdd/2}"]
    pumps = {"up3": (1, 0, 3, 1), "dn3": (0, 1, 3, 1),
             "up0": (1, 0, 0, 1), "dn0": (0, 1, 0, 1),
             "up7": (1, 0, 7, 1), "dn7": (0, 1, 7, 1),
             "off": (1, 1, 3, 0)}
    for name, (up, dn, trim, enable) in pumps.items():
        lines += pump_lines(name, up, dn, trim, enable, f"o_{name}")
        lines += [f"vam_{name} out o_{name} 0"]

    # R1 and R3 alone, as drawn in the loop filter
    with open(NETLIST) as handle:
        text = handle.read()
    r1_device, r3_device = (spice.subcircuit_device(text, "loopfilter", name, "rppd")
                            for name in FILTER_RESISTORS)
    lines += [f"xr1 r1a 0 0 {r1_device}",
              "vr1 r1a 0 1",
              f"xr3 r3a 0 0 {r3_device}",
              "vr3 r3a 0 1"]

    low, high = VMID - WINDOW, VMID + WINDOW
    names = " ".join(f"i(vam_{name})" for name in pumps)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              "wrdata resistors.txt i(vr1) i(vr3)",
              f"dc vout {low:.5f} {high + 1e-4:.5f} {WINDOW / 5:.5f}",
              f"wrdata currents.txt {names}",
              ".endc"]
    (_, resistors), (sweep, data) = run_deck("currents", lines, ["resistors.txt", "currents.txt"])
    r1 = -1 / resistors["i(vr1)"][0]
    r3 = -1 / resistors["i(vr3)"][0]

    if sweep.size != 11 or abs(sweep[0] - low) > 1e-4 or abs(sweep[-1] - high) > 1e-4:
        raise BenchFailure("currents: sweep does not span the window")

    # current through an ammeter into a sourcing pump is negative
    current = {name: data[f"i(vam_{name})"] for name in pumps}
    source = -current["up3"]
    sink = current["dn3"]
    if np.any(source < 30e-6) or np.any(sink < 30e-6):
        raise BenchFailure("currents: pump current below half its nominal")
    mismatch = 200 * (source - sink) / (source + sink)
    worst = mismatch[np.argmax(np.abs(mismatch))]

    figures = {}
    for label, index in (("low", 0), ("mid", 5), ("high", 10)):
        figures[f"icp_up_{label}_ua"] = source[index] * 1e6
        figures[f"icp_dn_{label}_ua"] = sink[index] * 1e6
        figures[f"mismatch_{label}_pct"] = mismatch[index]
    figures["mismatch_max_pct"] = worst
    figures["icp_up_trim000_ua"] = -current["up0"][5] * 1e6
    figures["icp_dn_trim000_ua"] = current["dn0"][5] * 1e6
    figures["icp_up_trim111_ua"] = -current["up7"][5] * 1e6
    figures["icp_dn_trim111_ua"] = current["dn7"][5] * 1e6
    figures["pump_off_na"] = np.max(np.abs(current["off"])) * 1e9
    figures["r1_kohm"] = r1 / 1e3
    figures["r3_kohm"] = r3 / 1e3
    icp = 0.5 * (source[5] + sink[5])
    return figures, icp


# ----------------------------------------------------------------------------
#  Detector path in transient
# ----------------------------------------------------------------------------

def path_lines(name, ref_period, fb_period, offset, start_voltage):
    """bias, refbuf, pfd, pump and filter, with the filter charged to start_voltage
    and the core's C3 on vctrl.

    The feedback is driven through a second refbuf, a stand-in for the
    divider's output stage, so both PFD inputs see the same edges. The pump
    is wired as in pll_core (up to the sink, dn to the source), because the
    switch drive timing depends on which pair each PFD output reaches.
    """
    def pulse(period, delay):
        width = period / 2 - EDGE
        return (f"pulse(0 {{vdd}} {delay:.4e} {EDGE:.1e} {EDGE:.1e} "
                f"{width:.4e} {period:.4e})")

    return [f"vref_{name} sr_{name} 0 {pulse(ref_period, 1e-9)}",
            f"rref_{name} sr_{name} ri_{name} 50",
            f"xrb_{name} ri_{name} ref_{name} vdd 0 refbuf",
            f"vfb_{name} sf_{name} 0 {pulse(fb_period, 1e-9 + offset)}",
            f"rfb_{name} sf_{name} fi_{name} 50",
            f"xfd_{name} fi_{name} fb_{name} vdd 0 refbuf",
            f"xpfd_{name} ref_{name} fb_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd 0 pfd",
            f"xbias_{name} 0 ib_{name} 0 0 0 0 0 0 0 vmid_{name} wh_{name} wl_{name} vdd 0 bias",
            f"xcp_{name} dn_{name} dnb_{name} up_{name} upb_{name} hi hi 0 hi ib_{name} cp_{name} vdd 0 chargepump",
            f"vam_{name} cp_{name} lf_{name} 0",
            f"vlk_{name} vmid_{name} vm_{name} 0",
            f"xlf_{name} lf_{name} vc_{name} vm_{name} 0 hi vdd 0 loopfilter",
            f"cvco_{name} vc_{name} 0 {CORE_VCTRL_F:.4g}",
            f".ic v(lf_{name})={start_voltage:.4f} v(vc_{name})={start_voltage:.4f} "
            f"v(xlf_{name}.c1)={start_voltage:.4f} v(cp_{name})={start_voltage:.4f}",
            armed(f"xpfd_{name}"),
            ""]


def armed(instance):
    """Detector state between two cycles. From its own operating point the
    first pulse runs long and the pump then takes tens of ns to settle."""
    high = ("au", "ad", "qu", "qd", "rstb")
    low = ("aub", "adb", "upi", "dni", "rst")
    return (".ic " + " ".join(f"v({instance}.{node})={VDD}" for node in high) + " "
            + " ".join(f"v({instance}.{node})=0" for node in low))


def run_paths(deck_name, paths, stop=24e-9):
    lines = deck_head(f"detector path {deck_name}")
    saves = []
    for name, (ref_period, fb_period, offset, start) in paths.items():
        lines += path_lines(name, ref_period, fb_period, offset, start)
        saves += [f"v(ref_{name})", f"v(fb_{name})", f"v(up_{name})", f"v(dn_{name})",
                  f"i(vam_{name})", f"i(vlk_{name})"]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(saves)}",
              f"tran 2p {stop:.3e} 0 5p",
              f"wrdata {deck_name}.txt {' '.join(saves)}",
              ".endc"]
    return run_deck(deck_name, lines, [f"{deck_name}.txt"])[0]


def charge_per_cycle(time, data, name, cycles=4, first=2):
    """Net pump and leakage charge per reference cycle, and the pin offset."""
    level = VDD / 2
    ref = crossings(time, data[f"v(ref_{name})"], level, "rise")
    fb = crossings(time, data[f"v(fb_{name})"], level, "rise")
    if ref.size < first + cycles + 1 or fb.size < first + cycles + 1:
        raise BenchFailure(f"{name}: too few edges at the PFD inputs")
    ref = ref[first:first + cycles + 1]
    period = np.median(np.diff(ref))
    start, stop = ref[0] - period / 2, ref[-1] - period / 2
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 50:
        raise BenchFailure(f"{name}: too few samples in the charge window")

    def integral(wave):
        grid = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(grid, time, wave)
        return integrate(values, grid)

    pump = SENSE * integral(data[f"i(vam_{name})"]) / cycles
    leak = SENSE * integral(data[f"i(vlk_{name})"]) / cycles
    nearest = fb[np.clip(np.searchsorted(fb, ref - period / 2), 0, fb.size - 1)]
    offset = np.mean(nearest - ref)
    if abs(offset) > period / 4:
        raise BenchFailure(f"{name}: feedback edges not paired with reference edges")
    return pump, leak, offset, period


def integrate(values, time):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def zero_crossing(offsets, charges):
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise BenchFailure("net charge does not rise with the phase offset")
    return -intercept / slope, slope


def high_width(time, data, node, skip=2):
    high, _ = pulse_widths(time, data[f"v({node})"], VDD / 2)
    high = high[skip:]
    if high.size < 3:
        raise BenchFailure(f"{node}: too few pulses")
    return float(np.mean(high))


def measure_paths(icp):
    figures = {}
    picoseconds = 1e-12
    period_fast, period_slow = 1 / 350e6, 1 / 283e6

    # phase sweep at vmid plus the frequency range
    mid_offsets = [-10, -3, 0, 3, 10]
    paths = {f"m{k}": (REF_PERIOD, REF_PERIOD, offset * picoseconds, VMID)
             for k, offset in enumerate(mid_offsets)}
    paths["f350"] = (period_fast, period_fast, 0.0, VMID)
    paths["f283"] = (period_slow, period_slow, 0.0, VMID)
    paths["fref"] = (period_fast, period_slow, 0.0, VMID)
    paths["ffb"] = (period_slow, period_fast, 0.0, VMID)
    time, data = run_paths("phase_mid", paths)

    results = [charge_per_cycle(time, data, f"m{k}") for k in range(len(mid_offsets))]
    offsets = np.array([r[2] for r in results])
    totals = np.array([r[0] + r[1] for r in results])
    near = np.abs(offsets) < 10 * picoseconds
    static_mid, slope_near = zero_crossing(offsets[near], totals[near])
    _, slope_wide = zero_crossing(offsets, totals)
    figures["static_phase_vmid_ps"] = static_mid / picoseconds
    figures["pfd_gain_zero"] = slope_near / icp
    figures["pfd_gain_wide"] = slope_wide / icp

    # A dead zone shows as a flat step between two neighbouring offsets.
    figures["pfd_gain_min"] = pumpfig.least_slope(offsets, totals) / icp

    zero = mid_offsets.index(0)
    figures["reset_pulse_ps"] = 0.5 * (high_width(time, data, f"up_m{zero}") +
                                       high_width(time, data, f"dn_m{zero}")) / picoseconds
    for label in ("350", "283"):
        figures[f"reset_pulse_{label}_ps"] = 0.5 * (high_width(time, data, f"up_f{label}") +
                                                    high_width(time, data, f"dn_f{label}")) / picoseconds

    # mean pump current with unequal frequencies, sign shows the detector's sense
    for name, label in (("fref", "fd_fast_ref_ua"), ("ffb", "fd_fast_fb_ua")):
        wave = SENSE * data[f"i(vam_{name})"]
        inside = time > 3e-9
        span = time[inside][-1] - time[inside][0]
        charge = integrate(wave[inside], time[inside])
        figures[label] = charge / span * 1e6

    # window ends, with the hold switches leaking towards vmid, and hold settling
    end_offsets = [-6, 6]
    paths = {}
    for side, voltage in (("lo", VMID - WINDOW), ("hi", VMID + WINDOW)):
        for k, offset in enumerate(end_offsets):
            paths[f"{side}{k}"] = (REF_PERIOD, REF_PERIOD, offset * picoseconds, voltage)
    time, data = run_paths("phase_ends", paths)
    leaks = []
    for side in ("lo", "hi"):
        results = [charge_per_cycle(time, data, f"{side}{k}") for k in range(len(end_offsets))]
        offsets = np.array([r[2] for r in results])
        totals = np.array([r[0] + r[1] for r in results])
        static, _ = zero_crossing(offsets, totals)
        name = "low" if side == "lo" else "high"
        figures[f"static_phase_{name}_ps"] = static / picoseconds
        leaks += [r[1] / r[3] for r in results]
    figures["hold_leak_na"] = np.max(np.abs(leaks)) * 1e9

    statics = [figures[f"static_phase_{name}_ps"] for name in ("low", "vmid", "high")]
    figures["static_phase_error_ps"] = statics[int(np.argmax(np.abs(statics)))]
    return figures


def measure_hold():
    """C1 node from 0 V towards the bias block's vmid through the hold switches, 0.4 us."""
    lines = deck_head("hold settling of the loop filter")
    lines += ["xbias_hold hi ib_hold 0 0 0 0 0 0 0 vmid_hold wh_hold wl_hold vdd 0 bias",
              "xcp_hold 0 hi 0 hi hi hi 0 0 ib_hold cp_hold vdd 0 chargepump",
              "xlf_hold cp_hold vc_hold vmid_hold hi 0 vdd 0 loopfilter",
              f"cvco_hold vc_hold 0 {CORE_VCTRL_F:.4g}",
              ".ic v(cp_hold)=0 v(vc_hold)=0 v(xlf_hold.c1)=0",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(xlf_hold.c1) v(vc_hold) v(vmid_hold)",
              "tran 1n 0.4u 0 2n",
              "wrdata hold.txt v(xlf_hold.c1) v(vc_hold) v(vmid_hold)",
              ".endc"]
    time, data = run_deck("hold", lines, ["hold.txt"])[0]
    if abs(time[-1] - 0.4e-6) > 1e-9:
        raise BenchFailure("hold: run stopped early")
    if abs(data["v(xlf_hold.c1)"][0]) > 1e-3:
        raise BenchFailure("hold: C1 did not start at 0 V")
    target = data["v(vmid_hold)"][-1]
    c1 = abs(data["v(xlf_hold.c1)"][-1] - target)
    control = abs(data["v(vc_hold)"][-1] - target)
    return {"hold_settle_c1_mv": c1 * 1e3, "hold_settle_vctrl_mv": control * 1e3}


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def main():
    try:
        figures, icp = measure_currents()
        figures.update(measure_hold())
        figures.update(measure_paths(icp))
        spice.report(figures)
    except (BenchFailure, spice.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"pfd_pump: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
