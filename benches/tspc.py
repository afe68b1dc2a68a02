# ============================================================================
#  tspc.py  TSPC divider testbench, one divider per call
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import spice  # noqa: E402
from namlc.measure import crossings, cycle_counts, pulse_widths  # noqa: E402

# ----------------------------------------------------------------------------
#  Dividers
# ----------------------------------------------------------------------------

# The window-path divide-by-2 sees 70.8 to 87.5 MHz. The low end is taken at
# half that, 35.4 MHz, to cover the longest hold time of the dynamic nodes.
DIVIDERS = {
    "div2": {"cell": "tspc_div2", "ratio": 2, "low": 35.4e6, "high": 2.1e9},
    "div4": {"cell": "tspc_div4", "ratio": 4, "low": 283e6,  "high": 350e6},
    "div6": {"cell": "tspc_div6", "ratio": 6, "low": 1.7e9,  "high": 2.1e9},
}

SWEEP          = [1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0]
OUTPUT_PERIODS = 12
SETTLE_PERIODS = 3
STEPS_A_CYCLE  = 50

# Forced power-up states of the divide-by-6, one run each. Nodes are those of
# tspc_div6.sp, where (p, q) = (0, 0) lies outside the divide-by-3 cycle.
WRONG_STATES = {
    "state_00_h0": {"p": 0, "q": 0, "h": 0},
    "state_00_h1": {"p": 0, "q": 0, "h": 1, "yp": 0, "yq": 0},
    "all_low":     {"p": 0, "q": 0, "h": 0, "xp": 0, "xq": 0, "x2": 0,
                    "yp": 0, "yq": 0, "y2": 0},
    "all_high":    {"p": 1, "q": 1, "h": 1, "xp": 1, "xq": 1, "x2": 1,
                    "yp": 1, "yq": 1, "y2": 1},
    "state_10_x":  {"p": 1, "q": 0, "h": 0, "xp": 0, "xq": 1, "yp": 1, "yq": 0},
}


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def deck(cell, frequency, cycles, data, initial=None, probes=()):
    period = 1.0 / frequency
    edge = min(0.1 * period, 60e-12)
    stop = cycles * period
    step = period / STEPS_A_CYCLE
    lines = [
        f"{cell} at {frequency / 1e9:.4f} GHz",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".option method=trap",
        "",
        "vsupply vdd  0 {vdd}",
        "vdut    vdut 0 {vdd}",
        "",
        "* clock driver, two kit inverters",
        f"vpulse src 0 pulse(0 {{vdd}} {period / 4:.6e} {edge:.6e} {edge:.6e} "
        f"{period / 2 - edge:.6e} {period:.6e})",
        "xd1p ckb src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2",
        "xd1n ckb src 0   0   sg13_lv_nmos w=1u l=0.13u ng=1",
        "xd2p ck  ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2",
        "xd2n ck  ckb 0   0   sg13_lv_nmos w=2u l=0.13u ng=2",
        "c_ck ck 0 3f",
        "",
        f"xdut ck out vdut 0 {cell}",
        "",
        "* next stage, a TSPC clock input and an inverter, plus wire",
        "xl1p l1 out vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1",
        "xl1n n1 out 0   0   sg13_lv_nmos w=1u   l=0.13u ng=1",
        "xl2n l1 out n1  0   sg13_lv_nmos w=1u   l=0.13u ng=1",
        "xl3p l3 out vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1",
        "xl3n l3 out 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1",
        "c_wire out 0 5f",
        "",
    ]
    if initial:
        supply = float(os.environ["SIGNOFF_VDD"])
        nodes = " ".join(f"v(xdut.{node})={level * supply:g}" for node, level in initial.items())
        lines.append(f".ic {nodes}")
    lines += [
        f".tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        "",
        ".control",
        "run",
        f"wrdata {data} v(ck) v(out) i(vdut) " + " ".join(f"v(xdut.{node})" for node in probes),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(cell, frequency, cycles, initial=None, name="run", probes=()):
    data = f"{name}.txt"
    result = spice.run(name, deck(cell, frequency, cycles, data, initial, probes), [data])
    time, vectors = result.data[0]
    return time, vectors[0], vectors[1], -vectors[2], [vectors[3 + k] for k in range(len(probes))]


# ----------------------------------------------------------------------------
#  Measurements
# ----------------------------------------------------------------------------

def run_point(cell, ratio, frequency, name):
    """Counts of input edges per output period, duty and supply current."""
    period = 1.0 / frequency
    cycles = (OUTPUT_PERIODS + SETTLE_PERIODS) * ratio + 2
    time, clock, out, current, _ = simulate(cell, frequency, cycles, name=name)
    level = 0.5 * float(os.environ["SIGNOFF_VDD"])
    settle = SETTLE_PERIODS * ratio * period

    clock_edges = crossings(time, clock, level, "rise")
    out_edges = crossings(time, out, level, "rise")
    out_edges = out_edges[out_edges > settle]
    if out_edges.size < 3:
        return {"divides": False, "ratio": 0.0}
    counts = cycle_counts(clock_edges, out_edges)
    result = {"divides": bool(np.all(counts == ratio)), "ratio": float(np.mean(counts))}
    if not result["divides"]:
        return result

    mask = time >= out_edges[0]
    high, low = pulse_widths(time[mask], out[mask], level)
    result["duty"] = 100.0 * np.mean(high) / (np.mean(high) + np.mean(low))

    # Whole output periods only
    window = (time >= out_edges[0]) & (time <= out_edges[-1])
    span = time[window][-1] - time[window][0]
    result["current"] = np.trapezoid(current[window], time[window]) / span
    return result


def settle_cycles(cell, ratio, frequency, initial, name):
    """Input cycles until (p, q) enters the divide-by-3 cycle and stays on it."""
    period = 1.0 / frequency
    cycles = 10 * ratio
    time, clock, out, _, (p, q) = simulate(cell, frequency, cycles, initial, name, ("p", "q"))
    level = 0.5 * float(os.environ["SIGNOFF_VDD"])
    clock_edges = crossings(time, clock, level, "rise")
    if clock_edges.size < cycles - 2:
        raise RuntimeError(f"{name}: clock has {clock_edges.size} rising edges")

    # state just before each rising clock edge
    sample = clock_edges - 0.1 * period
    states = [(int(np.interp(t, time, p) > level), int(np.interp(t, time, q) > level)) for t in sample]
    following = {(1, 1): (0, 1), (0, 1): (1, 0), (1, 0): (1, 1)}
    first = len(states) - 1
    while first > 0 and following.get(states[first - 1]) == states[first]:
        first -= 1
    if first > len(states) - 3 * ratio:
        raise RuntimeError(f"{name}: state does not settle into the cycle")

    # output half periods from then on
    start = clock_edges[first] + ratio * period
    out_edges = np.sort(np.concatenate([crossings(time, out, level, "rise"),
                                        crossings(time, out, level, "fall")]))
    out_edges = out_edges[out_edges > start]
    counts = cycle_counts(clock_edges, out_edges)
    if counts.size < 4 or np.any(counts != ratio // 2):
        raise RuntimeError(f"{name}: output half periods {counts.tolist()} after settling")
    return first


# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------

def main(which):
    divider = DIVIDERS[which]
    cell, ratio = divider["cell"], divider["ratio"]
    figures = {}

    # range ends
    for end in ("low", "high"):
        frequency = divider[end]
        result = run_point(cell, ratio, frequency, f"{end}_end")
        figures[f"ratio_{end}"] = result["ratio"]
        if not result["divides"]:
            raise RuntimeError(f"{cell} does not divide by {ratio} at {frequency / 1e6:.1f} MHz")
        figures[f"duty_{end}_pct"] = result["duty"]
        figures[f"current_{end}_ua"] = 1e6 * result["current"]

    # coarse sweep upwards from the top of the range
    highest = None
    for factor in SWEEP:
        frequency = factor * divider["high"]
        if not run_point(cell, ratio, frequency, f"sweep_{factor:g}")["divides"]:
            break
        highest = frequency
    if highest is None:
        raise RuntimeError(f"{cell} fails at the top of its range")
    figures["fmax_ghz"] = highest / 1e9
    figures["fmax_at_sweep_end"] = 1.0 if highest == SWEEP[-1] * divider["high"] else 0.0

    # power-up states outside the cycle
    if which == "div6":
        worst = 0
        for name, initial in WRONG_STATES.items():
            cycles = settle_cycles(cell, ratio, divider["high"], initial, name)
            figures[f"settle_{name}_cycles"] = cycles
            worst = max(worst, cycles)
        figures["settle_worst_cycles"] = worst

    spice.report(figures)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in DIVIDERS:
        sys.exit(f"usage: tspc.py {{{'|'.join(DIVIDERS)}}}")
    main(sys.argv[1])
