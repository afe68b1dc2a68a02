#!/usr/bin/env python3
# ============================================================================
#  logic.py  logic bench, the RTL closed around the behavioural loop
# ============================================================================

import dataclasses
import os
import pathlib
import subprocess
import sys
from typing import Callable

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from namlc import behav, corner, spice  # noqa: E402
from namlc import logic_checks as checks  # noqa: E402
from namlc.reset_check import ResetCheckError, reset_unknowns  # noqa: E402

LIBRARY  = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"
WORKERS  = 2
RESET_S  = 50e-9
STEP_S   = 0.5e-9

# The record is written on a 1 ns grid, and the time step may reach 1 ns.
# The oscillator lands a time point past each of its own crossings and every
# logic edge is a breakpoint, so the coarser step moves no edge, while the
# default 250 ps costs a third more time points.
SAMPLE_S = 1e-9
MAX_STEP = 1e-9

# register 0
OVERRIDE    = 0x01
AUTO_RELOCK = 0x40
RESTART     = 0x80
DIVIDE      = {2: 0b00, 4: 0b01, 8: 0b10}

# Every case records the search and lock, and adds what it judges. Digital
# nodes go to the event record, analog ones to wrdata.
BASE    = ("band2", "band1", "band0", "lock", "state2", "state1", "state0", "cal_fail",
           "search_done", "freq")
DIVIDER = ("clk_logic", "div_sel1", "div_sel0", "out_en")
FILTER  = ("c1", "cp_out", "vctrl")
CLOCKS  = ("clk_logic", "clk_window")


def control(divide=4, band=None, auto_relock=False, restart=False):
    value = DIVIDE[divide] << 4
    if band is not None:
        value |= OVERRIDE | band << 1
    if auto_relock:
        value |= AUTO_RELOCK
    if restart:
        value |= RESTART
    return value


# ----------------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Case:
    name:      str
    reference: behav.Reference
    stop_s:    float
    judge:     Callable
    probes:    tuple = ()
    frames:    tuple = ()
    resets:    tuple = ()
    scale:     float = 1.0
    about:     str   = ""


def mid_range(model, scale=1.0):
    """Frequency of each band at the search voltage, where vctrl sits at vmid."""
    return [scale * curve[0] for curve in model.curves]


def window_ends(model, band):
    """(lowest, highest) frequency of a band inside the control window."""
    ends = [float(model.frequency(band, model.vmid_free + side)) for side in model.window]
    return min(ends), max(ends)


def frame(start, address, data=0, read=False):
    return checks.Frame(start, address, data, read)


def logic_period(reference_hz):
    return behav.LOGIC_DIV / reference_hz


def window_period(record, at):
    return checks.SEARCH_COUNT / (1e9 * record.mean("freq", at - 1e-6, at))


def cold_305(model):
    """305 MHz, then a jump out of the band; the status is read twice in the new search."""
    mids = mid_range(model)
    jump = 17.0e-6
    reads = (frame(jump + 1.5e-6, 2, read=True), frame(jump + 3.8e-6, 2, read=True))

    def judge(record, case):
        result = checks.cold_start(record, "cold_305", 24 * 305e6, mids, RESET_S, jump)
        result += checks.frequency_jump(record, "jump_320", jump, case.stop_s)
        result += checks.lost_reads(record, "jump_320", *reads, logic_period(320e6))
        result += checks.search(record, "jump_320", 24 * 320e6, mids, jump, case.stop_s)[0]
        return result

    return Case("cold_305", behav.Reference(305e6, jumps=((jump, 320e6),)), jump + 17.5e-6, judge,
                probes=("spi_miso",), frames=(frame(0.3e-6, 0, control(auto_relock=True)),) + reads)


def cold_320(model):
    """320 MHz, a phase step at trim 011, then the reference stopped for 1 us."""
    mids = mid_range(model)
    step, stop, restore = 16.8e-6, 17.0e-6, 18.0e-6

    def judge(record, case):
        result = checks.cold_start(record, "cold_320", 24 * 320e6, mids, RESET_S, step)
        result.append(pump_step(record, "trim_011", model, case.reference, step, behav.TRIM_RESET))
        result += checks.watchdog(record, "reference_stop", stop, restore,
                                  window_period(record, step), case.stop_s)
        return result

    reference = behav.Reference(320e6, steps=((step, STEP_S),), stops=((stop, restore),))
    return Case("cold_320", reference, restore + 17.0e-6, judge, probes=FILTER,
                frames=(frame(0.3e-6, 0, control(auto_relock=True)),))


