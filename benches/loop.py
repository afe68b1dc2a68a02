# ============================================================================
#  loop.py  closed-loop settling and transistor lock benches
# ============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from namlc import lockfig, measure  # noqa: E402
import loop_decks as decks  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
PLL_CORE = os.path.join(ROOT, "circuits", "pll_core.sp")

F_TARGET = decks.DIVIDE * decks.REF_HZ
T_REF = 1 / decks.REF_HZ
VMID = VDD / 2

# open loop, frequency read in three windows
OPEN_STOP = 10e-9
OPEN_WINDOWS = [(4e-9, 6e-9), (6e-9, 8e-9), (8e-9, 10e-9)]
PROBE_BANDS = (2, 5)
FIT_OFFSETS = (-0.1, 0.0, 0.1)

# Settling run. The feedback edge comes from time points that the oscillator
# model places at its own crossings, so the step limit only bounds the
# loop filter and can be long.
SETTLE_STOP = 3e-6
SETTLE_REF_DELAY = 1e-9
SETTLE_FIRST_EDGE = 3
SETTLE_OFFSET_S = 260e-12
SETTLE_LAST = 20
SETTLE_MAX_STEP = 200e-12

# Static offset. The feedback delays straddle the reference buffer's delay
# (65 to 115 ps over the corners) by about 60 ps either way.
STATIC_DELAYS = (40e-12, 60e-12, 80e-12, 100e-12, 120e-12, 140e-12, 160e-12)
STATIC_NEAR = 35e-12
STATIC_STOP = 26e-9
STATIC_STEP = 10e-12
STATIC_FIRST = 2
STATIC_CYCLES = 5

# Transistor run. At 2.7 ps a step the whole deck takes about 10 CPU-s a
# nanosecond, so the 0.4 us of the plan would take over an hour; the run
# stops 11 reference cycles after the step instead.
TRAN_STOP = 88e-9
TRAN_ALIGN_STOP = 10e-9
TRAN_ENABLE_AT = 10e-9
TRAN_STEP_AT = 50e-9
TRAN_STEP_S = 30e-12
TRAN_CYCLES = 10


