# ============================================================================
#  loop.py  closed-loop settling, transistor lock and model agreement
# ============================================================================

import os
import re
import shutil
import sys
import time

import numpy as np
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from namlc import behav, fit, lockfig, measure, osc, ripple, spice  # noqa: E402
import loop_decks as decks  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
PLL_CORE = os.path.join(ROOT, "circuits", "pll_core.sp")

F_TARGET = decks.DIVIDE * decks.REF_HZ
T_REF = 1 / decks.REF_HZ
VMID = VDD / 2
STEP = 1 / (50 * F_TARGET)

# ----------------------------------------------------------------------------
#  Oscillator fit
# ----------------------------------------------------------------------------

# Probes choose the band and give the oscillation's swing.
PROBE_BANDS  = (2, 5)
PROBE_STOP   = 10e-9
PROBE_WINDOW = (6e-9, 10e-9)

# A start puts charge on the varactor bias, which then takes several
# microseconds to leak away through the replica. Each run therefore starts
# the tank at a common mode that cancels the charge seen in the run before
# it. A step in that common mode reaches the bias at 0.123, 0.125 and 0.135
# of its size over the probe, fit and lock windows (open-loop runs of band 4
# at tt started 0.14 V apart, extracted core). The coil current that the
# operating point drives through the coil's 3.9 Ohm is set close to the
# orbit's peak, at 1/Q of the swing.
BIAS_SHARE     = 0.13
KICK_PER_SWING = 0.087
FIT_OFFSETS    = (-0.1, 0.0, 0.1)
FIT_STOP       = 12e-9
FIT_WINDOW     = (6e-9, 12e-9)

# The lock voltage is refined in the window of the transistor run's cycles
# before the step. That run also takes the bias block's operating point
# from it (see decks.locked_run), under the whole deck's names.
LOCK_STOP   = 24e-9
LOCK_WINDOW = (12e-9, 24e-9)
BIAS_NODES  = ("vmid", "xcore.vbias", "xbias.vref", "xbias.gcp", "xbias.vx", "xbias.gml",
               "xbias.vy", "xbias.vbn", "xbias.vbp")

# ----------------------------------------------------------------------------
#  Settling run
# ----------------------------------------------------------------------------

# The feedback edge comes from time points that the oscillator model places
# at its own crossings, so the step limit only bounds the loop filter.
SETTLE_LIMIT      = 937
SETTLE_REF_DELAY  = 1e-9
SETTLE_FIRST_EDGE = 3
SETTLE_OFFSET_S   = 260e-12
SETTLE_LAST       = 20
SETTLE_MAX_STEP   = 200e-12

# The run counts as settled once its last 20 cycles lie within SPREAD and
# their mean has moved by at most DRIFT from the 20 before, and the figures
# cover the AFTER cycles that follow. It is judged every CHUNK cycles.
SETTLE_SPREAD = 1.0e-12
SETTLE_DRIFT  = 0.25e-12
SETTLE_AFTER  = 20
SETTLE_CHUNK  = 10

# The detector's net charge at ss_cold depends on where the time points fall
# through its edges, and at a 200 ps step limit the loop held 8 ps off the
# static offset. Once the coarse run has settled, a time point every 10 ps
# over 640 ps from each reference source edge therefore takes over, and the
# test above starts again on cycles that all have them. The markers also
# run every MARK_EVERY-th cycle from the start, a quarter period after the
# edge, because a pulse source can only be altered into placing points from
# its next point on. Bursts on the edges every 20 cycles kept the coarse
# run's spread near 2 ps at ss_cold, above the test's 1 ps.
MARK_COUNT   = 16
MARK_SPACING = 40e-12
MARK_EVERY   = 20

# ----------------------------------------------------------------------------
#  Static offset
# ----------------------------------------------------------------------------

# The feedback delays straddle the reference buffer's delay (60 to 110 ps
# over the corners), so the offsets hold the crossing (-15 to +17 ps) with
# two points within STATIC_NEAR of it at every corner. The offset read over
# the cycle from edge STATIC_FIRST must agree with the cycle before it.
STATIC_DELAYS  = (40e-12, 70e-12, 100e-12, 130e-12)
STATIC_NEAR    = 35e-12
STATIC_START_V = 0.005
STATIC_STOP    = 21e-9
STATIC_STEP    = 10e-12
STATIC_FIRST   = 5
STATIC_CYCLES  = 1
STATIC_SETTLED = 0.5e-12

