# ============================================================================
#  behav.py  behavioural loop deck of the namlc model
# ============================================================================

import dataclasses
import math
import os

import numpy as np

from namlc import measure

DIVIDE      = 24
WINDOW_DIV  = 8
LOGIC_DIV   = 4
TRIM_RESET  = 0b011
GATE_S      = 1e-12
EDGE_S      = 20e-12
BAND_EDGE_S = 100e-12
BUFFER_OHM  = 50.0
MAX_STEP_S  = 250e-12

# Port order of the d_cosim adaptor models/pll_ctrl_cosim.sv, most
# significant bit first, as d_cosim lists a vector. The outputs after spi_miso
# are read from inside the design for the testbenches.
LOGIC_INPUTS  = ("clk_logic", "clk_window", "out_of_window", "rst_n",
                 "spi_sck", "spi_csn", "spi_mosi")
LOGIC_OUTPUTS = ("band2", "band1", "band0", "trim2", "trim1", "trim0", "hold", "cp_en",
                 "div_sel1", "div_sel0", "out_en", "lock", "spi_miso",
                 "cal_fail", "search_done", "state2", "state1", "state0",
                 "count7", "count6", "count5", "count4", "count3", "count2", "count1", "count0")

DIGITAL = ("ref", "fb", "up", "dn") + LOGIC_INPUTS + LOGIC_OUTPUTS
ANALOG = ("vctrl", "c1", "cp_out", "vmid", "freq")


# ----------------------------------------------------------------------------
#  Blocks at a corner
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Model:
    """The blocks of one corner as the behavioural loop uses them (SI units).

    curves holds (f0, k1, k2, k3) for bands 0 to 7, the frequency at
    d = vctrl - vmid being f0 + k1 d + k2 d^2 + k3 d^3, held flat outside
    span. window gives vwin_lo and vwin_hi less vmid with hold clear. The
    pump tables hold the source and sink currents at trim 011 against
    cp_out; other trims scale them by (3 + trim) / 6. c3 is the whole
    capacitance of vctrl, and cin the core's share of it (C3 and the
    varactors' node).
    """
    vdd:         float
    curves:      tuple
    span:        tuple
    cin:         float
    r1:          float
    c1:          float
    c2:          float
    r3:          float
    c3:          float
    hold_ohm:    float
    vmid_hold:   float
    vmid_free:   float
    vmid_ohm:    float
    vmid_farad:  float
    window:      tuple
    pump_volts:  tuple
    pump_source: tuple
    pump_sink:   tuple
    reset_s:     float

    def __post_init__(self):
        if len(self.curves) != 8 or any(len(curve) != 4 for curve in self.curves):
            raise ValueError("curves must hold four coefficients for each of eight bands")
        values = [self.vdd, self.cin, self.r1, self.c1, self.c2, self.r3, self.c3,
                  self.hold_ohm, self.vmid_hold, self.vmid_free, self.vmid_ohm,
                  self.vmid_farad, self.reset_s]
        if not all(math.isfinite(value) for value in values) or min(values) < 0:
            raise ValueError("a block value is negative or not finite")
        if not self.span[0] < 0 < self.span[1] or not self.window[0] < 0 < self.window[1]:
            raise ValueError("span and window must straddle vmid")
        if not len(self.pump_volts) == len(self.pump_source) == len(self.pump_sink) >= 2:
            raise ValueError("pump tables differ in length")
        if np.any(np.diff(self.pump_volts) <= 0):
            raise ValueError("pump voltages must rise")

    def frequency(self, band, vctrl, vmid=None):
        """Oscillator frequency of band at vctrl (vmid with hold clear by default)."""
        vmid = self.vmid_free if vmid is None else vmid
        d = np.clip(np.asarray(vctrl, dtype=float) - vmid, *self.span)
        f0, k1, k2, k3 = self.curves[band]
        return f0 + d * (k1 + d * (k2 + d * k3))

    def gain(self, band, vctrl, vmid=None):
        """Oscillator gain of band at vctrl in Hz/V, negative."""
        vmid = self.vmid_free if vmid is None else vmid
        d = np.asarray(vctrl, dtype=float) - vmid
        f0, k1, k2, k3 = self.curves[band]
        inside = (d >= self.span[0]) & (d <= self.span[1])
        return np.where(inside, k1 + d * (2 * k2 + 3 * k3 * d), 0.0)

    def pump(self, vctrl, trim=TRIM_RESET):
        """(source, sink) currents at vctrl and trim, in A."""
        scale = (3 + trim) / 6
        return (scale * np.interp(vctrl, self.pump_volts, self.pump_source),
                scale * np.interp(vctrl, self.pump_volts, self.pump_sink))