def note(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
#  Simulation
# ----------------------------------------------------------------------------

def start(name, text):
    deck = os.path.join(RUN_DIR, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(RUN_DIR, f"{name}.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=RUN_DIR,
                                   stdout=log, stderr=subprocess.STDOUT)
    return name, process


def finish(job):
    """Wait for a run, check it and return its CPU seconds."""
    name, process = job
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    check_log(name, process.returncode)
    return usage.ru_utime + usage.ru_stime


def simulate(jobs):
    """Run (name, deck) pairs, two at a time; return {name: data path} and CPU s."""
    pending = list(jobs)
    running = []
    paths = {}
    cpu = 0.0
    while pending or running:
        while pending and len(running) < 2:
            running.append(start(*pending.pop(0)))
        job = running.pop(0)
        cpu += finish(job)
        paths[job[0]] = os.path.join(RUN_DIR, f"{job[0]}.dat")
    return paths, cpu


def check_log(name, code):
    path = os.path.join(RUN_DIR, f"{name}.log")
    with open(path) as handle:
        text = handle.read()
    # A singular-matrix warning that gmin stepping then clears is no failure.
    failures = ["Error", "error:", "Timestep too small", "aborted",
                "no such vector", "Fatal"]
    found = [word for word in failures if word in text]
    if code != 0 or found:
        raise RuntimeError(f"{name}: ngspice exit {code}, log {path} shows {found}")
    if not os.path.isfile(os.path.join(RUN_DIR, f"{name}.dat")):
        raise RuntimeError(f"{name}: no data written")


# ----------------------------------------------------------------------------
#  Open-loop fit
# ----------------------------------------------------------------------------

def settled_frequency(path):
    """Frequency extrapolated from three windows, because the varactor bias
    still settles with a time constant of a few ns after the kick."""
    time_s, vectors = measure.read_wrdata(path)
    return lockfig.settled_frequency(time_s, vectors[0] - vectors[1], OPEN_WINDOWS)


def open_loop_jobs(band, voltages):
    step = 1 / (50 * F_TARGET)
    jobs = []
    for vctrl in voltages:
        name = f"open_b{band}_{vctrl:.3f}".replace(".", "p")
        jobs.append((name, decks.open_loop(HEADER, NETLIST, VDD, band, vctrl, OPEN_STOP, step,
                                           os.path.join(RUN_DIR, f"{name}.dat"))))
    return jobs


def fit_oscillator():
    probes = open_loop_jobs(PROBE_BANDS[0], [VMID]) + open_loop_jobs(PROBE_BANDS[1], [VMID])
    paths, cpu = simulate(probes)
    low_band, high_band = PROBE_BANDS
    f_low = settled_frequency(paths[probes[0][0]])
    f_high = settled_frequency(paths[probes[1][0]])
    band_step = (f_low - f_high) / (high_band - low_band)
    if band_step <= 0:
        raise RuntimeError(f"band {high_band} is not below band {low_band}")
    guesses = {band: f_low - (band - low_band) * band_step for band in range(8)}
    band = min(guesses, key=lambda code: abs(guesses[code] - F_TARGET))
    note(f"band {low_band} {f_low / 1e9:.4f} GHz, band {high_band} {f_high / 1e9:.4f} GHz, "
         f"chose band {band}")

    voltages = [VMID + offset for offset in FIT_OFFSETS]
    known = {}
    if band in PROBE_BANDS:
        known[VMID] = f_low if band == low_band else f_high
    jobs = open_loop_jobs(band, [v for v in voltages if v not in known])
    paths, more = simulate(jobs)
    cpu += more
    for (name, _), vctrl in zip(jobs, [v for v in voltages if v not in known]):
        known[vctrl] = settled_frequency(paths[name])
    frequencies = np.array([known[v] for v in voltages])
    k2, k1, f0 = np.polyfit(np.array(voltages) - VMID, frequencies, 2)
    note("fit " + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in zip(voltages, frequencies)))

    # lock voltage on the fitted curve, inside the fitted span if possible
    roots = np.roots([k2, k1, f0 - F_TARGET]) if abs(k2) > 0 else np.array([(F_TARGET - f0) / k1])
    roots = np.real(roots[np.isreal(roots)])
    if roots.size == 0:
        raise RuntimeError("the fitted band does not reach the target frequency")
    offset = roots[np.argmin(np.abs(roots))]
    vlock = VMID + offset
    if not VMID - 0.3 < vlock < VMID + 0.3:
        raise RuntimeError(f"lock voltage {vlock:.3f} V lies outside the control range")
    return band, (f0, VMID, k1, k2), vlock, cpu


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def settling_deck(fit, vlock):
    # The first fb edge comes on the third divide-by-4 edge (d_fdiv starting
    # count 7 - 3), placed SETTLE_OFFSET_S after the first reference edge.
    first_count = decks.DIVIDE // decks.PRESCALE + 1 - SETTLE_FIRST_EDGE
    phase0 = (decks.PRESCALE * SETTLE_FIRST_EDGE
              - (SETTLE_REF_DELAY + SETTLE_OFFSET_S) * F_TARGET)
    step = SETTLE_MAX_STEP
    name = "settle"
    data = os.path.join(RUN_DIR, f"{name}.dat")
    deck = decks.settling(HEADER, NETLIST, VDD, fit, vlock, phase0, first_count,
                          SETTLE_REF_DELAY, SETTLE_STOP, step, data)
    return name, deck


def static_run(vlock):
    """Phase offset at which the transistor detector and pump leave no net
    charge at the lock voltage, the point that a settled loop holds."""
    name = "static"
    data = os.path.join(RUN_DIR, f"{name}.dat")
    deck = decks.static_offset(HEADER, NETLIST, VDD, vlock, STATIC_DELAYS, STATIC_STOP,
                               STATIC_STEP, data)
    _, cpu = simulate([(name, deck)])
    time_s, vectors = measure.read_wrdata(data)
    offsets, charges = [], []
    for index in range(len(STATIC_DELAYS)):
        ref, fb, pump, leak = (vectors[4 * index + column] for column in range(4))
        ref = measure.crossings(time_s, ref, VMID, "rise")
        fb = measure.crossings(time_s, fb, VMID, "rise")
        judged = ref[STATIC_FIRST:STATIC_FIRST + STATIC_CYCLES + 1]
        offsets.append(float(np.mean(lockfig.paired_errors(judged, fb, T_REF))))
        charges.append(lockfig.charge_per_cycle(time_s, pump + leak, ref, STATIC_FIRST, STATIC_CYCLES))
    note("static offset: " + ", ".join(f"{offset * 1e12:.1f} ps {charge * 1e15:+.3f} fC"
                                       for offset, charge in zip(offsets, charges)))
    return lockfig.static_offset(offsets, charges, STATIC_NEAR), cpu


def settling_figures(static):
    # Phase errors are read from the static offset, which the specification
    # bounds on its own; read from zero, the lock rows would bound it to 5 ps.
    data = os.path.join(RUN_DIR, "settle.dat")
    time_s, vectors = measure.read_wrdata(data)
    ref = measure.crossings(time_s, vectors[0], VMID, "rise")
    fb = measure.crossings(time_s, vectors[1], VMID, "rise")
    figures = lockfig.settling(ref, fb, T_REF, SETTLE_LAST, static)

    target = os.environ.get("LOCK_PLOT_DATA")
    if target:
        os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
        shutil.copyfile(data, target)
        with open(target + ".offset", "w") as handle:
            handle.write(f"{static:.6e}\n")
    return figures


def transistor_run(band, fit, vlock):
    step = 1 / (50 * F_TARGET)

    # Alignment pass, pump off: where the divider's edges fall after start-up
    name = "tran_align"
    data = os.path.join(RUN_DIR, f"{name}.dat")
    deck = decks.transistor(PLL_CORE, HEADER, NETLIST, VDD, band, vlock, T_REF / 2,
                            2 * TRAN_ALIGN_STOP, 2 * TRAN_ALIGN_STOP, 0.0,
                            TRAN_ALIGN_STOP, step, data)
    _, cpu = simulate([(name, deck)])
    time_s, vectors = measure.read_wrdata(data)
    ref = measure.crossings(time_s, vectors[2], VMID, "rise")
    fb = measure.crossings(time_s, vectors[3], VMID, "rise")
    late = fb[fb > TRAN_ALIGN_STOP / 2]
    if late.size < 1:
        raise RuntimeError("the feedback divider gives no edges in the alignment pass")
    buffer_delay = float(np.median(ref - (T_REF / 2 + np.arange(ref.size) * T_REF
                                          + decks.EDGE_S / 2)))
    ref_delay = (late[-1] - buffer_delay - decks.EDGE_S / 2) % T_REF
    if ref_delay < T_REF / 4:
        ref_delay += T_REF
    note(f"alignment: refbuf delay {buffer_delay * 1e12:.1f} ps, reference delay "
         f"{ref_delay * 1e9:.4f} ns")

    # Locked runs with and without the phase step. They are identical up to
    # the step, so their difference is the step response alone, free of the
    # start-up transient that is still going on at the step.
    records = {}
    for name, step_s in (("tran", TRAN_STEP_S), ("tran_flat", 0.0)):
        data = os.path.join(RUN_DIR, f"{name}.dat")
        deck = decks.transistor(PLL_CORE, HEADER, NETLIST, VDD, band, vlock, ref_delay,
                                TRAN_ENABLE_AT, TRAN_STEP_AT, step_s, TRAN_STOP, step, data)
        _, more = simulate([(name, deck)])
        cpu += more
        records[name] = measure.read_wrdata(data)
    return transistor_figures(records, fit, vlock) + (cpu,)


def transistor_figures(records, fit, vlock):
    time_s, vectors = records["tran"]
    tank = measure.crossings(time_s, vectors[0] - vectors[1], 0.0, "rise")
    ref = measure.crossings(time_s, vectors[2], VMID, "rise")
    fb = measure.crossings(time_s, vectors[3], VMID, "rise")
    after = ref[ref > TRAN_STEP_AT + decks.EDGE_S][:TRAN_CYCLES + 1]
    if after.size < TRAN_CYCLES + 1:
        raise RuntimeError("too few reference edges after the step")
    count_dev, counts = lockfig.count_deviation(tank, after, decks.DIVIDE)

    # vctrl over whole reference cycles after the step, less the flat run
    flat_time, flat_vectors = records["tran_flat"]
    moved = (lockfig.cycle_means(time_s, vectors[4], after)
             - lockfig.cycle_means(flat_time, flat_vectors[4], after))
    gain = lockfig.fit_gain(fit, vlock)
    sign, shift = lockfig.correction(moved, gain)

    flat_ref = measure.crossings(flat_time, flat_vectors[2], VMID, "rise")
    flat_fb = measure.crossings(flat_time, flat_vectors[3], VMID, "rise")
    first = TRAN_STEP_AT - 4 * T_REF
    span = int((TRAN_STOP - T_REF - first) / T_REF)
    response = (lockfig.paired_errors(ref[ref > first][:span], fb, T_REF)
                - lockfig.paired_errors(flat_ref[flat_ref > first][:span], flat_fb, T_REF))
    note(f"transistor run: counts {counts.tolist()}, gain {gain / 1e6:.0f} MHz/V")
    note("vctrl step response (mV): " + " ".join(f"{value * 1e3:.2f}" for value in moved))
    note("phase step response (ps): " + " ".join(f"{value * 1e12:.1f}" for value in response))
    return count_dev, sign, shift


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def main():
    os.makedirs(RUN_DIR, exist_ok=True)
    figures = {}

    band, fit, vlock, fit_cpu = fit_oscillator()
    figures["fit_band"] = band
    figures["fit_gain_mhz_per_v"] = fit[2] / 1e6
    figures["lock_vctrl_v"] = vlock
    figures["fit_cpu_s"] = fit_cpu

    # the settling run goes on beside the static and transistor runs
    settle = start(*settling_deck(fit, vlock))
    try:
        static, static_cpu = static_run(vlock)
        count_dev, sign, shift, tran_cpu = transistor_run(band, fit, vlock)
    except BaseException:
        settle[1].kill()
        settle[1].wait()
        raise
    settle_cpu = finish(settle)
    start_ps, settle_ps, mean_ps, spread_ps = settling_figures(static)

    figures["settle_offset_ps"] = static * 1e12
    figures["static_cpu_s"] = static_cpu
    figures["settle_start_ps"] = start_ps * 1e12
    figures["settle_error_ps"] = settle_ps * 1e12
    figures["settle_mean_ps"] = mean_ps * 1e12
    figures["settle_spread_ps"] = spread_ps * 1e12
    figures["settle_cpu_s"] = settle_cpu
    figures["tran_count_error"] = count_dev
    figures["tran_correction_sign"] = sign
    figures["tran_step_shift_mhz"] = shift / 1e6
    figures["tran_stop_ns"] = TRAN_STOP * 1e9
    figures["tran_cpu_s"] = tran_cpu
    figures["cpu_s"] = fit_cpu + static_cpu + settle_cpu + tran_cpu

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as failure:
        note(f"loop bench failed: {failure}")
        sys.exit(1)
