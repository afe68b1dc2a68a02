#!/usr/bin/env python3
# ============================================================================
#  model.py  behavioural model bench: block fit, loop figures, lock time
# ============================================================================

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from namlc import behav, corner, fit, loopcalc, noise_runs, spice  # noqa: E402

LIBRARY    = os.path.join(ROOT, "build", "cosim", "pll_ctrl_cosim.so")
REFERENCES = (305e6, 312.5e6, 320e6)
LOCK_LOW   = 7.32e9
LOCK_HIGH  = 7.68e9
RESET_S    = 50e-9

# A loop not settled by the end of its run is given the run's length, so the
# run goes on past the 15 us limit of the lock time.
RUN_S      = 16e-6
SAMPLE_S   = 0.5e-9
TOLERANCE  = 5e-12
LAST       = 20

# parts of the lock time, budgeted at 0.6, 7.9 and 3.0 us
PARTS = ("settle", "search", "acquire")

EVENTS = ("ref", "fb", "state2", "state1", "state0", "band2", "band1", "band0", "lock",
          "cal_fail")

# sequencer states
SETTLE, SEARCH = 0, 1


def note(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
#  Loop analysis over every band and its lock span
# ----------------------------------------------------------------------------

def loop_points(model):
    """(band, vctrl, params) at every voltage where a band can lock."""
    points = []
    for band, curve in enumerate(model.curves):
        for d in fit.lock_span(curve, model.window, LOCK_LOW, LOCK_HIGH):
            vctrl = model.vmid_free + d
            source, sink = model.pump(vctrl)
            gain = -float(model.gain(band, vctrl))
            params = loopcalc.LoopParams(icp=0.5 * (source + sink), r1=model.r1, c1=model.c1,
                                         c2=model.c2, r3=model.r3, c3=model.c3,
                                         kvco_hz_per_v=gain, n=behav.DIVIDE)
            points.append((band, vctrl, params))
    if not points:
        raise ValueError("no band reaches the lock range inside the window")
    return points


def loop_figures(model):
    rows = loopcalc.sweep(loop_points(model))
    low, high, worst = loopcalc.extremes(rows)
    gains = [row[2] for row in rows]
    figures = {}
    for name, row in (("bandwidth_min", low), ("bandwidth_max", high)):
        figures[f"{name}_mhz"] = row[3] / 1e6
        figures[f"{name}_band"] = row[0]
        figures[f"{name}_vctrl_v"] = row[1]
    figures["phase_margin_min_deg"] = worst[4]
    figures["phase_margin_min_band"] = worst[0]
    figures["phase_margin_min_vctrl_v"] = worst[1]
    figures["kvco_min_mhz_per_v"] = min(gains) / 1e6
    figures["kvco_max_mhz_per_v"] = max(gains) / 1e6
    figures["gain_spread"] = max(gains) / min(gains)
    figures["kvco_sign"] = -1
    for band in range(8):
        inside = [row for row in rows if row[0] == band]
        if inside:
            figures[f"band{band}_lock_lo_v"] = min(row[1] for row in inside)
            figures[f"band{band}_lock_hi_v"] = max(row[1] for row in inside)
            figures[f"band{band}_bandwidth_min_mhz"] = min(row[3] for row in inside) / 1e6
            figures[f"band{band}_bandwidth_max_mhz"] = max(row[3] for row in inside) / 1e6
            figures[f"band{band}_phase_margin_min_deg"] = min(row[4] for row in inside)
    return figures


# ----------------------------------------------------------------------------
#  Lock from release of reset, band search included
# ----------------------------------------------------------------------------

def build_library():
    run = subprocess.run(["make", "-s", "cosim"], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0 or not os.path.isfile(LIBRARY):
        raise spice.SimulationError(f"make cosim failed: {run.stdout[-2000:]}{run.stderr[-2000:]}")


def lock_job(model, hz):
    name = f"lock_{hz / 1e6:.1f}".replace(".", "p")
    folder = spice.run_folder()
    vcd = f"{name}.vcd"
    if os.path.exists(os.path.join(folder, vcd)):
        os.remove(os.path.join(folder, vcd))
    text, stimulus = behav.deck(model, behav.Reference(hz), RESET_S + RUN_S,
                                logic=behav.Logic(LIBRARY, RESET_S), probes=("vctrl",),
                                events=EVENTS, data=f"{name}.txt",
                                stimulus=f"{name}_stimulus.txt", vcd=vcd, sample_s=SAMPLE_S,
                                title=f"model bench lock from reset, reference {hz / 1e6:.1f} MHz")
    with open(os.path.join(folder, f"{name}_stimulus.txt"), "w") as stream:
        stream.write(stimulus)
    return name, spice.Job(name, text, (f"{name}.txt",))


def lock_figures(name, hz):
    record = behav.read_vcd(os.path.join(spice.run_folder(), f"{name}.vcd"))
    ref = behav.rising(record, "ref")
    fb = behav.rising(record, "fb")
    ref = ref[ref > RESET_S]
    settled, final = behav.lock_time(ref, behav.phase_errors(ref, fb), TOLERANCE, LAST)

    # sequencer states from the logic
    times = sorted(set(np.concatenate([record[f"state{bit}"][0] for bit in range(3)])))
    states = [(time, sum(int(behav.level_at(record, f"state{bit}", time)) << bit
                         for bit in range(3))) for time in times]
    search_at = next((time for time, state in states if time > RESET_S and state == SEARCH), None)
    acquire_at = next((time for time, state in states
                       if time > RESET_S and state not in (SETTLE, SEARCH)), None)
    if search_at is None or acquire_at is None:
        raise ValueError(f"{name}: the sequencer never left settle or search")
    end = ref[-1]
    band = sum(int(behav.level_at(record, f"band{bit}", end)) << bit for bit in range(3))
    rises = behav.rising(record, "lock")
    tag = f"{hz / 1e6:.1f}".replace(".", "p")
    figures = {
        f"lock_time_{tag}_us": ((settled if settled is not None else end) - RESET_S) * 1e6,
        f"lock_band_{tag}": band,
        f"lock_settle_{tag}_us": (search_at - RESET_S) * 1e6,
        f"lock_search_{tag}_us": (acquire_at - search_at) * 1e6,
        f"lock_acquire_{tag}_us": ((settled if settled is not None else end) - acquire_at) * 1e6,
        f"lock_final_error_{tag}_ps": final * 1e12,
        f"lock_cal_fail_{tag}": int(behav.level_at(record, "cal_fail", end)),
    }
    if rises.size:
        figures[f"lock_flag_{tag}_us"] = (rises[0] - RESET_S) * 1e6
    else:
        note(f"{name}: the logic never asserted lock")
    if settled is None:
        note(f"{name}: phase error not settled to {TOLERANCE * 1e12:.0f} ps by the end of the run;"
             " lock time given as the run length")
    return figures


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

ESTIMATE = ("note: jitter_rms_ps and every jitter_ and osc_ figure are estimates from simulated"
            " sensitivities (charge kicks on the core) and device noise (.noise at bias points),"
            " shaped by the model's loop; ngspice devices are silent in transient")


def main():
    build_library()
    measured = corner.measure_corner()
    model = measured.model
    figures = dict(loop_figures(model))

    # the two kicked oscillator runs are the longest, so they start first
    noise_plan = noise_runs.plan(measured, os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], model.vdd)
    names = {}
    jobs = []
    for hz in REFERENCES:
        name, job = lock_job(model, hz)
        names[hz] = name
        jobs.append(job)
    results = spice.run_all(noise_plan.jobs[:2] + jobs + noise_plan.jobs[2:])
    locks = {}
    for hz in REFERENCES:
        locks.update(lock_figures(names[hz], hz))
    tags = [f"{hz / 1e6:.1f}".replace(".", "p") for hz in REFERENCES]
    figures["lock_time_us"] = max(locks[f"lock_time_{tag}_us"] for tag in tags)
    for part in PARTS:
        figures[f"lock_{part}_max_us"] = max(locks[f"lock_{part}_{tag}_us"] for tag in tags)
    figures.update(locks)
    figures.update(measured.figures)
    figures["measure_cpu_s"] = measured.cpu_s

    budget, plot = noise_runs.budget(noise_plan, results, measured, loop_points(model), model.vdd)
    figures.update(budget)
    figures["noise_cpu_s"] = sum(results[job.name].cpu_s for job in noise_plan.jobs)
    target = os.environ.get("NOISE_PLOT_DATA")
    if target:
        noise_runs.write_plot(target, plot)
    print(ESTIMATE)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        note(f"model bench failed: {failure}")
        # A fault can stop this bench, and CI's CPU table still needs its time.
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1)
