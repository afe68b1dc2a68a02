# ============================================================================
#  vctrl_window.py  window comparator testbench
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc.measure import crossings  # noqa: E402
from namlc.spice import SimulationError, report, simulate  # noqa: E402

OTHER_OUTPUTS = ["ib_cp", "ib_vco", "ib_div1", "ib_div2", "ib_c2c_fb", "ib_c2c_out", "ib_mux"]

# vctrl is driven through R3 of the loop filter
SOURCE_R    = 1e3
SWEEP_RATE  = 0.05e6
SWEEP_BEYOND = 0.1
SWEEP_STEP  = 5e-9
OVERDRIVE   = 0.02
STEP_TIME   = 50e-9
STEP_STOP   = 300e-9
CIN_FREQ    = 10e6


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def deck(title, source, body, control):
    others = " ".join(OTHER_OUTPUTS)
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".option method=trap",
        "",
        "vsupply vdd  0 {vdd}",
        "vdut    vdut 0 {vdd}",
        "vhold   hold 0 0",
        "",
        "* window references and tail current from the bias block",
        f"xbias hold {others} ib_win vmid vwin_hi vwin_lo vdd 0 bias",
    ]
    for port in OTHER_OUTPUTS:
        lines.append(f"xd_{port} {port} {port} 0 0 sg13_lv_nmos w=2u l=0.5u")
    lines += [
        "",
        f"vsrc src 0 {source}",
        *body,
        "xdut vctrl vwin_hi vwin_lo ib_win out_of_window vdut 0 vctrl_window",
        "",
        "* next stage, a synchroniser input",
        "xln lq out_of_window 0   0   sg13_lv_nmos w=0.5u l=0.13u",
        "xlp lq out_of_window vdd vdd sg13_lv_pmos w=1u   l=0.13u",
        "",
        ".control",
        *control,
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
#  References, current and input capacitance
# ----------------------------------------------------------------------------

def operating_point():
    # AC drive straight on vctrl, so the source current is the input current
    body = [".param level = 0.5", "rshort src vctrl 1m"]
    control = []
    for index, level in enumerate((0.5, 0.3125, 0.6875)):
        control += [
            f"alterparam level = {level}",
            "reset",
            "op",
            f"wrdata op{index}.txt v(vwin_hi) v(vwin_lo) v(vmid) i(vdut) v(vctrl)",
            f"ac lin 1 {CIN_FREQ:g} {CIN_FREQ:g}",
            f"let cin = -imag(i(vsrc)) / (2 * pi * {CIN_FREQ:g})",
            f"wrdata cin{index}.txt cin",
        ]
    text = deck("vctrl_window operating point", "dc {level*vdd} ac 1", body, control)
    files = [f"op{k}.txt" for k in range(3)] + [f"cin{k}.txt" for k in range(3)]
    results = simulate("op", text, files)
    _, first = results[0]
    if len(first) < 5:
        raise SimulationError("operating point: missing vectors")
    point = {"vwin_hi": float(first[0][-1]), "vwin_lo": float(first[1][-1]),
             "vmid": float(first[2][-1]), "current": -float(first[3][-1])}
    point["cin"] = [float(vectors[0][-1]) for _, vectors in results[3:]]
    return point


# ----------------------------------------------------------------------------
#  Slow sweep: vmid, below the window, above it, back to vmid
# ----------------------------------------------------------------------------

def sweep(point):
    low = point["vwin_lo"] - SWEEP_BEYOND
    high = point["vwin_hi"] + SWEEP_BEYOND
    mid = point["vmid"]
    corners = [mid, low, high, mid]
    times, level = [0.0, 0.2e-6], [mid, mid]
    for target in corners[1:]:
        times.append(times[-1] + abs(target - level[-1]) / SWEEP_RATE)
        level.append(target)
    source = "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(times, level)) + ")"
    body = [f"rsource src vctrl {SOURCE_R:g}",
            f".tran {SWEEP_STEP:.3e} {times[-1]:.6e} 0 {SWEEP_STEP:.3e}"]
    control = ["run", "wrdata sweep.txt v(vctrl) v(out_of_window)"]
    [(time, vectors)] = simulate("sweep", deck("vctrl_window sweep", source, body, control),
                                 ["sweep.txt"])
    vctrl, out = vectors[0], vectors[1]
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])

    rises = crossings(time, out, half, "rise")
    falls = crossings(time, out, half, "fall")
    if rises.size != 2 or falls.size != 2:
        raise SimulationError(f"sweep: expected two rises and two falls, got {rises.size} "
                           f"and {falls.size}")
    if out[0] > half or out[-1] > half:
        raise SimulationError("sweep: out_of_window set at vmid")
    at = lambda t: float(np.interp(t, time, vctrl))  # noqa: E731
    # order of events: leave below, return from below, leave above, return from above
    low_enter, low_leave = at(rises[0]), at(falls[0])
    high_enter, high_leave = at(rises[1]), at(falls[1])
    if not (low_enter < point["vmid"] < high_enter):
        raise SimulationError("sweep: thresholds on the wrong side of vmid")
    return {"low_fall": low_enter, "low_rise": low_leave,
            "high_rise": high_enter, "high_fall": high_leave}


# ----------------------------------------------------------------------------
#  Delay for a step of 20 mV beyond each threshold
# ----------------------------------------------------------------------------

def delay(point, side):
    mid = point["vmid"]
    if side == "high":
        target = point["vwin_hi"] + OVERDRIVE
    else:
        target = point["vwin_lo"] - OVERDRIVE
    edge = 100e-12
    source = (f"pwl(0 {mid:.6f} {STEP_TIME:.6e} {mid:.6f} "
              f"{STEP_TIME + edge:.6e} {target:.6f})")
    body = [f"rsource src vctrl {SOURCE_R:g}", f".tran 10p {STEP_STOP:.6e} 0 20p"]
    control = ["run", "wrdata step.txt v(out_of_window)"]
    [(time, vectors)] = simulate(f"step_{side}", deck(f"vctrl_window step {side}", source,
                                                       body, control), ["step.txt"])
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])
    rises = crossings(time, vectors[0], half, "rise")
    rises = rises[rises > STEP_TIME]
    if rises.size == 0:
        raise SimulationError(f"step {side}: out_of_window never rises")
    return rises[0] - STEP_TIME


# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------

def main():
    point = operating_point()
    edges = sweep(point)
    low = 0.5 * (edges["low_fall"] + edges["low_rise"])
    high = 0.5 * (edges["high_rise"] + edges["high_fall"])
    report({
        "vwin_hi_v": point["vwin_hi"],
        "vwin_lo_v": point["vwin_lo"],
        "threshold_hi_v": high,
        "threshold_lo_v": low,
        "threshold_hi_error_mv": 1e3 * (high - point["vwin_hi"]),
        "threshold_lo_error_mv": 1e3 * (low - point["vwin_lo"]),
        "hysteresis_hi_mv": 1e3 * (edges["high_rise"] - edges["high_fall"]),
        "hysteresis_lo_mv": 1e3 * (edges["low_rise"] - edges["low_fall"]),
        "delay_hi_ns": 1e9 * delay(point, "high"),
        "delay_lo_ns": 1e9 * delay(point, "low"),
        "cin_max_ff": 1e15 * max(point["cin"]),
        "supply_ua": 1e6 * point["current"],
    })


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"vctrl_window: {failure}", file=sys.stderr)
        sys.exit(1)