def cold_312(model):
    """312.5 MHz: divide changes and a trim write in the search, read back, then a phase step."""
    mids = mid_range(model)
    spacing = 2.2e-6
    writes = tuple((frame(0.3e-6 + k * spacing, 0, control(divide)), DIVIDE[divide])
                   for k, divide in enumerate((2, 8, 4, 4)))
    trim = 0b110
    trim_write = frame(0.3e-6 + 4 * spacing, 1, trim)
    readback = frame(0.3e-6 + 5 * spacing, 0, read=True)
    trim_read = frame(0.3e-6 + 6 * spacing, 1, read=True)
    step = 17.0e-6

    def judge(record, case):
        result = checks.cold_start(record, "cold_312", 24 * 312.5e6, mids, RESET_S, step)
        period = record.period("clk_logic", RESET_S, trim_write.start)
        result += checks.divide_writes(record, "divide", writes, period, trim_write.start)
        result.append(checks.divide_quiet(record, "divide", RESET_S, case.stop_s))
        result.append(checks.read_back(record, "divide.readback", readback, control(4)))
        result.append(checks.read_back(record, "trim.readback", trim_read, trim))
        result.append(pump_step(record, "trim_110", model, case.reference, step, trim))
        return result

    return Case("cold_312", behav.Reference(312.5e6, steps=((step, STEP_S),)), step + 0.5e-6, judge,
                probes=DIVIDER + ("spi_miso",) + FILTER,
                frames=tuple(write for write, _ in writes) + (trim_write, readback, trim_read))


def reset(model):
    """Reset at /2 in the middle of the search."""
    mids = mid_range(model)
    write = frame(0.3e-6, 0, control(2))
    asserted, released = 4.0e-6, 4.2e-6

    def judge(record, case):
        period = record.period("clk_logic", RESET_S, asserted)
        stop = case.stop_s
        result = checks.divide_writes(record, "reset_divide", ((write, DIVIDE[2]),), period,
                                      asserted)
        result += checks.reset_at_divide2(record, "reset_at_2", asserted, released, period, stop)
        result += checks.reset_mid_search(record, "reset_search", asserted, released, period)
        result += checks.cold_start(record, "reset_search", 24 * 312.5e6, mids, released, stop)
        result.append(checks.divide_quiet(record, "reset", RESET_S, case.stop_s, case.resets))
        return result

    return Case("reset", behav.Reference(312.5e6), released + 16.8e-6, judge,
                probes=DIVIDER + ("hold", "cp_en"), frames=(write,), resets=((asserted, released),))


def override(model):
    """Band override with restart, on a band next to the search's, with the most room."""
    target = 24 * 312.5e6
    searched = sorted({band for band, _ in checks.search_outcomes(mid_range(model), target)})
    neighbours = {band + side for band in searched for side in (-1, 1)} - set(searched)
    chosen = max((band for band in neighbours if 0 <= band <= 7),
                 key=lambda band: min(target - window_ends(model, band)[0],
                                      window_ends(model, band)[1] - target))
    write = frame(0.3e-6, 0, control(band=chosen, restart=True))
    status = frame(11.0e-6, 2, read=True)

    def judge(record, case):
        result = checks.override(record, "override", write, chosen, status.start)
        result.append(checks.read_back(record, "override.status", status,
                                       checks.status_word(1, 0, 0, 1, chosen)))
        return result

    return Case("override", behav.Reference(312.5e6), status.end + 0.1e-6, judge,
                probes=("spi_miso",), frames=(write, status),
                about=f"band {chosen}, the search ends on {' or '.join(map(str, searched))}")


def failing(model, flagged, name, reference, scale, about):
    """A target that no band reaches: cal_fail with lock low."""
    target = 24 * reference.hz
    mids = mid_range(model, scale)

    def judge(record, case):
        result, flagged[name] = checks.calibration_failure(record, name, target, mids, RESET_S,
                                                           case.stop_s)
        return result

    return Case(name, reference, 10e-6, judge, scale=scale, about=about)