# ----------------------------------------------------------------------------
#  Transistor run
# ----------------------------------------------------------------------------

# The pump runs from the operating point, because a pump enabled later sinks
# about 6 uA net for some 30 ns while its source mirror's gate charges. A
# bench switch holds vctrl at the lock voltage while the reference follows
# the feedback, until a feedback period within decks.START_TOLERANCE of the
# reference's; the train starts again one period after it, and its first
# ALIGN_PAIRS edges follow the feedback and
# return what charge the filter still lacks. KLU gives the same records as
# the default solver, 7 % sooner.
ALIGN_PAIRS   = 2
TRAN_PRE      = 3
TRAN_CYCLES   = 10
TRAN_STEP_S   = 30e-12
TRAN_KLU      = True

# Now and then the time step collapses to 3e-24 s just after the control
# script resumes the run from one of its halts (at ff_cold halfway up the
# first feedback edge, at ss_hot 10 ps after a halt at 0.95 vdd on it, and
# once at a plain time halt). Reruns of the same deck with the halt moved
# went through, so a run whose step collapsed is run once more with its step
# limit shortened by the factor given, which moves every time point. None
# ends the list: a second collapse stops the bench.
TRAN_STEP_RETRIES = (1.13, None)

# The step is judged only on a locked baseline, the oscillator within
# LOCK_OFFSET_HZ of 24 reference cycles and the phase error within
# LOCK_DRIFT_S over the TRAN_PRE cycles before the step; otherwise the
# bench stops. The last cycle mean before the step ends on the step edge,
# so it is left out of the vctrl baseline.
LOCK_OFFSET_HZ = 3e6
LOCK_DRIFT_S   = 5e-12

# The model's step comes after MODEL_STEP_EDGE reference cycles of its own
# run, and its response is read against its own run without the step.
MODEL_DELAY     = 1e-9
MODEL_STEP_EDGE = 40


STARTED = time.monotonic()


def note(text):
    print(text, file=sys.stderr, flush=True)


def progress(text):
    """A line on stderr, and in the file that LOCK_PROGRESS names, so a run
    under make lock shows each stage as it starts and ends."""
    line = f"loop {time.monotonic() - STARTED:6.0f} s  {text}"
    note(line)
    target = os.environ.get("LOCK_PROGRESS")
    if target:
        with open(target, "a") as stream:
            stream.write(line + "\n")


class Stage:
    """Progress lines around one stage, with its wall time and CPU time."""

    def __init__(self, name):
        self.name = name
        self.started = time.monotonic()
        progress(f"{name} started")

    def ended(self, cpu_s):
        progress(f"{self.name} ended after {time.monotonic() - self.started:.0f} s, "
                 f"{cpu_s:.0f} CPU-s")
        return cpu_s


# ----------------------------------------------------------------------------
#  Oscillator fit
# ----------------------------------------------------------------------------