# ----------------------------------------------------------------------------
#  Stimulus
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Reference:
    """Reference clock as a schedule.

    The first rising edge comes at delay_s. jumps holds (time, hz) pairs
    that change the frequency from the first edge at or after time. steps
    holds (time, seconds) pairs that delay every edge from time on. stops
    holds (stop, restore) pairs: the clock rests low from stop and starts
    again with a rising edge at restore.
    """
    hz:      float = 312.5e6
    delay_s: float = 1e-9
    jumps:   tuple = ()
    steps:   tuple = ()
    stops:   tuple = ()

    def frequency(self, time):
        hz = self.hz
        for start, value in sorted(self.jumps):
            if time >= start:
                hz = value
        return hz

    def edges(self, stop_s):
        """(rising, falling) edge times up to stop_s."""
        rising, falling = [], []
        time = self.delay_s
        stops = sorted(self.stops)
        while time < stop_s:
            pause = next(((start, end) for start, end in stops if start <= time < end), None)
            if pause:
                time = pause[1]
                continue
            half = 0.5 / self.frequency(time)
            rising.append(time)
            fall = time + half
            if not any(start <= fall < end for start, end in stops):
                falling.append(fall)
            time += 2 * half
        shift = lambda edge: edge + sum(size for at, size in self.steps if edge >= at)
        return (np.array([shift(edge) for edge in rising]),
                np.array([shift(edge) for edge in falling if edge < stop_s]))


@dataclasses.dataclass(frozen=True)
class Preset:
    """Controls with the logic out of the loop.

    hold is set and the pump off until release_s (0 for a loop closed from
    the start). The first feedback edge comes fb_offset_s after the first
    reference edge, with vctrl and C1 at vctrl.
    """
    band:        int
    vctrl:       float
    release_s:   float = 0.0
    trim:        int   = TRIM_RESET
    fb_offset_s: float = 0.0


@dataclasses.dataclass(frozen=True)
class Logic:
    """The RTL through d_cosim; rst_n rises at reset_s.

    resets holds (assert, release) pairs of later resets. With spi set the
    bench drives spi_sck, spi_csn and spi_mosi itself, otherwise they rest
    at 0, 1 and 0.
    """
    library: str
    reset_s: float = 50e-9
    spi:     bool  = False
    resets:  tuple = ()


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def _table(volts, amps):
    # flat beyond the table, since pwl() would carry the end slope on
    points = [(volts[0] - 10.0, amps[0])] + list(zip(volts, amps)) + [(volts[-1] + 10.0, amps[-1])]
    return ", ".join(f"{volt:.5g}, {amp:.6e}" for volt, amp in points)


def _stimulus(reference, stop_s, preset, logic):
    """d_source lines: ref, rst_n and, with the logic out, its outputs."""
    rising, falling = reference.edges(stop_s)
    events = [(time, "ref", 1) for time in rising] + [(time, "ref", 0) for time in falling]
    columns = ["ref", "rst_n"]
    state = {"ref": 0, "rst_n": 0}
    if logic is not None:
        events.append((logic.reset_s, "rst_n", 1))
        for low, high in logic.resets:
            if not logic.reset_s < low < high:
                raise ValueError(f"reset pulse {low!r} to {high!r} is out of order")
            events += [(low, "rst_n", 0), (high, "rst_n", 1)]
    else:
        columns += ["band2", "band1", "band0", "trim2", "trim1", "trim0", "hold", "cp_en"]
        for bit in range(3):
            state[f"band{bit}"] = preset.band >> bit & 1
            state[f"trim{bit}"] = preset.trim >> bit & 1
        held = preset.release_s > 0
        state.update(rst_n=1, hold=int(held), cp_en=int(not held))
        if held and preset.release_s < stop_s:
            events += [(preset.release_s, "hold", 0), (preset.release_s, "cp_en", 1)]
    lines = ["* " + " ".join(columns),
             f"0.0 {' '.join(f'{state[name]}s' for name in columns)}"]
    # d_source needs strictly rising times, so events at one time share a line
    events.sort()
    for index, (time, name, value) in enumerate(events):
        state[name] = value
        if index + 1 < len(events) and events[index + 1][0] == time:
            continue
        lines.append(f"{time:.12e} {' '.join(f'{state[column]}s' for column in columns)}")
    return columns, "\n".join(lines) + "\n"


