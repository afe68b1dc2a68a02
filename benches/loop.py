# ============================================================================
#  loop.py  closed-loop settling, transistor lock and model agreement
# ============================================================================

import os
import re
import shutil
import sys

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
# about 6 uA net for some 30 ns while its source mirror's gate charges. The
# first ALIGN_PAIRS reference edges follow the feedback and return the
# charge that the varactors took from the filter as the swing built. KLU
# gives the same records as the default solver, 7 % sooner.
ALIGN_PAIRS   = 4
TRAN_PRE      = 2
TRAN_CYCLES   = 10
TRAN_STEP_S   = 30e-12
TRAN_KLU      = True

# The step's answer is read against the same deck run without the step,
# because the start leaves slow drift (the pump's dummy node sits some
# 60 mV above cp_out at ss_cold after the wait for the first feedback edge
# and takes over 50 ns to come back). Both runs are one deck up to the
# pause ahead of the step, so the records before it must agree. The last
# cycle mean before the step ends on the step edge, so it is left out.
FLAT_VCTRL_V  = 1e-6
FLAT_PHASE_S  = 0.01e-12

# The model's step comes after MODEL_STEP_EDGE reference cycles of its own
# run, and its response is read against its own run without the step.
MODEL_DELAY     = 1e-9
MODEL_STEP_EDGE = 40


def note(text):
    print(text, file=sys.stderr, flush=True)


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
    results = osc.run_points(probes, VDD, stop=PROBE_STOP)
    cpu = sum(result.cpu_s for result in results.values())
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
    results = osc.run_points(points, VDD, stop=FIT_STOP, tank=(common, KICK_PER_SWING * swing))
    cpu += sum(result.cpu_s for result in results.values())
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
    result = osc.run_points([point], VDD, stop=LOCK_STOP, tank=tank, probes=probes)[point]
    cpu += result.cpu_s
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
    result = spice.run("static", deck, ["static.dat"])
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
    return found[1], lockfig.charge_slope(offsets, charges, found[1], STATIC_NEAR), result.cpu_s


# ----------------------------------------------------------------------------
#  Transistor run
# ----------------------------------------------------------------------------

def transistor_run(band, vlock, start, static, pump):
    """The locked run with its step and the same run without it, on the
    whole deck, two at once."""
    tank, bias = start
    steps = {"tran": TRAN_STEP_S, "tran_flat": 0.0}
    jobs = [spice.Job(name, decks.locked_run(PLL_CORE, HEADER, NETLIST, VDD, band, vlock, tank,
                                             bias, static, pump, ALIGN_PAIRS, TRAN_PRE,
                                             TRAN_CYCLES, step_s, STEP, f"{name}.dat",
                                             TRAN_KLU),
                      (f"{name}.dat",))
            for name, step_s in steps.items()]
    results = spice.run_all(jobs, workers=2)
    records = {name: locked_record(results[name], step_s, name)
               for name, step_s in steps.items()}

    record, flat = records["tran"], records["tran_flat"]
    record["moved"] = lockfig.flat_response(record["means"], flat["means"], TRAN_PRE,
                                            TRAN_PRE - 1, FLAT_VCTRL_V)
    record["phase"] = lockfig.flat_response(record["errors"], flat["errors"], TRAN_PRE,
                                            TRAN_PRE, FLAT_PHASE_S)
    return record, sum(result.cpu_s for result in results.values())


def locked_record(result, step_s, what):
    """Records of one locked run (see step_record), with its counts."""
    if "IC on non-existent node" in result.log:
        raise ValueError(f"{what}: a preset names a node that the deck does not have")
    time_s, vectors = result.data[0]
    first = re.findall(r"^tran start: first feedback edge at (\S+) s", result.log, re.MULTILINE)
    filter_v = re.findall(r"^tran align \d+: .* cp_out (\S+) V, C1 (\S+) V", result.log,
                          re.MULTILINE)
    if len(first) != 1 or len(filter_v) != ALIGN_PAIRS:
        raise ValueError(f"{what}: the log lacks the alignment lines")
    note("\n".join(f"{what}: {line}" for line in result.log.splitlines()
                   if line.startswith("tran ")))

    record = step_record(time_s, vectors[2], vectors[3], vectors[4], float(first[0]),
                         ALIGN_PAIRS, step_s, what)
    tank_edges = measure.crossings(time_s, vectors[0] - vectors[1], 0.0, "rise")
    record["count_error"], record["counts"] = lockfig.count_deviation(
        tank_edges, record["after"], decks.DIVIDE)
    record["stop_s"] = float(time_s[-1])
    record["filter_mv"] = (float(filter_v[-1][0]) - float(filter_v[-1][1])) * 1e3
    record["offset_hz"] = float(np.mean(lockfig.cycle_phases(tank_edges, record["before"]))
                                / decks.DIVIDE - 1) * F_TARGET

    # vctrl's ripple at twice the oscillator frequency, before the step
    locked = (tank_edges >= record["before"][0]) & (tank_edges <= record["after"][0])
    record["ripple_2f0_v"] = ripple.harmonic(time_s, vectors[4], tank_edges[locked], 2)
    return record


