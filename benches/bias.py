# ============================================================================
#  bias.py  bias block testbench
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc.measure import crossings  # noqa: E402
from namlc.spice import SimulationError, report, simulate, subcircuit_device  # noqa: E402

OUTPUTS = ["ib_cp", "ib_vco", "ib_div1", "ib_div2", "ib_c2c_fb", "ib_c2c_out",
           "ib_mux", "ib_win"]

# The loop filter's R1, as drawn in its netlist, under a small test current
# (r1_kohm, icp_r1_v), so Icp*R1 is the loop's own product.
R1_TEST     = 10e-6
TRIM_RESET  = 3

# loop filter and varactor replica on vmid, hold rising at HOLD_EDGE
HOLD_EDGE   = 20e-9
HOLD_STOP   = 1.5e-6
SETTLE_BAND = 5e-3

RAMPS       = {"fast": 1e-6, "slow": 100e-6}
START_BAND  = 0.05

# oscillator core on ib_vco and vmid, as in the PLL, at its middle band
CORE_BAND   = 4


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def deck(title, supply, hold, body, control, core=False, loop_filter=False):
    """Bias with a diode load on every output.

    With core, ib_vco feeds the oscillator core instead, whose varactor
    replica loads vmid as in the PLL. The core has its own supply, so that
    the bias block's current stays apart. With loop_filter, the loop filter hangs
    on vmid through its hold switches and drives the core's control node, and
    the core's tank ends are tied, so that it draws its DC current without
    oscillating through a long transient. The replica's current depends only
    on ib.
    """
    ports = " ".join(OUTPUTS)
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".option method=trap",
        "",
        f"vsupply vdd  0 {supply}",
        f"vhold   hold 0 {hold}",
        f"xdut hold {ports} vmid vwin_hi vwin_lo vdd 0 bias",
        "",
        "* users' diode-connected NMOS, one VGS each",
    ]
    for port in OUTPUTS:
        lines.append(f"vm_{port} {port} {port}_d 0")
        if core and port == "ib_vco":
            continue
        lines.append(f"xd_{port} {port}_d {port}_d 0 0 sg13_lv_nmos w=2u l=0.5u")
    if core:
        bits = [(CORE_BAND >> bit) & 1 for bit in range(3)]
        lines += [
            "",
            "* oscillator core",
            "vcore   vddc  0 {vdd}",
            *(f"vband{bit} band{bit} 0 {{vdd*{level}}}" for bit, level in enumerate(bits)),
            "xcore vctrl vmid band0 band1 band2 ib_vco_d tank_p tank_n vddc 0 vco_core",
        ]
        if loop_filter:
            lines += [
                "vtie tank_p tank_n 0",
                "",
                "* loop filter with its hold switches, holdb from a kit inverter",
                "xlf cp_out vctrl vmid hold holdb vdd 0 loopfilter",
                "xhp holdb hold vddc vddc sg13_lv_pmos w=2u l=0.13u",
                "xhn holdb hold 0 0 sg13_lv_nmos w=1u l=0.13u",
            ]
        else:
            lines += ["xcoil tank_p tank_n 0 coil", "vctrl vctrl 0 {vdd/2}"]
    lines += ["", *body, "", ".control", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
#  Operating point
# ----------------------------------------------------------------------------

def filter_r1():
    """Geometry of the loop filter's R1 from the netlist under test."""
    with open(os.environ["SIGNOFF_NETLIST"]) as stream:
        device = subcircuit_device(stream.read(), "loopfilter", "xr1", "rppd")
    return device.split(None, 1)[1]


def operating_point():
    currents = " ".join(f"i(vm_{port})" for port in OUTPUTS)
    probes = f"{currents} v(vmid) v(vwin_hi) v(vwin_lo) i(vsupply) v(r1test)"
    body = [
        "* R1 geometry under a small test current",
        f"itest 0 r1test {R1_TEST:.6e}",
        f"xr1test r1test 0 0 rppd {filter_r1()}",
    ]
    control = [
        "op",
        f"wrdata op_low.txt {probes}",
        "alterparam holdlevel = 1",
        "reset",
        "op",
        f"wrdata op_high.txt {probes}",
    ]
    body.insert(0, ".param holdlevel = 0")
    text = deck("bias operating point", "{vdd}", "{holdlevel*vdd}", body, control, core=True)
    results = simulate("op", text, ["op_low.txt", "op_high.txt"])

    names = [*OUTPUTS, "vmid", "vwin_hi", "vwin_lo", "supply", "r1test"]
    points = []
    for _, vectors in results:
        if len(vectors) != len(names):
            raise SimulationError(f"operating point: {len(vectors)} vectors, expected {len(names)}")
        points.append({name: float(vectors[k][-1]) for k, name in enumerate(names)})
    return points


# ----------------------------------------------------------------------------
#  vmid onto C1 with hold high
# ----------------------------------------------------------------------------

def settling(time, wave, start, stop, band, node):
    """Time from start until wave stays within band of its mean near stop."""
    final = float(np.mean(wave[time >= stop - 50e-9]))
    if abs(wave[-1] - final) > 0.2 * band:
        raise SimulationError(f"{node} still moving at the end of the run")
    outside = np.nonzero(np.abs(wave - final) > band)[0]
    if outside.size == 0 or time[outside[-1]] < start:
        raise SimulationError(f"{node} never left the settling band")
    last = outside[-1]
    if last + 1 >= time.size:
        raise SimulationError(f"{node} does not settle")
    edge = final + np.sign(wave[last] - final) * band
    t0, t1, y0, y1 = time[last], time[last + 1], wave[last], wave[last + 1]
    leave = t0 + (edge - y0) / (y1 - y0) * (t1 - t0)
    return leave - start, final


def hold_settling(start, name):
    """C1 and vctrl of the loop filter, all filter nodes at start, onto vmid."""
    body = [
        f".ic v(xlf.c1)={start} v(cp_out)={start} v(vctrl)={start}",
        f".tran 1n {HOLD_STOP:.6e} 0 2n",
    ]
    hold = f"pwl(0 0 {HOLD_EDGE:.6e} 0 {HOLD_EDGE + 100e-12:.6e} {{vdd}})"
    control = ["run", "wrdata hold.txt v(xlf.c1) v(vctrl) v(vmid)"]
    text = deck(f"bias hold from {start}", "{vdd}", hold, body, control, core=True, loop_filter=True)
    [(time, vectors)] = simulate(name, text, ["hold.txt"])
    c1 = settling(time, vectors[0], HOLD_EDGE, HOLD_STOP, SETTLE_BAND, f"{name}: C1")
    vctrl = settling(time, vectors[1], HOLD_EDGE, HOLD_STOP, SETTLE_BAND, f"{name}: vctrl")
    return c1, vctrl


# ----------------------------------------------------------------------------
#  Start-up from a supply ramp
# ----------------------------------------------------------------------------

def start_up(ramp, name, expected):
    stop = ramp + 20e-6
    step = min(ramp / 200, 20e-9)
    supply = f"pwl(0 0 {ramp:.6e} {{vdd}})"
    body = [f".tran {step:.3e} {stop:.6e} 0 {step:.3e}"]
    control = ["run", "wrdata ramp.txt i(vm_ib_vco) i(vm_ib_cp) i(vm_ib_div1) v(vdd)"]
    [(time, vectors)] = simulate(name, deck(f"bias start-up {name}", supply, "0", body,
                                            control), ["ramp.txt"])
    supply = vectors[3]
    times, levels = [], []
    for index, port in ((0, "ib_vco"), (1, "ib_cp"), (2, "ib_div1")):
        current = vectors[index]
        target = expected[port]
        if abs(current[-1] - target) > START_BAND * target:
            raise SimulationError(f"{name}: {port} ends at {current[-1] * 1e6:.2f} uA, "
                                  f"expected {target * 1e6:.2f} uA")
        near = crossings(time, current, (1 - START_BAND) * target, "rise")
        half = crossings(time, current, 0.5 * target, "rise")
        if near.size == 0 or half.size == 0:
            raise SimulationError(f"{name}: {port} never reaches its current")
        times.append(near[-1])
        levels.append(float(np.interp(half[0], time, supply)))
    return max(times), max(levels)


# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------

def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    low, high = operating_point()
    figures = {}

    for port in OUTPUTS:
        figures[f"{port}_ua"] = 1e6 * low[port]
    for port in ("vmid", "vwin_hi", "vwin_lo"):
        figures[f"{port}_v"] = low[port]
    figures["vmid_hold_v"] = high["vmid"]
    figures["vmid_hold_delta_mv"] = 1e3 * abs(high["vmid"] - low["vmid"])

    r1 = low["r1test"] / R1_TEST
    figures["r1_kohm"] = r1 / 1e3
    figures["icp_r1_v"] = (3 + TRIM_RESET) * low["ib_cp"] * r1

    figures["supply_ua"] = -1e6 * low["supply"]
    figures["supply_hold_ua"] = -1e6 * high["supply"]
    figures["power_uw"] = -1e6 * low["supply"] * vdd
    figures["power_hold_uw"] = -1e6 * high["supply"] * vdd

    finals = []
    for start, label in ((0.0, "zero"), (vdd, "vdd")):
        (settle, final), (settle_vctrl, _) = hold_settling(f"{start:g}", f"hold_{label}")
        figures[f"vmid_settle_from_{label}_us"] = 1e6 * settle
        figures[f"vctrl_settle_from_{label}_us"] = 1e6 * settle_vctrl
        finals.append(final)
    figures["vmid_c1_final_v"] = finals[0]

    expected = {port: low[port] for port in ("ib_vco", "ib_cp", "ib_div1")}
    for label, ramp in RAMPS.items():
        ready, level = start_up(ramp, f"ramp_{label}", expected)
        figures[f"startup_{label}_ramp_us"] = 1e6 * ready
        figures[f"startup_{label}_ramp_half_vdd_v"] = level

    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"bias: {failure}", file=sys.stderr)
        sys.exit(1)