def _oscillator(model, reference, preset, fnom):
    """Instance and model lines of the oscillator and its phase at t = 0."""
    params = []
    for band, (f0, k1, k2, k3) in enumerate(model.curves):
        params.append(f"+ f_{band}={f0:.9e} k1_{band}={k1:.6e} k2_{band}={k2:.6e} k3_{band}={k3:.6e}")
    phase0 = 0.0
    if preset is not None:
        # The divided output rises whenever the cycle count passes a multiple
        # of 24; its first rise is placed fb_offset_s after the first
        # reference edge.
        target = fnom * (reference.delay_s + preset.fb_offset_s)
        if not 0 < target < DIVIDE:
            raise ValueError("the first feedback edge must come within the first reference period")
        phase0 = DIVIDE - target
    return "\n".join([
        "nvco   vctrl vmid band2_a band1_a band0_a osc_p osc_n freq phase 0 vco_fit",
        ".model vco_fit vco_multiband",
        *params,
        f"+ dmin={model.span[0]:.5f} dmax={model.span[1]:.5f} vth={model.vdd / 2:.4f}",
        f"+ fnom={fnom:.9e}",
        f"+ vcm={model.vdd / 2:.4f} amp={model.vdd:.4f} divide={DIVIDE}",
    ]), phase0