def fit_oscillator(target=F_TARGET):
    """(band, curve (f0, v0, k1, k2), lock voltage, start, figures, CPU s)
    for an oscillator locked at target.

    start holds the tank's start (common mode, difference) and the bias
    block's operating point, {node in the whole deck: volts}.

    The varactors see vctrl less their bias, so a frequency read while the
    bias sits shift above its operating point is taken at vctrl - shift.
    """
    probes = [osc.Point(band, VMID) for band in PROBE_BANDS]
    stage = Stage("oscillator probes")
    results = osc.run_points(probes, VDD, stop=PROBE_STOP)
    cpu = stage.ended(sum(result.cpu_s for result in results.values()))
    heard = {point.band: osc.window_frequency(*results[point].data[0], PROBE_WINDOW)
             for point in probes}
    swing = float(np.mean([osc.orbit(*results[point].data[0], PROBE_WINDOW)[1]
                           for point in probes]))
    shift = float(np.mean([osc.bias_shift(*results[point].data[0], PROBE_WINDOW)
                           for point in probes]))
    common = VDD / 2 + shift / BIAS_SHARE

    low_band, high_band = PROBE_BANDS
    band_step = (heard[low_band] - heard[high_band]) / (high_band - low_band)
    if band_step <= 0:
        raise ValueError(f"band {high_band} is not below band {low_band}")
    guesses = {band: heard[low_band] - (band - low_band) * band_step for band in range(8)}
    band = min(guesses, key=lambda code: abs(guesses[code] - target))
    note(f"probes: band {low_band} {heard[low_band] / 1e9:.4f} GHz, band {high_band} "
         f"{heard[high_band] / 1e9:.4f} GHz, chose band {band}; swing {swing:.3f} V, "
         f"bias shift {shift * 1e3:.1f} mV")

    points = [osc.Point(band, VMID + offset) for offset in FIT_OFFSETS]
    stage = Stage("oscillator fit")
    results = osc.run_points(points, VDD, stop=FIT_STOP, tank=(common, KICK_PER_SWING * swing))
    cpu += stage.ended(sum(result.cpu_s for result in results.values()))
    shifts = np.array([osc.bias_shift(*results[point].data[0], FIT_WINDOW) for point in points])
    seen = np.array([point.vctrl for point in points]) - shifts
    heard = np.array([osc.window_frequency(*results[point].data[0], FIT_WINDOW)
                      for point in points])
    k2, k1, f0 = np.polyfit(seen - VMID, heard, 2)
    common += float(np.mean(shifts)) / BIAS_SHARE
    note("fit " + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in zip(seen, heard))
         + f", bias shift {np.mean(shifts) * 1e3:.1f} mV")
    first = lock_voltage((f0, VMID, k1, k2), target)

    # refine at the lock voltage, in the window that the locked run sees
    point = osc.Point(band, first)
    tank = (common, KICK_PER_SWING * swing)
    probes = [f"v({node})" for node in BIAS_NODES]
    stage = Stage("oscillator at the lock voltage")
    result = osc.run_points([point], VDD, stop=LOCK_STOP, tank=tank, probes=probes)[point]
    cpu += stage.ended(result.cpu_s)
    shift = osc.bias_shift(*result.data[0], LOCK_WINDOW)
    heard_lock = osc.window_frequency(*result.data[0], LOCK_WINDOW)
    seen = first - shift
    f0 += heard_lock - (f0 + k1 * (seen - VMID) + k2 * (seen - VMID) ** 2)
    curve = (f0, VMID, k1, k2)
    vlock = lock_voltage(curve, target)
    tank = (common + shift / BIAS_SHARE, KICK_PER_SWING * swing)
    note(f"lock: {first:.4f} V {heard_lock / 1e9:.5f} GHz with bias shift {shift * 1e3:.2f} mV, "
         f"refined to {vlock:.4f} V; tank starts at {tank[0]:.4f} V common, {tank[1]:.4f} V apart")
    # the bias block's operating point, free of the whole deck's shunt
    time_s, vectors = result.data[0]
    bias = {f"xpll.{node}": float(vectors[5 + index][0]) for index, node in enumerate(BIAS_NODES)}
    figures = {"fit_bias_shift_mv": shift * 1e3, "tank_start_common_v": tank[0]}
    return band, curve, vlock, (tank, bias), figures, cpu


def lock_voltage(curve, target=F_TARGET):
    f0, v0, k1, k2 = curve
    roots = np.roots([k2, k1, f0 - target]) if k2 != 0 else np.array([(target - f0) / k1])
    roots = np.real(roots[np.isreal(roots)])
    if roots.size == 0:
        raise ValueError("the fitted band does not reach the target frequency")
    vlock = v0 + roots[np.argmin(np.abs(roots))]
    if not v0 - 0.3 < vlock < v0 + 0.3:
        raise ValueError(f"lock voltage {vlock:.3f} V lies outside the control range")
    return float(vlock)


# ----------------------------------------------------------------------------
#  Settling run
# ----------------------------------------------------------------------------

def settling_job(curve, vlock):
    # The first fb edge comes on the third divide-by-4 edge (d_fdiv starting
    # count 7 - 3), placed SETTLE_OFFSET_S after the first reference edge.
    first_count = decks.DIVIDE // decks.PRESCALE + 1 - SETTLE_FIRST_EDGE
    phase0 = (decks.PRESCALE * SETTLE_FIRST_EDGE
              - (SETTLE_REF_DELAY + SETTLE_OFFSET_S) * F_TARGET)
    stop = SETTLE_REF_DELAY + (SETTLE_LIMIT + 1) * T_REF
    marks, switch = decks.fine_marks(SETTLE_REF_DELAY, MARK_COUNT, MARK_SPACING, MARK_EVERY)
    check = decks.settled_stop(VMID, SETTLE_REF_DELAY, SETTLE_LAST, SETTLE_SPREAD, SETTLE_DRIFT,
                               SETTLE_AFTER, SETTLE_CHUNK, SETTLE_LIMIT, (switch, MARK_EVERY))
    deck = decks.settling(HEADER, NETLIST, VDD, curve, vlock, phase0, first_count,
                          SETTLE_REF_DELAY, stop, SETTLE_MAX_STEP, "settle.dat", check, marks)
    return spice.Job("settle", deck, ("settle.dat",))