def step_record(time_s, ref_wave, fb_wave, vctrl, start, early, step_s, what):
    """Phase error and vctrl of the cycles around the step of a run.

    The reference edges after start, less the first early ones, form the
    train. Its first TRAN_PRE cycles come before the step, and the edge
    after them is the first one step_s late. errors holds the phase error
    at each edge and means the mean vctrl of each cycle; the drifts are
    the spreads of both before the step.
    """
    ref = measure.crossings(time_s, ref_wave, VMID, "rise")
    ref = ref[ref > start][early:]
    fb = measure.crossings(time_s, fb_wave, VMID, "rise")
    step_edge = TRAN_PRE
    if ref.size < step_edge + TRAN_CYCLES + 1:
        raise ValueError(f"{what}: {ref.size} reference edges, too few around the step")
    late = ref[step_edge] - ref[step_edge - 1] - T_REF
    if abs(late - step_s) > 5e-12:
        raise ValueError(f"{what}: the step edge is {late * 1e12:.1f} ps late, "
                         f"not {step_s * 1e12:.0f} ps")
    edges = ref[:step_edge + TRAN_CYCLES + 1]
    errors = lockfig.paired_errors(edges, fb, T_REF)
    _, phase_drift = lockfig.step_response(errors, TRAN_PRE)
    means = lockfig.cycle_means(time_s, vctrl, edges)
    _, vctrl_drift = lockfig.step_response(means, TRAN_PRE)
    return {"errors": errors, "means": means, "phase_drift": phase_drift,
            "vctrl_drift": vctrl_drift, "after": ref[step_edge:step_edge + TRAN_CYCLES + 1],
            "before": ref[:step_edge],
            "baseline_v": float(np.mean(means[:TRAN_PRE])),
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

    # The settling run goes on beside the static run and the model's fit,
    # and the two transistor runs go on together after it.
    settle = spice.Background(settling_job(curve, vlock))
    try:
        static, pump, static_cpu = static_run(vlock)
        before = spice.cpu_seconds()
        model = fit.corner_model(band, workers=1)
        figures["model_fit_cpu_s"] = spice.cpu_seconds() - before
    except BaseException:
        settle.kill()
        raise
    settle_result = settle.wait()
    record, tran_cpu = transistor_run(band, vlock, start, static, pump)

    figures["settle_offset_ps"] = static * 1e12
    figures["static_cpu_s"] = static_cpu
    figures.update(settling_figures(settle_result, static))
    figures["settle_cpu_s"] = settle_result.cpu_s

    gain = lockfig.fit_gain(curve, vlock)
    sign, shift = lockfig.correction(record["moved"], gain)
    note(f"transistor run: counts {record['counts'].tolist()}, baseline vctrl "
         f"{record['baseline_v']:.4f} V, phase error {record['baseline_ps'] * 1e12:.2f} ps")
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
    figures["tran_vctrl_peak_mv"] = float(np.max(np.abs(record["moved"]))) * 1e3
    figures["tran_vctrl_ripple_2f0_mv"] = record["ripple_2f0_v"] * 1e3
    figures["tran_stop_ns"] = record["stop_s"] * 1e9
    figures["tran_cpu_s"] = tran_cpu

    # The phase errors are printed but not compared, because the 30 ps step
    # dominates them. The control voltage carries the loop's answer.
    answer, model_cpu = model_runs(model, band)
    note("model vctrl step response (mV): "
         + " ".join(f"{value * 1e3:.3f}" for value in answer["moved"]))
    note("model phase step response (ps): "
         + " ".join(f"{value * 1e12:.2f}" for value in answer["phase"]))
    figures["model_lock_vctrl_v"] = answer["vlock"]
    figures["model_vctrl_peak_mv"] = float(np.max(np.abs(answer["moved"]))) * 1e3
    figures["agreement_pct"] = lockfig.agreement(answer["moved"], record["moved"])
    figures["model_cpu_s"] = model_cpu
    step_plot_data(record, answer)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        note(f"loop bench failed: {failure}")
        sys.exit(1)
