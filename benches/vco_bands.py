#!/usr/bin/env python3
# ============================================================================
#  vco_bands.py  oscillator band plan over the control window
# ============================================================================

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import bands  # noqa: E402
from namlc.measure import read_wrdata  # noqa: E402

BANDS        = range(8)
WINDOW       = 0.225          # vctrl about vmid (V)
OFFSETS      = {"vlo": -WINDOW, "vmid": 0.0, "vhi": WINDOW}
F_NOMINAL    = 7.5e9
STEP         = 1 / F_NOMINAL / 50
STOP         = 3.6e-9
SETTLED      = 1.6e-9          # start of the measured part
MIN_EDGES    = 12
MIN_SWING    = 0.2            # differential peak (V)
SEARCH_ERROR = 55e6           # count error of the band search (Hz)
DRIFT_BAND   = 4
DRIFT_TEMPS  = (-40, 125)
COVER_LOW    = 7.32e9
COVER_HIGH   = 7.68e9
WORKERS      = 2


class BenchFailure(Exception):
    pass


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def deck(name, band, offset, temp=None):
    bits = [(band >> k) & 1 for k in range(3)]
    lines = [
        f"vco_bands {name}",
        "* ============================================================================",
        f"*  {name}.sp  oscillator at band {band}, vctrl vmid{offset:+.3f} V",
        "* ============================================================================",
        f".include {os.environ['SIGNOFF_HEADER']}",
    ]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".option method=trap",
        "",
        "* supplies, core on its own source for its current",
        "vsupply vdd  0 {vdd}",
        "vcore   vddc 0 {vdd}",
        "vhold   hold 0 {vdd}",
        "",
        "* bias, held so that vmid is stiff",
        "xbias hold ib_cp ib_vco ib_div1 ib_div2 ib_c2c_fb ib_c2c_out ib_mux ib_win",
        "+     vmid vwin_hi vwin_lo vdd 0 bias",
        "",
        "* unused bias outputs into diode loads",
    ]
    for port in ("ib_cp", "ib_c2c_fb", "ib_c2c_out", "ib_mux", "ib_win"):
        lines.append(f"xload_{port} {port} {port} 0 0 sg13_lv_nmos w=2u l=0.5u")
    lines += [
        "",
        "* control voltage through the filter's R3 and C3",
        f"vctrl_src vctrl_src 0 {{vdd/2{offset:+.4f}}}",
        "rfilter   vctrl_src vctrl 2k",
        "cfilter   vctrl 0 1p",
        "",
        "* band code at CMOS levels",
    ]
    for k, bit in enumerate(bits):
        lines.append(f"vband{k} band{k}_src 0 {{vdd*{bit}}}")
        lines.append(f"rband{k} band{k}_src band{k} 1k")
    lines += [
        "",
        "* oscillator, coil and both CML stages, as in the PLL",
        "xcore vctrl vmid band0 band1 band2 ib_vco tank_p tank_n vddc 0 vco_core",
        "xcoil tank_p tank_n 0 coil",
        "xdiv1 tank_p tank_n ib_div1 div2_p div2_n vdd 0 cml_div2 scale=1",
        "xdiv2 div2_p div2_n ib_div2 div4_p div4_n vdd 0 cml_div2 scale=0.67",
        "",
        "* start kick",
        "ikick tank_p tank_n pulse(0 1m 10p 10p 10p 20p 1)",
        "",
        ".control",
        f"tran {STEP:.5g} {STOP:.5g} 0 {STEP:.5g}",
        f"wrdata {name}.txt v(tank_p) v(tank_n) i(vcore)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def simulate(job):
    name, band, offset, temp = job
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck(name, band, offset, temp))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = open(log).read()
    if done.returncode != 0:
        raise BenchFailure(f"{name}: ngspice exit code {done.returncode}, see {log}")
    for line in text.splitlines():
        if line.lower().lstrip().startswith(("error", "fatal")) or "Timestep too small" in line:
            raise BenchFailure(f"{name}: {line.strip()}")

    time_axis, vectors = read_wrdata(os.path.join(folder, f"{name}.txt"))
    try:
        hertz = bands.oscillation(time_axis, vectors[0] - vectors[1], SETTLED, STOP,
                                  MIN_SWING, MIN_EDGES)
    except ValueError as failure:
        raise BenchFailure(f"{name}: {failure}") from None
    settled = time_axis >= SETTLED
    current = -vectors[2][settled].mean()
    return name, hertz, current


# ----------------------------------------------------------------------------
#  Band plan
# ----------------------------------------------------------------------------

def main():
    started = time.time()
    jobs = [(f"band{band}_{point}", band, offset, None) for band in BANDS for point, offset in OFFSETS.items()]
    jobs += [(f"drift_{'m' if temp < 0 else 'p'}{abs(temp)}", DRIFT_BAND, 0.0, temp) for temp in DRIFT_TEMPS]

    with ThreadPoolExecutor(WORKERS) as pool:
        results = {name: (hertz, current) for name, hertz, current in pool.map(simulate, jobs)}
    f = {name: value[0] for name, value in results.items()}

    # band edges and gain
    low, mid, high = ([f[f"band{band}_{point}"] for band in BANDS] for point in OFFSETS)
    ranges = bands.band_ranges(low, high)
    widths = bands.widths(low, high)
    gains = bands.gains(low, high, WINDOW)
    sign = bands.gain_sign(gains)
    cover_low, cover_high = bands.coverage(ranges, F_NOMINAL)
    overlaps = bands.overlaps(ranges)

    # reserve after the search error and the drift of a locked band
    steps = bands.steps(mid)
    drift = abs(f["drift_p125"] - f["drift_m40"])
    reserve = bands.reserve(widths, steps, SEARCH_ERROR, drift)

    figures = {
        "cover_low_ghz": cover_low / 1e9,
        "cover_high_ghz": cover_high / 1e9,
        "overlap_min_pct": min(overlaps),
    }
    for band in BANDS:
        for point in OFFSETS:
            figures[f"band{band}_{point}_ghz"] = f[f"band{band}_{point}"] / 1e9
    figures.update({
        "gain_spread": bands.gain_spread(gains),
        "kvco_min_mhz_per_v": min(map(abs, gains)) / 1e6,
        "kvco_max_mhz_per_v": max(map(abs, gains)) / 1e6,
        "kvco_sign": sign,
        "width_min_mhz": min(widths) / 1e6,
        "step_max_mhz": max(steps) / 1e6,
        "drift_mhz": drift / 1e6,
        "reserve_mhz": reserve / 1e6,
        "core_ma": results[f"band{DRIFT_BAND}_vmid"][1] * 1e3,
    })
    children = os.times()
    figures["cpu_s"] = children.children_user + children.children_system + time.process_time()
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError, OSError) as failure:
        print(f"vco_bands: {failure}", file=sys.stderr)
        sys.exit(1)