def settling_figures(result, static):
    # Phase errors are read from the static offset, which the specification
    # bounds on its own; read from zero, the lock rows would bound it to 5 ps.
    time_s, vectors = result.data[0]
    ref = measure.crossings(time_s, vectors[0], VMID, "rise")
    fb = measure.crossings(time_s, vectors[1], VMID, "rise")
    start, worst, mean, spread = lockfig.settling(ref, fb, T_REF, SETTLE_LAST, static)
    fine = lockfig.fine_cycles(result.log, ref.size, SETTLE_LAST)

    target = os.environ.get("LOCK_PLOT_DATA")
    if target:
        os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
        shutil.copyfile(os.path.join(spice.run_folder(), "settle.dat"), target)
        with open(target + ".offset", "w") as handle:
            handle.write(f"{static:.6e}\n")
    return {"settle_start_ps": start * 1e12, "settle_error_ps": worst * 1e12,
            "settle_mean_ps": mean * 1e12, "settle_spread_ps": spread * 1e12,
            "settle_cycles": ref.size, "settle_fine_cycles": fine}


# ----------------------------------------------------------------------------
#  Static offset
# ----------------------------------------------------------------------------

def static_run(vlock):
    """Phase offset at which the transistor detector and pump leave no net
    charge at the lock voltage, the point that a settled loop holds, and the
    net charge a cycle per second of offset there."""
    deck = decks.static_offset(HEADER, NETLIST, VDD, vlock, STATIC_DELAYS, STATIC_STOP,
                               STATIC_STEP, "static.dat")
    stage = Stage("static run")
    result = spice.run("static", deck, ["static.dat"])
    stage.ended(result.cpu_s)
    time_s, vectors = result.data[0]
    for index in range(len(STATIC_DELAYS)):
        lockfig.check_start(vectors[5 * index + 4], vlock, STATIC_START_V, f"static run {index}",
                            "cp_out")
    found = []
    for first in (STATIC_FIRST - 1, STATIC_FIRST):
        offsets, charges = [], []
        for index in range(len(STATIC_DELAYS)):
            ref, fb, pump, leak = (vectors[5 * index + column] for column in range(4))
            ref = measure.crossings(time_s, ref, VMID, "rise")
            fb = measure.crossings(time_s, fb, VMID, "rise")
            judged = ref[first:first + STATIC_CYCLES + 1]
            offsets.append(float(np.mean(lockfig.paired_errors(judged, fb, T_REF))))
            charges.append(lockfig.charge_per_cycle(time_s, pump + leak, ref, first,
                                                    STATIC_CYCLES))
        found.append(lockfig.static_offset(offsets, charges, STATIC_NEAR))
    note("static offset: " + ", ".join(f"{offset * 1e12:.1f} ps {charge * 1e15:+.3f} fC"
                                       for offset, charge in zip(offsets, charges)))
    if abs(found[1] - found[0]) > STATIC_SETTLED:
        raise ValueError(f"the static offset moved from {found[0] * 1e12:.2f} to "
                         f"{found[1] * 1e12:.2f} ps in one cycle, so the detector's run has "
                         f"not settled")
    base = 5 * len(STATIC_DELAYS)
    gates = {}
    for index, (reference, names) in enumerate(decks.PUMP_GATES):
        level = float(vectors[base + index][-1])
        if not 0 < level < VDD:
            raise ValueError(f"the static run's pump reference {reference} reads {level:.4f} V")
        gates.update({f"xpll.xcp.{name}": level for name in names})
    slope = lockfig.charge_slope(offsets, charges, found[1], STATIC_NEAR)
    return found[1], slope, gates, result.cpu_s


# ----------------------------------------------------------------------------
#  Transistor run
# ----------------------------------------------------------------------------