def deck(model, reference, stop_s, *, preset=None, logic=None, probes=("ref", "fb", "vctrl"),
         events=(), extra="", data="behav.txt", stimulus="behav_stimulus.txt", vcd="behav.vcd",
         max_step=MAX_STEP_S, sample_s=None, title="behavioural loop"):
    """(deck text, stimulus file text) of one behavioural loop run.

    Exactly one of preset (logic out) and logic (RTL in) is given. Analog
    nodes: vctrl, c1, cp_out, vmid, freq (GHz). Digital nodes: ref, fb,
    up, dn, clk_logic, clk_window, out_of_window and the adaptor's ports
    (LOGIC_INPUTS and LOGIC_OUTPUTS). extra lines go in before the analysis
    and may use these nodes. probes are written with wrdata to data, one
    column a probe, digital ones through a bridge as p_NAME (0 to vdd),
    whose crossing of vdd/2 marks the edge. With sample_s they are written
    on a grid of that step (edge times then carry up to sample_s of error),
    otherwise at every time point. events names digital nodes whose every
    change is written to vcd (read_vcd reads it), the times cut to 1 fs
    while the print step (sample_s, else max_step) is below 1 ns and to
    1 ps from there on. The bench writes the stimulus text into the file
    named stimulus in the run folder.
    """
    if (preset is None) == (logic is None):
        raise ValueError("give a preset or the logic, not both or neither")
    for probe in probes:
        if probe not in ANALOG and probe not in DIGITAL:
            raise ValueError(f"unknown probe {probe!r}")
    for event in events:
        if event not in DIGITAL:
            raise ValueError(f"{event!r} is no digital node")
    if not probes:
        raise ValueError("wrdata needs one probe or more")
    vdd = model.vdd
    fnom = DIVIDE * reference.hz
    columns, stimulus_text = _stimulus(reference, stop_s, preset, logic)
    oscillator, phase0 = _oscillator(model, reference, preset, fnom)
    source = _table(model.pump_volts, model.pump_source)
    sink = _table(model.pump_volts, model.pump_sink)
    half = vdd / 2

    lines = [f"{title}",
             "* " + "=" * 76,
             f"*  {title}",
             "* " + "=" * 76,
             ".option method=trap",
             "",
             "* " + "-" * 76,
             "*  Stimulus and logic",
             "* " + "-" * 76,
             f"astim  [{' '.join(columns)}] stimulus",
             f".model stimulus d_source(input_file=\"{stimulus}\")",
             f"aldiv  ref clk_logic logic_div",
             f".model logic_div d_fdiv(div_factor={LOGIC_DIV} high_cycles={LOGIC_DIV // 2}"
             f" rise_delay={GATE_S} fall_delay={GATE_S})",
             ".model low d_pulldown",
             ".model high d_pullup"]
    if logic is not None:
        lines += [f"alogic [{' '.join(LOGIC_INPUTS)}] [{' '.join(LOGIC_OUTPUTS)}] logic",
                  f".model logic d_cosim(simulation=\"{logic.library}\")"]
        if not logic.spi:
            lines += ["aspi0  spi_sck low", "aspi1  spi_csn high", "aspi2  spi_mosi low"]
    lines += [
        "abits  [band2 band1 band0] [band2_a band1_a band0_a] band_dac",
        f".model band_dac dac_bridge(out_low=0 out_high={vdd} out_undef={half}"
        f" t_rise={BAND_EDGE_S} t_fall={BAND_EDGE_S})",
        "actl   [hold cp_en trim2 trim1 trim0] [hold_a cp_en_a trim2_a trim1_a trim0_a] unit_dac",
        "aphase [up dn] [up_a dn_a] unit_dac",
        f".model unit_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5"
        f" t_rise={EDGE_S} t_fall={EDGE_S})",
        "",
        "* " + "-" * 76,
        "*  Detector with its reset pulse",
        "* " + "-" * 76,
        "aup    one ref NULL reset up NULL pfd_flop",
        "adn    one fb  NULL reset dn NULL pfd_flop",
        "areset [up dn] reset pfd_and",
        "aone   one high",
        f".model pfd_flop d_dff(clk_delay={GATE_S} reset_delay={GATE_S}"
        f" rise_delay={GATE_S} fall_delay={GATE_S})",
        f".model pfd_and d_and(rise_delay={max(model.reset_s - 2 * GATE_S, GATE_S):.4e}"
        f" fall_delay={GATE_S})",
        "",
        "* " + "-" * 76,
        "*  Pump: the gain is negative, so up drives the sink",
        "* " + "-" * 76,
        "bpump  0 cp_out i = v(cp_en_a) * (3 + v(trim0_a) + 2 * v(trim1_a) + 4 * v(trim2_a)) / 6",
        f"+      * (v(dn_a) * pwl(v(cp_out), {source})",
        f"+      - v(up_a) * pwl(v(cp_out), {sink}))",
        "",
        "* " + "-" * 76,
        "*  Filter, hold switches and vmid",
        "* " + "-" * 76,
        f"rr1    cp_out c1 {model.r1:.6g}",
        f"cc1    c1 0 {model.c1:.6g}",
        f"cc2    cp_out 0 {model.c2:.6g}",
        f"rr3    cp_out vctrl {model.r3:.6g}",
        f"cc3    vctrl 0 {model.c3:.6g}",
        "shold1 c1 vmid hold_a 0 hold_switch",
        "shold3 vctrl vmid hold_a 0 hold_switch",
        f".model hold_switch sw(vt=0.5 vh=0 ron={model.hold_ohm:.6g} roff=1e12)",
        f"vfree  vmid_free 0 {model.vmid_free:.6f}",
        f"rfree  vmid_free vmid {model.vmid_ohm:.6g}",
        f"cmid   vmid 0 {model.vmid_farad:.6g}",
        f"vbuf   vmid_buffer 0 {model.vmid_hold:.6f}",
        "sbuf   vmid_buffer vmid hold_a 0 buffer_switch",
        f".model buffer_switch sw(vt=0.5 vh=0 ron={BUFFER_OHM} roff=1e12)",
        "",
        "* " + "-" * 76,
        "*  Window comparator",
        "* " + "-" * 76,
        f"bwhi   win_hi 0 v = v(vmid) + {model.window[1]:.6f}",
        f"bwlo   win_lo 0 v = v(vmid) + {model.window[0]:.6f}",
        "aabove [%vd(vctrl win_hi)] [above] window_adc",
        "abelow [%vd(win_lo vctrl)] [below] window_adc",
        f".model window_adc adc_bridge(in_low=0 in_high=0 rise_delay={GATE_S} fall_delay={GATE_S})",
        "awin   [above below] out_of_window window_or",
        f".model window_or d_or(rise_delay={GATE_S} fall_delay={GATE_S})",
        "",
        "* " + "-" * 76,
        "*  Oscillator, divided by 24 in the model, and window clock",
        "* " + "-" * 76,
        oscillator,
        "aosc   [osc_p] [fb] osc_adc",
        f".model osc_adc adc_bridge(in_low={half} in_high={half}"
        f" rise_delay={GATE_S} fall_delay={GATE_S})",
        "awdiv  fb clk_window window_div",
        f".model window_div d_fdiv(div_factor={WINDOW_DIV} high_cycles={WINDOW_DIV // 2}"
        f" rise_delay={GATE_S} fall_delay={GATE_S})",
    ]

    # probes of digital nodes, each through its own bridge
    for probe in probes:
        if probe in DIGITAL:
            lines.append(f"aprobe_{probe} [{probe}] [p_{probe}] probe_dac")
    lines.append(f".model probe_dac dac_bridge(out_low=0 out_high={vdd} out_undef={half}"
                 f" t_rise={GATE_S} t_fall={GATE_S})")
    lines += ["", extra, ""]

    # initial state
    start = 0.0 if preset is None else preset.vctrl
    lines.append(f".ic v(phase)={phase0:.9f} v(vctrl)={start:.6f} v(c1)={start:.6f}"
                 f" v(cp_out)={start:.6f} v(vmid)={model.vmid_free:.6f}")

    vectors = " ".join(f"v(p_{probe})" if probe in DIGITAL else f"v({probe})" for probe in probes)
    lines += [f".tran {sample_s or max_step:.4g} {stop_s:.6g} 0 {max_step:.4g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {vectors}",
              "run",
              *([f"linearize {vectors}"] if sample_s else []),
              f"wrdata {data} {vectors}",
              *([f"eprvcd {' '.join(events)} > {vcd}"] if events else []),
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines), stimulus_text