def end_codes(model, flagged):
    """The search's end codes: out of range at both ends, and in range at the edges."""
    mids = mid_range(model)
    found = []

    # reference below every band, band 7 counting 184
    hz = mids[7] * 184 / checks.SEARCH_COUNT / 24
    found.append(failing(model, flagged, "no_band", behav.Reference(hz), 1.0,
                         f"reference moved to {hz / 1e6:.2f} MHz"))

    # curves scaled so that band 1 counts 203 at 320 MHz, and band 7 184 at 305 MHz
    scale = 24 * 320e6 * checks.SEARCH_COUNT / 203 / mids[1]
    found.append(failing(model, flagged, "beyond_band0", behav.Reference(320e6), scale,
                         f"curves scaled by {scale:.4f}"))
    scale = 24 * 305e6 * checks.SEARCH_COUNT / 184 / mids[7]
    found.append(failing(model, flagged, "beyond_band7", behav.Reference(305e6), scale,
                         f"curves scaled by {scale:.4f}"))
    return found + [bit0_dropped(model), band0_correct(model), fast_320(model)]


def bit0_dropped(model):
    """An even band kept and its odd neighbour rejected, the target 0.5 counts above the kept band.

    The reference is moved to put the target there. The even band then
    counts about 192.5, clear of the keep threshold on either rounding, and
    the odd band about two counts more, so the search keeps the even band
    and rejects the odd one on every run.
    """
    mids = mid_range(model)
    above = 1 + 0.5 / checks.SEARCH_COUNT
    band = min((2, 4, 6), key=lambda even: abs(mids[even] * above / 24 - 312.5e6))
    target = mids[band] * above

    def judge(record, case):
        result = checks.cold_start(record, "bit0_dropped", target, mids, RESET_S, case.stop_s)
        result.append(checks.equal("bit0_dropped.even_band",
                                   record.word(checks.BAND, case.stop_s), band))
        return result

    return Case("bit0_dropped", behav.Reference(target / 24), 17.5e-6, judge,
                about=f"band {band}, reference moved to {target / 24e6:.2f} MHz")


def band0_correct(model):
    """Band 0 at 320 MHz, curves scaled so that the target lies 0.8 counts above its mid-range."""
    target = 24 * 320e6
    scale = target / (mid_range(model)[0] * (1 + 0.8 / checks.SEARCH_COUNT))
    mids = mid_range(model, scale)

    def judge(record, case):
        result = checks.cold_start(record, "band0_correct", target, mids, RESET_S, case.stop_s)
        result.append(checks.equal("band0_correct.band0", record.word(checks.BAND, case.stop_s), 0))
        return result + checks.clock_rates(record, "band0_correct", case.stop_s)

    return Case("band0_correct", behav.Reference(320e6), 17.5e-6, judge, probes=CLOCKS, scale=scale,
                about=f"curves scaled by {scale:.4f}")


def fast_320(model):
    """ff-like oscillator whose band 0 reaches 8.4 GHz at the window's low end.

    The search and the clock rates are judged; lock at 320 MHz is judged in cold_320.
    """
    target = 24 * 320e6
    scale = 8.4e9 / window_ends(model, 0)[1]
    mids = mid_range(model, scale)

    def judge(record, case):
        result = checks.search(record, "fast_320", target, mids, RESET_S, case.stop_s)[0]
        return result + checks.clock_rates(record, "fast_320", case.stop_s)

    return Case("fast_320", behav.Reference(320e6), 10e-6, judge, probes=CLOCKS, scale=scale,
                about=f"curves scaled by {scale:.4f}")


def cases(model, flagged):
    """Every case of the bench; the calibration failure cases set flagged[name]."""
    return [cold_305(model), cold_320(model), cold_312(model), reset(model), override(model)] \
        + end_codes(model, flagged)


# ----------------------------------------------------------------------------
#  Pump charge after a phase step
# ----------------------------------------------------------------------------