def transistor_job(band, vlock, start, static, pump, gates, step=STEP):
    """The locked run of the whole deck with its step."""
    tank, bias = start
    bias = {**bias, **gates}
    deck = decks.locked_run(PLL_CORE, HEADER, NETLIST, VDD, band, vlock, tank, bias, static,
                            pump, ALIGN_PAIRS, TRAN_PRE, TRAN_CYCLES, TRAN_STEP_S, step,
                            "tran.dat", TRAN_KLU)
    return spice.Job("tran", deck, ("tran.dat",))


def locked_record(result, what="tran"):
    """Records of the locked run (see step_record), with its count over
    every judged cycle, the baseline's frequency offset and phase drift.
    The count and offset are printed before the baseline is judged, so a
    run off lock still shows them."""
    if "IC on non-existent node" in result.log:
        raise ValueError(f"{what}: a preset names a node that the deck does not have")
    time_s, vectors = result.data[0]
    start = re.findall(r"^tran start: train from (\S+) s", result.log, re.MULTILINE)
    filter_v = re.findall(r"^tran align \d+: .* cp_out (\S+) V, C1 (\S+) V", result.log,
                          re.MULTILINE)
    if len(start) != 1 or len(filter_v) != ALIGN_PAIRS:
        raise ValueError(f"{what}: the log lacks the alignment lines")
    note("\n".join(f"{what}: {line}" for line in result.log.splitlines()
                   if line.startswith("tran ")))

    # train edges: baseline, step edge and the cycles after it
    ref = measure.crossings(time_s, vectors[2], VMID, "rise")
    train = ref[ref > float(start[0])][ALIGN_PAIRS:][:TRAN_PRE + TRAN_CYCLES + 1]
    if train.size < TRAN_PRE + TRAN_CYCLES + 1:
        raise ValueError(f"{what}: {train.size} reference edges, too few around the step")
    tank_edges = measure.crossings(time_s, vectors[0] - vectors[1], 0.0, "rise")
    count, counts = lockfig.count_slip(tank_edges, train, decks.DIVIDE)
    offset = lockfig.frequency_offset(tank_edges, train[:TRAN_PRE], decks.DIVIDE, F_TARGET)
    fb = measure.crossings(time_s, vectors[3], VMID, "rise")
    baseline_errors = measure.phase_error(train[:TRAN_PRE], fb)
    drift = float(np.max(baseline_errors) - np.min(baseline_errors))
    note(f"{what}: counts {' '.join(f'{value:.3f}' for value in counts)}, {count} cycles "
         f"slipped; baseline {offset / 1e6:+.2f} MHz, phase drift {drift * 1e12:.2f} ps")

    record = {"count_error": count, "counts": counts, "offset_hz": offset, "phase_drift": drift,
              "stop_s": float(time_s[-1]),
              "filter_mv": (float(filter_v[-1][0]) - float(filter_v[-1][1])) * 1e3}
    lockfig.check_locked(offset, drift, LOCK_OFFSET_HZ, LOCK_DRIFT_S,
                         f"{what}: the baseline before the step")
    record.update(step_record(time_s, vectors[2], vectors[3], vectors[4], train, TRAN_STEP_S,
                              what))

    # vctrl's ripple at twice the oscillator frequency, before the step
    locked = (tank_edges >= train[0]) & (tank_edges <= train[TRAN_PRE])
    record["ripple_2f0_v"] = ripple.harmonic(time_s, vectors[4], tank_edges[locked], 2)
    return record


def step_record(time_s, ref_wave, fb_wave, vctrl, train, step_s, what):
    """Phase error and vctrl of the cycles around the step of a run.

    The first TRAN_PRE cycles of the train come before the step, and the
    edge after them is the first one step_s late. errors holds the phase
    error at each edge and means the mean vctrl of each cycle. moved is
    the vctrl answer, every cycle mean after the step less the baseline's.
    """
    fb = measure.crossings(time_s, fb_wave, VMID, "rise")
    step_edge = TRAN_PRE
    late = train[step_edge] - train[step_edge - 1] - T_REF
    if abs(late - step_s) > 5e-12:
        raise ValueError(f"{what}: the step edge is {late * 1e12:.1f} ps late, "
                         f"not {step_s * 1e12:.0f} ps")
    errors = lockfig.paired_errors(train, fb, T_REF)
    phase, _ = lockfig.step_response(errors, TRAN_PRE)

    # the cycle that ends on the step edge is in neither part
    means = lockfig.cycle_means(time_s, vctrl, train)
    moved, vctrl_drift = lockfig.step_response(np.delete(means, TRAN_PRE - 1), TRAN_PRE - 1)
    return {"errors": errors, "means": means, "moved": moved, "phase": phase,
            "vctrl_drift": vctrl_drift, "baseline_v": float(np.mean(means[:TRAN_PRE - 1])),
            "baseline_ps": float(np.mean(errors[:TRAN_PRE]))}


