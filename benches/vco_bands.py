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
from namlc.measure import frequency, read_wrdata  # noqa: E402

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
    if time_axis[-1] < STOP * 0.99:
        raise BenchFailure(f"{name}: transient stopped at {time_axis[-1]:.3g} s")
    swing = vectors[0] - vectors[1]
    settled = time_axis >= SETTLED
    peak = swing[settled].max()
    if peak < MIN_SWING:
        raise BenchFailure(f"{name}: no oscillation, differential peak {peak:.3f} V")
    try:
        hertz = frequency(time_axis, swing, 0.0, start=SETTLED, stop=STOP)
    except ValueError as failure:
        raise BenchFailure(f"{name}: {failure}") from None
    if hertz * (STOP - SETTLED) < MIN_EDGES:
        raise BenchFailure(f"{name}: only {hertz * (STOP - SETTLED):.1f} cycles in the settled part")
    current = -vectors[2][settled].mean()
    return name, hertz, current


# ----------------------------------------------------------------------------
#  Band plan
# ----------------------------------------------------------------------------

def coverage(ranges):
    """Contiguous union of the band ranges, the piece holding F_NOMINAL or else the widest."""
    pieces = []
    for low, high in sorted(ranges):
        if pieces and low <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], high)
        else:
            pieces.append([low, high])
    holding = [piece for piece in pieces if piece[0] <= F_NOMINAL <= piece[1]]
    return holding[0] if holding else max(pieces, key=lambda piece: piece[1] - piece[0])


def main():
    started = time.time()
    jobs = [(f"band{band}_{point}", band, offset, None) for band in BANDS for point, offset in OFFSETS.items()]
    jobs += [(f"drift_{'m' if temp < 0 else 'p'}{abs(temp)}", DRIFT_BAND, 0.0, temp) for temp in DRIFT_TEMPS]

    with ThreadPoolExecutor(WORKERS) as pool:
        results = {name: (hertz, current) for name, hertz, current in pool.map(simulate, jobs)}
    f = {name: value[0] for name, value in results.items()}

    # band edges and gain
    ranges, widths, gains = [], [], []
    for band in BANDS:
        low, mid, high = (f[f"band{band}_{point}"] for point in OFFSETS)
        ranges.append((min(low, high), max(low, high)))
        widths.append(abs(high - low))
        gains.append((high - low) / (2 * WINDOW))
    signs = {1 if gain > 0 else -1 for gain in gains}
    if len(signs) != 1 or min(abs(gain) for gain in gains) == 0:
        raise BenchFailure("oscillator gain changes sign between bands")

    cover_low, cover_high = coverage(ranges)
    overlaps = []
    for band in BANDS[:-1]:
        (low_a, high_a), (low_b, high_b) = ranges[band], ranges[band + 1]
        shared = min(high_a, high_b) - max(low_a, low_b)
        overlaps.append(100 * shared / min(widths[band], widths[band + 1]))

    # reserve after the search error and the drift of a locked band
    mids = [f[f"band{band}_vmid"] for band in BANDS]
    steps = [abs(mids[band + 1] - mids[band]) for band in BANDS[:-1]]
    drift = abs(f["drift_p125"] - f["drift_m40"])
    margins = []
    for band in BANDS:
        neighbours = [steps[k] for k in (band - 1, band) if 0 <= k < len(steps)]
        margins.append(widths[band] / 2 - max(neighbours) / 2 - SEARCH_ERROR)
    reserve = min(margins) - drift

    figures = {
        "cover_low_ghz": cover_low / 1e9,
        "cover_high_ghz": cover_high / 1e9,
        "overlap_min_pct": min(overlaps),
    }
    for band in BANDS:
        for point in OFFSETS:
            figures[f"band{band}_{point}_ghz"] = f[f"band{band}_{point}"] / 1e9
    figures.update({
        "gain_spread": max(map(abs, gains)) / min(map(abs, gains)),
        "kvco_min_mhz_per_v": min(map(abs, gains)) / 1e6,
        "kvco_max_mhz_per_v": max(map(abs, gains)) / 1e6,
        "kvco_sign": signs.pop(),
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