# ----------------------------------------------------------------------------
#  Records
# ----------------------------------------------------------------------------

def read_vcd(path):
    """{node: (times, values)} of an ngspice eprvcd file; values 0 or 1."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as stream:
        lines = [line.strip() for line in stream if line.strip()]
    scale = None
    codes = {}
    changes = {}
    time = None
    body = False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if words[0] == "$timescale":
            units = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
            if len(words) < 4 or words[2] not in units:
                raise ValueError(f"{path}: line {number}: unreadable timescale")
            scale = float(words[1]) * units[words[2]]
        elif words[0] == "$var":
            if len(words) < 6:
                raise ValueError(f"{path}: line {number}: unreadable variable")
            codes[words[3]] = words[4]
            changes[words[4]] = ([], [])
        elif words[0] == "$enddefinitions":
            body = True
        elif not body or words[0] in ("$dumpvars", "$end"):
            continue
        elif line.startswith("#"):
            try:
                time = int(line[1:]) * scale
            except (TypeError, ValueError):
                raise ValueError(f"{path}: line {number}: unreadable time") from None
        else:
            level, code = line[0], line[1:]
            if code not in codes or level not in "01xz":
                raise ValueError(f"{path}: line {number}: unreadable change {line!r}")
            times, values = changes[codes[code]]
            times.append(0.0 if time is None else time)
            values.append(float(level) if level in "01" else np.nan)
    if scale is None or not codes:
        raise ValueError(f"{path}: no timescale or no variables")
    return {name: (np.array(times), np.array(values)) for name, (times, values) in changes.items()}


def rising(record, name):
    """Times at which a node of a read_vcd record rises."""
    if name not in record:
        raise ValueError(f"{name} is not in the record")
    times, values = record[name]
    previous = np.concatenate([[np.nan], values[:-1]])
    return times[(values == 1) & (previous == 0)]


def level_at(record, name, time):
    """Value of a node of a read_vcd record just after time."""
    if name not in record:
        raise ValueError(f"{name} is not in the record")
    times, values = record[name]
    index = np.searchsorted(times, time, side="right") - 1
    if index < 0:
        raise ValueError(f"{name} has no value at {time!r}")
    return values[index]


# ----------------------------------------------------------------------------
#  Lock time
# ----------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges):
    """Nearest feedback edge less each reference edge, one per reference edge."""
    ref = measure._edges(ref_edges, "ref_edges", 1)
    fb = measure._edges(fb_edges, "fb_edges", 1)
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), fb[before], fb[after])
    return nearest - ref


def lock_time(ref_edges, errors, tolerance=5e-12, last=20):
    """(time, final) of a lock record, or (None, final) when it has not settled.

    final is the mean phase error of the last reference edges. time is the
    reference edge from which every later error lies within tolerance of
    final. A record whose settled run is shorter than last edges has not
    settled.
    """
    ref = measure._edges(ref_edges, "ref_edges", 1)
    errors = measure._vector(errors, "errors")
    if errors.size != ref.size or ref.size < 2 * last or last < 1:
        raise ValueError(f"{ref.size} edges and {errors.size} errors do not make a lock record")
    final = float(np.mean(errors[-last:]))
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first > ref.size - last:
        return None, final
    return float(ref[first]), final