# ----------------------------------------------------------------------------
#  Model's step
# ----------------------------------------------------------------------------

def model_lock_voltage(model, band):
    span = [model.vmid_free + limit for limit in model.span]
    offset = lambda vctrl: float(model.frequency(band, vctrl)) - F_TARGET
    if offset(span[0]) * offset(span[1]) > 0:
        raise ValueError(f"the model's band {band} does not reach {F_TARGET / 1e9:.3f} GHz")
    return brentq(offset, *span, xtol=1e-7)


def model_runs(model, band):
    """The model's own run of the step, and the same run without it."""
    vlock = model_lock_voltage(model, band)
    step_at = MODEL_DELAY + (MODEL_STEP_EDGE - 0.25) * T_REF
    stop = MODEL_DELAY + (MODEL_STEP_EDGE + TRAN_CYCLES + 0.5) * T_REF
    jobs = []
    for name, steps in (("model_step", ((step_at, TRAN_STEP_S),)), ("model_flat", ())):
        reference = behav.Reference(hz=decks.REF_HZ, delay_s=MODEL_DELAY, steps=steps)
        text, stimulus = behav.deck(model, reference, stop,
                                    preset=behav.Preset(band=band, vctrl=vlock),
                                    data=f"{name}.txt", stimulus=f"{name}_stimulus.txt",
                                    title=f"loop bench model run, {name.split('_')[1]}")
        with open(os.path.join(spice.run_folder(), f"{name}_stimulus.txt"), "w") as stream:
            stream.write(stimulus)
        jobs.append(spice.Job(name, text, (f"{name}.txt",)))
    results = spice.run_all(jobs)

    cycles = {}
    for name, result in results.items():
        time_s, vectors = result.data[0]
        ref = measure.crossings(time_s, vectors[0], VMID, "rise")
        fb = measure.crossings(time_s, vectors[1], VMID, "rise")
        if ref.size < MODEL_STEP_EDGE + TRAN_CYCLES + 1:
            raise ValueError(f"{name}: {ref.size} reference edges, too few around the step")
        late = ref[MODEL_STEP_EDGE] - ref[MODEL_STEP_EDGE - 1] - T_REF
        if abs(late - (TRAN_STEP_S if name == "model_step" else 0.0)) > 5e-12:
            raise ValueError(f"{name}: the step edge is {late * 1e12:.1f} ps late")
        edges = ref[MODEL_STEP_EDGE:MODEL_STEP_EDGE + TRAN_CYCLES + 1]
        cycles[name] = (lockfig.cycle_means(time_s, vectors[2], edges),
                        lockfig.paired_errors(edges, fb, T_REF))
    moved = cycles["model_step"][0] - cycles["model_flat"][0]
    phase = cycles["model_step"][1] - cycles["model_flat"][1]
    cpu = sum(result.cpu_s for result in results.values())
    return {"moved": moved, "phase": phase, "vlock": vlock}, cpu