def pump_step(record, name, model, reference, at, trim):
    """Charge of the pulse after a reference step, less the cycle's before, against the model."""
    rising, _ = reference.edges(at + 10e-9)
    edge, previous = float(rising[rising >= at][0]), float(rising[rising < at][-1])
    capacitors = {"c1": model.c1, "cp_out": model.c2, "vctrl": model.c3}
    try:
        charge = (checks.pump_charge(record, capacitors, edge, 1.5e-9, 1.2e-9)
                  - checks.pump_charge(record, capacitors, previous, 1.5e-9, 1.2e-9))
        source, _ = model.pump(record.value("cp_out", edge - 1.5e-9), trim)
    except ValueError as error:
        return checks.failed(f"{name}.pump_charge", str(error))
    expected = 1e15 * float(source) * STEP_S
    return checks.within(f"{name}.pump_charge", 1e15 * charge, 0.95 * expected, 1.05 * expected,
                         " fC")


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def job(case, model):
    scaled = model
    if case.scale != 1.0:
        curves = tuple(tuple(case.scale * value for value in curve) for curve in model.curves)
        scaled = dataclasses.replace(model, curves=curves)
    names = BASE + tuple(name for name in case.probes if name not in BASE)
    folder = spice.run_folder()
    for suffix in (".vcd", "_spi.txt", "_stimulus.txt"):
        path = os.path.join(folder, case.name + suffix)
        if os.path.exists(path):
            os.remove(path)

    extra = "\n".join(["aspi   [spi_sck spi_csn spi_mosi] spi_frames",
                       f".model spi_frames d_source(input_file=\"{case.name}_spi.txt\")"])
    logic = behav.Logic(str(LIBRARY), RESET_S, spi=True, resets=case.resets)
    text, stimulus = behav.deck(scaled, case.reference, case.stop_s, logic=logic,
                                probes=tuple(name for name in names if name in behav.ANALOG),
                                events=tuple(name for name in names if name in behav.DIGITAL),
                                extra=extra, data=f"{case.name}.txt",
                                stimulus=f"{case.name}_stimulus.txt", vcd=f"{case.name}.vcd",
                                max_step=MAX_STEP, sample_s=SAMPLE_S,
                                title=f"logic bench, case {case.name}")
    with open(os.path.join(folder, f"{case.name}_stimulus.txt"), "w") as stream:
        stream.write(stimulus)
    with open(os.path.join(folder, f"{case.name}_spi.txt"), "w") as stream:
        stream.write(checks.spi_stimulus(case.frames))
    return spice.Job(case.name, text, (f"{case.name}.txt",))


def records(case, result):
    return result.data[0], behav.read_vcd(os.path.join(spice.run_folder(), f"{case.name}.vcd"))


def build_library():
    run = subprocess.run(["make", "-s", "cosim"], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0 or not LIBRARY.is_file():
        raise spice.SimulationError(f"make cosim failed: {run.stdout[-2000:]}{run.stderr[-2000:]}")


def main():
    try:
        build_library()
        unknown = reset_unknowns(os.path.join(spice.run_folder(), "reset_test"))
        fitted = corner.measure_corner(WORKERS)
        flagged = {}
        found = cases(fitted.model, flagged)
        results = spice.run_all([job(case, fitted.model) for case in found], workers=WORKERS)
    except (spice.SimulationError, ResetCheckError, OSError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"---- model fitted at {os.environ.get('SIGNOFF_CORNER', 'the corner')}"
          f" ({fitted.cpu_s:.1f} CPU-s): band mid-range "
          + ", ".join(f"{hz / 1e9:.4f}" for hz in mid_range(fitted.model)) + " GHz")
    made = []
    for case in found:
        result = results[case.name]
        about = f"{case.about}, " if case.about else ""
        print(f"---- {case.name} ({about}{result.cpu_s:.1f} CPU-s)")
        for check in checks.evaluate(case.name, lambda: records(case, result), fitted.model.vdd,
                                     lambda record: case.judge(record, case)):
            print(check.line())
            made.append(check)
    for name in unknown:
        print(f"unknown after reset: {name}")

    spice.report({
        "failures":         sum(not check.passed for check in made),
        "checks":           len(made),
        "cal_fail_flagged": flagged.get("no_band", 0),
        "reset_unknowns":   len(unknown),
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