def step_plot_data(record, answer):
    """Step responses for the lock plot, when make lock asks for them."""
    target = os.environ.get("LOCK_PLOT_DATA")
    if not target:
        return
    table = np.column_stack([np.arange(1, TRAN_CYCLES + 1), record["moved"] * 1e3,
                             answer["moved"] * 1e3])
    np.savetxt(target + ".step", table, fmt="%.6g",
               header="cycle transistor_vctrl_mv model_vctrl_mv")


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def main():
    figures = {}
    band, curve, vlock, start, fit_figures, fit_cpu = fit_oscillator()
    figures["fit_band"] = band
    figures["fit_gain_mhz_per_v"] = lockfig.fit_gain(curve, vlock) / 1e6
    figures["lock_vctrl_v"] = vlock
    figures.update(fit_figures)
    figures["fit_cpu_s"] = fit_cpu

    # The settling run goes on beside the static run and the model's fit.
    # With three or more cores the transistor run starts beside them as soon
    # as the static run has given its offset, otherwise after the model's fit.
    settle_stage = Stage("settling run")
    settle = spice.Background(settling_job(curve, vlock))
    running = [settle]
    try:
        static, pump, gates, static_cpu = static_run(vlock)
        tran = None
        if spice.WORKERS >= 3:
            tran_stage = Stage("transistor run")
            tran = spice.Background(transistor_job(band, vlock, start, static, pump, gates))
            running.append(tran)
        stage = Stage("model fit")
        before = spice.cpu_seconds()
        model = fit.corner_model(band, workers=max(1, spice.WORKERS - len(running)))
        figures["model_fit_cpu_s"] = stage.ended(spice.cpu_seconds() - before)
        if tran is None:
            tran_stage = Stage("transistor run")
            tran = spice.Background(transistor_job(band, vlock, start, static, pump, gates))
            running.append(tran)
        settle_result = settle.wait()
        settle_stage.ended(settle_result.cpu_s)
        for scale in TRAN_STEP_RETRIES:
            try:
                tran_result = tran.wait()
                break
            except spice.SimulationError as failure:
                running.remove(tran)
                if "Timestep too small" not in str(failure) or scale is None:
                    raise
                # signoff voids a run whose output holds ngspice's own failure
                # line, so only the time of the collapse is printed.
                at = re.search(r"time = (\S+),", str(failure))
                where = f" at {float(at.group(1)) * 1e9:.3f} ns" if at else ""
                note(f"transistor run: the time step collapsed{where}; "
                     f"run again with a {scale:g} times shorter step limit")
                tran = spice.Background(transistor_job(band, vlock, start, static, pump, gates,
                                                       STEP / scale))
                running.append(tran)
        tran_stage.ended(tran_result.cpu_s)
    except BaseException:
        for run in running:
            run.kill()
        raise

    figures["settle_offset_ps"] = static * 1e12
    figures["static_cpu_s"] = static_cpu
    figures.update(settling_figures(settle_result, static))
    figures["settle_cpu_s"] = settle_result.cpu_s
    figures["tran_cpu_s"] = tran_result.cpu_s
    record = locked_record(tran_result)

    gain = lockfig.fit_gain(curve, vlock)
    sign, shift = lockfig.correction(record["moved"], gain)
    note(f"transistor run: baseline vctrl {record['baseline_v']:.4f} V, phase error "
         f"{record['baseline_ps'] * 1e12:.2f} ps")
    note("transistor vctrl step response (mV): "
         + " ".join(f"{value * 1e3:.3f}" for value in record["moved"]))
    note("transistor phase step response (ps): "
         + " ".join(f"{value * 1e12:.2f}" for value in record["phase"]))
    figures["tran_count_error"] = record["count_error"]
    figures["tran_correction_sign"] = sign
    figures["tran_step_shift_mhz"] = shift / 1e6
    figures["static_pump_ua"] = -pump * 1e6
    figures["tran_aligned_gap_mv"] = record["filter_mv"]
    figures["tran_frequency_offset_mhz"] = record["offset_hz"] / 1e6
    figures["tran_pre_step_drift_ps"] = record["phase_drift"] * 1e12
    figures["tran_pre_step_vctrl_drift_mv"] = record["vctrl_drift"] * 1e3
    figures["tran_baseline_vctrl_v"] = record["baseline_v"]
    figures["tran_vctrl_peak_mv"] = float(np.max(np.abs(record["moved"]))) * 1e3
    figures["tran_vctrl_ripple_2f0_mv"] = record["ripple_2f0_v"] * 1e3
    figures["tran_stop_ns"] = record["stop_s"] * 1e9

    # The phase errors are printed but not compared, because the 30 ps step
    # dominates them. The control voltage carries the loop's answer.
    stage = Stage("model runs")
    answer, model_cpu = model_runs(model, band)
    stage.ended(model_cpu)
    note("model vctrl step response (mV): "
         + " ".join(f"{value * 1e3:.3f}" for value in answer["moved"]))
    note("model phase step response (ps): "
         + " ".join(f"{value * 1e12:.2f}" for value in answer["phase"]))
    figures["model_lock_vctrl_v"] = answer["vlock"]
    figures["model_vctrl_peak_mv"] = float(np.max(np.abs(answer["moved"]))) * 1e3
    figures["agreement_pct"] = lockfig.agreement(answer["moved"], record["moved"])
    figures["model_cpu_s"] = model_cpu
    step_plot_data(record, answer)
    progress(f"done, {spice.cpu_seconds():.0f} CPU-s")
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        # A run that stops still prints its CPU time, which CI sums.
        progress(f"failed: {failure}")
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1)
