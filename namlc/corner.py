# ============================================================================
#  corner.py  block measurements of the model at one corner
# ============================================================================

import dataclasses
import os

import numpy as np

from namlc import behav, fit, lockfig, measure, noise, osc, spice

TRIM       = behav.TRIM_RESET
SOURCE_OHM = 50
EDGE_S     = 50e-12
REF_HZ     = 312.5e6

BIAS_PORTS = ("ib_cp", "ib_vco", "ib_div1", "ib_div2", "ib_c2c_fb", "ib_c2c_out", "ib_mux",
              "ib_win")

# filter and oscillator control node, small-signal
FILTER_START_HZ = 1e4
FILTER_STOP_HZ  = 3e8
CIN_HZ          = 1e6
HOLD_AMPS       = 20e-6

# pump over the full swing, so the model has its compliance too
PUMP_STEP_V     = 0.025

# Detector: one copy at each feedback offset (feedback later is positive),
# 30 ps either side of zero, where the slope is steepest and the crossing
# lies at every corner. The pump's mirrors settle in three cycles once its
# dummy node starts at vctrl, and the weak-inversion followers bring dum
# level with cp_out in four: at ss_hot the crossing moved by 1.12 ps from
# the fourth cycle to the fifth and by 0.06 ps from the sixth to the
# seventh. A 20 ps step limit reads the gain within 2 % of a 10 ps one.
DETECTOR_OFFSETS = (-30e-12, 0.0, 30e-12)
# The filter's nodes float in DC apart from their initial conditions. With
# R1 ten times too large the operating point at ss_cold failed, and its
# fallback started them at 0 V: 10 GOhm on every node lets it converge and
# moves the crossing by 0.07 ps at ss_cold. Each run must start within
# DETECTOR_START_V of vctrl.
DETECTOR_RSHUNT  = 1e10
DETECTOR_START_V = 0.005
DETECTOR_FIRST   = 5
DETECTOR_CYCLES  = 2
DETECTOR_SETTLED = 1e-12
DETECTOR_STEP_S  = 20e-12

# oscillator: one long run sets the start of the short ones
LONG_S         = 20e-9
LONG_WINDOW    = (18e-9, 20e-9)
SHORT_S        = 6.5e-9
SHORT_WINDOW   = (5.0e-9, 6.5e-9)
REFERENCE_BAND = 4
REFERENCE_AT   = (0.0, 0.5, 1.0)

# Bias points of the cycle that the noise budget reads from each band. Eight
# points gave the jitter within 0.2 %, the figure of merit within 0.02 dB and
# the flicker corner within 7 % of sixteen at tt, for half the noise runs.
CYCLE_POINTS   = 8


def _head(title, header, netlist):
    return (f"{title}\n* {'=' * 76}\n*  {title}\n* {'=' * 76}\n"
            f".include {header}\n.include {netlist}\n.option method=trap\n")


def _bias(suffix, hold):
    """One bias instance, its nodes named with suffix."""
    ports = " ".join(f"{port}{suffix}" for port in BIAS_PORTS)
    lines = [f"xbias{suffix} {hold} {ports}",
             f"+      vmid{suffix} vwin_hi{suffix} vwin_lo{suffix} vdd 0 bias"]
    return lines


def _loads(ports):
    return [f"xld_{port} {port} {port} 0 0 sg13_lv_nmos w=2u l=0.5u" for port in ports]


def _bits(prefix, value, bits, vdd):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if value >> bit & 1 else 0}"
            for bit in range(bits)]


# ----------------------------------------------------------------------------
#  Bias: vmid and the window, with the oscillator core as load on vmid
# ----------------------------------------------------------------------------

def bias_deck(header, netlist, vdd):
    """Free (hold low) and held bias, each loaded by a core's varactor replica.

    An AC current into the free vmid gives the divider's resistance and the
    node's capacitance.
    """
    lines = [_head("model bench bias, vmid and window", header, netlist),
             f"vsup vdd 0 {vdd}",
             f"vhi  high 0 {vdd}",
             f"vctl vctl 0 {vdd / 2}",
             *_bits("band", 4, 3, vdd)]
    for suffix, hold in (("_f", "0"), ("_h", "high")):
        lines += _bias(suffix, hold)
        lines += _loads([f"{port}{suffix}" for port in BIAS_PORTS if port != "ib_vco"])
        lines += [f"xcore{suffix} vctl vmid{suffix} band0 band1 band2 ib_vco{suffix}"
                  f" tank_p{suffix} tank_n{suffix} vdd 0 vco_core",
                  f"xcoil{suffix} tank_p{suffix} tank_n{suffix} 0 coil"]
    lines += [f"iprobe 0 vmid_f dc 0 ac 1",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              "wrdata fit_bias_op.txt v(vmid_f) v(vwin_hi_f) v(vwin_lo_f) v(vmid_h) v(xcore_f.vbias)",
              f"ac dec 1 {1e3} {CIN_HZ}",
              "wrdata fit_bias_ac.txt real(v(vmid_f)) imag(v(vmid_f))",
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def read_bias(results):
    _, op = results.data[0]
    frequency, ac = results.data[1]
    vmid, high, low, held, vbias = (float(op[index][0]) for index in range(5))
    resistance, capacitance = fit.rc_node(frequency, ac[0] + 1j * ac[1])
    return dict(vmid_free=vmid, window=(low - vmid, high - vmid), vmid_hold=held,
                vmid_ohm=resistance, vmid_farad=capacitance, vbias=vbias)


# ----------------------------------------------------------------------------
#  Filter, hold switches and the oscillator's control node
# ----------------------------------------------------------------------------

def filter_deck(header, netlist, vdd):
    """Two filters and a core in one deck.

    Filter a has hold low and an AC source on cp_out, and its vctrl
    carries a core at band 4 with its own bias, as in the loop. Its input
    admittance and the voltages of C1 and vctrl give R1, C1, C2, R3 and C3,
    C3 being the whole control node, and the current into the core gives
    the core's share of it. Filter b has hold set and a DC current into
    cp_out, so C1 and vctrl sit above vmid by their switch drops.
    """
    half = vdd / 2
    lines = [_head("model bench filter, hold switches and oscillator control node",
                   header, netlist),
             f"vsup vdd 0 {vdd}",
             f"vhi  high 0 {vdd}",
             f"vmid vmid 0 {half}",
             *_bits("band", 4, 3, vdd),
             "",
             f"vcpa cpa 0 dc {half} ac 1",
             "xlfa cpa vctrla vmid 0 high vdd 0 loopfilter",
             "",
             f"icpb 0 cpb {HOLD_AMPS}",
             "xlfb cpb vctrlb vmid high 0 vdd 0 loopfilter",
             "",
             *_bias("_c", "0"),
             *_loads([f"{port}_c" for port in BIAS_PORTS if port != "ib_vco"]),
             "vcin vctrla vctl 0",
             "xcore vctl vmid_c band0 band1 band2 ib_vco_c tank_p tank_n vdd 0 vco_core",
             "xcoil tank_p tank_n 0 coil",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "op",
             "wrdata fit_filter_op.txt v(cpb) v(xlfb.c1) v(vctrlb) v(vmid)",
             f"ac lin 1 {CIN_HZ} {CIN_HZ}",
             "wrdata fit_filter_cin.txt real(i(vcin)) imag(i(vcin)) real(v(vctl)) imag(v(vctl))",
             f"ac dec 6 {FILTER_START_HZ:.6g} {FILTER_STOP_HZ:.6g}",
             "wrdata fit_filter_ac.txt real(i(vcpa)) imag(i(vcpa)) real(v(xlfa.c1)) imag(v(xlfa.c1))"
             " real(v(vctrla)) imag(v(vctrla))",
             "quit",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def read_filter(result):
    _, op = result.data[0]
    frequency, cin = result.data[1]
    sweep, ac = result.data[2]
    admittance = -(ac[0] + 1j * ac[1])
    c1_node = ac[2] + 1j * ac[3]
    vctrl_node = ac[4] + 1j * ac[5]
    values = fit.filter_values(sweep, admittance, c1_node, vctrl_node)
    cp, c1, vctrl, vmid = (float(op[index][0]) for index in range(4))
    values["hold_ohm"] = fit.hold_resistance(HOLD_AMPS, cp, c1, vctrl, vmid,
                                             values["r1"], values["r3"])
    # The core's node reads some 2 % less near the third pole than at 1 MHz,
    # where cin is taken, so cin can exceed C3, which the fit reads there.
    core = (cin[0][0] + 1j * cin[1][0]) / (cin[2][0] + 1j * cin[3][0])
    values["cin"] = fit.node_capacitance(frequency[0], core)
    return values


# ----------------------------------------------------------------------------
#  Pump currents over the swing
# ----------------------------------------------------------------------------

def pump_deck(header, netlist, vdd):
    """Source and sink held on, each with its own bias, cp_out swept."""
    level = {1: "high", 0: "0"}
    lines = [_head("model bench pump currents over the swing", header, netlist),
             f"vsup vdd 0 {vdd}",
             f"vhi  high 0 {vdd}",
             *_bits("trim", TRIM, 3, vdd),
             f"vout out 0 {vdd / 2}"]
    # the pump's own up port drives the source
    for name, source in (("src", 1), ("snk", 0)):
        lines += _bias(f"_{name}", "0")
        lines += _loads([f"{port}_{name}" for port in BIAS_PORTS if port != "ib_cp"])
        ports = [level[source], level[1 - source], level[1 - source], level[source],
                 "trim0", "trim1", "trim2", "high", f"ib_cp_{name}", f"o_{name}", "vdd", "0"]
        lines += [f"x{name} {' '.join(ports)} chargepump",
                  f"vam_{name} out o_{name} 0"]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vout 0 {vdd + PUMP_STEP_V / 2:.4f} {PUMP_STEP_V}",
              "wrdata fit_pump.txt i(vam_src) i(vam_snk)",
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def read_pump(result, vdd):
    volts, currents = result.data[0]
    source = -currents[0]
    sink = currents[1]
    return fit.pump_table(volts, source, sink, vdd)


# ----------------------------------------------------------------------------
#  Detector and pump: charge a cycle against the phase offset
# ----------------------------------------------------------------------------

def _period():
    return 1 / REF_HZ


def detector_deck(header, netlist, vdd, vctrl):
    """One detector path a feedback offset, wired as in pll_core.

    Both inputs come through a reference buffer of their own from ideal
    sources with real edges, so the offset at the detector is the offset of
    the sources. The pump drives the filter, held at vctrl, through an
    ammeter, and the core's C3 loads vctrl as a capacitor.

    The pump's dummy node starts at vctrl, where its buffer holds it in
    the loop. From its operating point near vdd the buffer takes some 20 ns
    to bring it down, and the crossing meanwhile drifts by tens of
    picoseconds, which once put the gain on the flat part of the curve.
    """
    period = _period()
    stop = (DETECTOR_FIRST + DETECTOR_CYCLES + 1.5) * period
    lines = [_head("model bench detector and pump gain", header, netlist),
             f"vsup vdd 0 {vdd}",
             f"vhi  high 0 {vdd}",
             *_bits("trim", TRIM, 3, vdd),
             f"vref ref_src 0 pulse(0 {vdd} {period / 2} {EDGE_S} {EDGE_S}"
             f" {period / 2 - EDGE_S} {period})"]
    saves, ics = [], []
    for index, offset in enumerate(DETECTOR_OFFSETS):
        name = f"p{index}"
        lines += ["",
                  *_bias(f"_{name}", "0"),
                  *_loads([f"{port}_{name}" for port in BIAS_PORTS if port != "ib_cp"]),
                  f"vfb_{name} fb_src_{name} 0 pulse(0 {vdd} {period / 2 + offset:.6e} {EDGE_S}"
                  f" {EDGE_S} {period / 2 - EDGE_S} {period})",
                  f"rref_{name} ref_src ref_in_{name} {SOURCE_OHM}",
                  f"rfb_{name} fb_src_{name} fb_in_{name} {SOURCE_OHM}",
                  f"xrb_{name} ref_in_{name} ref_{name} vdd 0 refbuf",
                  f"xfb_{name} fb_in_{name} fb_{name} vdd 0 refbuf",
                  f"xpfd_{name} ref_{name} fb_{name} up_{name} upb_{name} dn_{name} dnb_{name}"
                  " vdd 0 pfd",
                  f"xcp_{name} dn_{name} dnb_{name} up_{name} upb_{name} trim0 trim1 trim2 high"
                  f" ib_cp_{name} cp_{name} vdd 0 chargepump",
                  f"vpump_{name} cp_{name} lf_{name} 0",
                  f"xlf_{name} lf_{name} vctrl_{name} vmid_{name} 0 high vdd 0 loopfilter",
                  f"cvco_{name} vctrl_{name} 0 {osc.CORE_VCTRL_F:.4g}"]
        saves += [f"v(up_{name})", f"v(dn_{name})", f"i(vpump_{name})", f"v(vctrl_{name})"]
        ics += [f"v(lf_{name})={vctrl:.5f}", f"v(cp_{name})={vctrl:.5f}",
                f"v(vctrl_{name})={vctrl:.5f}", f"v(xlf_{name}.c1)={vctrl:.5f}",
                f"v(xcp_{name}.dum)={vctrl:.5f}"]
    lines += ["", ".ic " + " ".join(ics),
              f".option rshunt={DETECTOR_RSHUNT:g}",
              f".tran {DETECTOR_STEP_S} {stop:.6e} 0 {DETECTOR_STEP_S}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(saves)}",
              "run",
              f"wrdata fit_detector.txt {' '.join(saves)}",
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def detector_charges(result, vdd, vctrl):
    """Charge of each cycle into the filter (a row a cycle, a column an
    offset) and the reset pulse at every offset, from a run that started
    at vctrl."""
    time, vectors = result.data[0]
    columns = sum(isinstance(key, int) for key in vectors)
    if columns != 4 * len(DETECTOR_OFFSETS):
        raise ValueError(f"detector run holds {columns} vectors, not 4 an offset")
    period = _period()
    # The reference rises at period/2 + k period. The cycles are counted
    # from half a period after its edges, where the pump is quiet.
    cycles = np.arange(DETECTOR_FIRST, DETECTOR_FIRST + DETECTOR_CYCLES + 1)
    bounds = period + cycles * period
    charges, pulses = [], []
    for index in range(len(DETECTOR_OFFSETS)):
        up, dn, current, control = (vectors[4 * index + column] for column in range(4))
        lockfig.check_start(control, vctrl, DETECTOR_START_V, "detector run", "vctrl")
        charges.append([fit.cycle_charge(time, current, pair) for pair in zip(bounds, bounds[1:])])
        # reset pulse: the time that up and dn are both high
        both = np.minimum(up, dn)[time > bounds[0]]
        widths, _ = measure.pulse_widths(time[time > bounds[0]], both, vdd / 2)
        pulses.append(float(np.mean(widths)))
    return np.array(charges).T, np.array(pulses)


def read_detector(result, vdd, vctrl):
    """The detector's gain, static offset and reset pulse (fit.settled_detector)."""
    charges, pulses = detector_charges(result, vdd, vctrl)
    return fit.settled_detector(np.array(DETECTOR_OFFSETS), charges, pulses, DETECTOR_SETTLED)


# ----------------------------------------------------------------------------
#  Oscillator
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Reading:
    band:  int
    vctrl: float
    hz:    float
    vmid:  float


def _osc_text(point, header, netlist, vdd, data, stop, vbias, start=None, tail=False,
              **options):
    """osc.deck with the varactor bias held, and started near its
    oscillating state when start (tail, tank common mode) is given.

    After the kick the growing swing pushes the varactor bias up by 40 to
    50 mV, which decays over some 300 ns, so it is held at its operating
    point. The tail and the tank's common mode then rise to their
    oscillating values with a time constant of about 7 ns, which holds the
    frequency 8 to 15 MHz low at 10 ns. Started from a long run's values,
    a run read at 5 to 6.5 ns is 0 to 8 MHz high, most near vmid, where the
    varactor charge kicks vctrl against R3 hardest. options go to osc.deck.
    """
    text = osc.deck(point, header, netlist, vdd, data, stop=stop, **options)
    anchor = f"wrdata {data} v(tank_p) v(tank_n) v(vctrl) v(vmid)"
    if anchor not in text or "\n.tran " not in text:
        raise spice.SimulationError("the oscillator deck no longer has the lines this bench extends")
    if tail:
        text = text.replace(anchor, anchor + " v(xcore.tail)")
    lines = [f"vbias_held xcore.vbias 0 {vbias:.6f}"]
    if start is not None:
        # a second .ic line takes the place of the deck's own for the tank
        tail, common = start
        lines.append(f".ic v(xcore.tail)={tail:.5f} v(tank_p)={common + osc.KICK_V:.5f}"
                     f" v(tank_n)={common - osc.KICK_V:.5f}")
    return text.replace("\n.tran ", "\n" + "\n".join(lines) + "\n.tran ", 1)


def _reading(point, result, window):
    """Frequency of a run in its window, and the mean vmid there."""
    time, vectors = result.data[0]
    if time[-1] < window[1] * 0.999:
        raise ValueError(f"{point.name}: the run ends before its window")
    hz = measure.frequency(time, vectors[0] - vectors[1], 0.0, *window)
    inside = (time >= window[0]) & (time <= window[1])
    return Reading(point.band, point.vctrl, hz, float(np.mean(vectors[3][inside])))


def oscillator_points(bias, vdd, band=None):
    """Points of the short runs: every band at vmid, the reference band
    across the window, and bands 0 and 7 where they reach the lock range.

    With band given, only the reference band's points and that band at
    vmid are run, with no checks, for a model that stays in that band.
    """
    vmid = bias["vmid_free"]
    low, high = bias["window"]
    reference = [osc.Point(REFERENCE_BAND, vmid + share * edge)
                 for share in REFERENCE_AT[1:] for edge in (low, high)]
    if band is not None:
        if band not in range(8):
            raise ValueError(f"band {band!r} is not one of 0 to 7")
        centres = sorted({band, REFERENCE_BAND})
        return [osc.Point(code, vmid) for code in centres] + reference, []
    points = [osc.Point(code, vmid) for code in range(8)] + reference
    checks = [osc.Point(0, vmid + high), osc.Point(7, vmid + low)]
    return points, checks


def measure_oscillator(bias, vdd, header, netlist, workers=spice.WORKERS, band=None):
    """Long run, short runs and checks; returns readings and CPU seconds.

    With band given, the short runs are those of oscillator_points for that
    band, and no cycle of the noise budget is read.
    """
    vmid = bias["vmid_free"]
    anchor = osc.Point(REFERENCE_BAND, vmid)
    long_name = "fit_osc_long"
    job = spice.Job(long_name, _osc_text(anchor, header, netlist, vdd, f"{long_name}.txt", LONG_S,
                                         bias["vbias"], tail=True), (f"{long_name}.txt",))
    result = spice.run_all([job], 1)[long_name]
    long_reading = _reading(anchor, result, LONG_WINDOW)
    time, vectors = result.data[0]
    late = (time >= LONG_WINDOW[0]) & (time <= LONG_WINDOW[1])
    start = (float(np.mean(vectors[4][late])),
             float(np.mean(0.5 * (vectors[0][late] + vectors[1][late]))))
    cpu = result.cpu_s

    # the core's supply current is read for the noise budget's power
    points, checks = oscillator_points(bias, vdd, band)
    jobs = [spice.Job(f"fit_{point.name}", _osc_text(point, header, netlist, vdd,
                                                     f"fit_{point.name}.txt", SHORT_S, bias["vbias"],
                                                     start, core_supply=True,
                                                     probes=("i(vcore_supply)",)),
                      (f"fit_{point.name}.txt",))
            for point in points + checks]
    results = spice.run_all(jobs, workers)
    cpu += sum(result.cpu_s for result in results.values())
    readings = {point: _reading(point, results[f"fit_{point.name}"], SHORT_WINDOW)
                for point in points + checks}
    cycles = {}
    if band is None:
        for point in points[:8]:
            time, vectors = results[f"fit_{point.name}"].data[0]
            cycles[point.band] = noise.cycle(time, vectors[0], vectors[1], vectors[5],
                                             SHORT_WINDOW, CYCLE_POINTS)
    return dict(long=long_reading, start=start, points=[readings[point] for point in points],
                checks=[readings[point] for point in checks], cycles=cycles, cpu_s=cpu)


def band_centres(points, vmid, band=None):
    """Frequency at vmid of each of the eight bands.

    With band given, every band takes that band's frequency, since a model
    fitted for one band never leaves it.
    """
    centres = {reading.band: reading.hz for reading in points if reading.vctrl == vmid}
    wanted = range(8) if band is None else (band,)
    missing = [code for code in wanted if code not in centres]
    if missing:
        raise ValueError(f"no run of band {missing[0]} at vmid")
    if band is not None:
        return [centres[band]] * 8
    return [centres[code] for code in range(8)]


# ----------------------------------------------------------------------------
#  The corner's model
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    """The model, its figures, and what the noise budget takes from the
    oscillator runs: the start (tail, tank common mode) and varactor bias
    of the short runs, and each band's cycle at vmid."""
    model:      behav.Model
    figures:    dict
    cpu_s:      float
    oscillator: dict = dataclasses.field(default_factory=dict)


def measure_corner(workers=spice.WORKERS, band=None):
    """Measure every block at the signoff corner and fit the model to it.

    With band given, the oscillator is measured in that band and the
    reference band only, and every band of the model holds that band's
    curve (see oscillator_points), for a loop run that stays in the band.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # run names start with fit_, apart from those of the bench that calls this
    first = spice.run_all([spice.Job("fit_bias", bias_deck(header, netlist, vdd),
                                     ("fit_bias_op.txt", "fit_bias_ac.txt"))], 1)
    bias = read_bias(first["fit_bias"])
    jobs = [spice.Job("fit_filter", filter_deck(header, netlist, vdd),
                      ("fit_filter_op.txt", "fit_filter_cin.txt", "fit_filter_ac.txt")),
            spice.Job("fit_pump", pump_deck(header, netlist, vdd), ("fit_pump.txt",)),
            spice.Job("fit_detector", detector_deck(header, netlist, vdd, bias["vmid_free"]),
                      ("fit_detector.txt",))]
    blocks = spice.run_all(jobs, workers)
    passive = read_filter(blocks["fit_filter"])
    volts, source, sink = read_pump(blocks["fit_pump"], vdd)
    detector = read_detector(blocks["fit_detector"], vdd, bias["vmid_free"])
    oscillator = measure_oscillator(bias, vdd, header, netlist, workers, band)
    cpu = (first["fit_bias"].cpu_s + sum(result.cpu_s for result in blocks.values())
           + oscillator["cpu_s"])

    # tuning curves from the tank model
    vmid = bias["vmid_free"]
    centre = band_centres(oscillator["points"], vmid, band)
    reference = [(reading.vctrl - vmid, reading.hz) for reading in oscillator["points"]
                 if reading.band == REFERENCE_BAND]
    frequency = fit.tank_curves(*zip(*reference), centre)
    curves, curve_error = fit.band_curves(frequency, bias["window"])
    check_error = max((abs(float(frequency(reading.band, reading.vctrl - vmid)) - reading.hz)
                       for reading in oscillator["checks"]), default=None)
    short = next(reading for reading in oscillator["points"]
                 if reading.band == REFERENCE_BAND and reading.vctrl == vmid)

    # The pump tables are scaled so that the model's detector has the
    # measured gain about lock, which exceeds the DC currents.
    dc = 0.5 * (np.interp(vmid, volts, source) + np.interp(vmid, volts, sink))
    scale = detector["gain"] / dc
    model = behav.Model(
        vdd=vdd, curves=curves, span=bias["window"], cin=passive["cin"],
        r1=passive["r1"], c1=passive["c1"], c2=passive["c2"], r3=passive["r3"], c3=passive["c3"],
        hold_ohm=passive["hold_ohm"], vmid_hold=bias["vmid_hold"], vmid_free=vmid,
        vmid_ohm=bias["vmid_ohm"], vmid_farad=bias["vmid_farad"], window=bias["window"],
        pump_volts=volts, pump_source=tuple(scale * np.array(source)),
        pump_sink=tuple(scale * np.array(sink)), reset_s=detector["reset_s"])

    figures = {
        "vmid_v": vmid, "vmid_hold_v": bias["vmid_hold"],
        "vwin_lo_v": vmid + bias["window"][0], "vwin_hi_v": vmid + bias["window"][1],
        "vmid_kohm": bias["vmid_ohm"] / 1e3, "vmid_pf": bias["vmid_farad"] * 1e12,
        "r1_kohm": passive["r1"] / 1e3, "c1_pf": passive["c1"] * 1e12,
        "c2_pf": passive["c2"] * 1e12, "r3_kohm": passive["r3"] / 1e3,
        "c3_pf": passive["c3"] * 1e12, "cin_pf": passive["cin"] * 1e12,
        "hold_ohm": passive["hold_ohm"],
        "icp_source_ua": np.interp(vmid, volts, source) * 1e6,
        "icp_sink_ua": np.interp(vmid, volts, sink) * 1e6,
        "detector_gain_ua": detector["gain"] * 1e6, "detector_scale": scale,
        "static_offset_ps": detector["static_s"] * 1e12, "reset_pulse_ps": detector["reset_s"] * 1e12,
        "detector_bracketed": int(detector["bracketed"]),
        "osc_long_ghz": oscillator["long"].hz / 1e9,
        "osc_short_error_mhz": (short.hz - oscillator["long"].hz) / 1e6,
        "curve_fit_error_mhz": curve_error / 1e6,
    }
    if check_error is not None:
        figures["tank_check_error_mhz"] = check_error / 1e6
    for reading in oscillator["points"]:
        if reading.vctrl == vmid:
            figures[f"band{reading.band}_vmid_ghz"] = reading.hz / 1e9
    state = dict(start=oscillator["start"], vbias=bias["vbias"], cycles=oscillator["cycles"])
    return Corner(model, figures, cpu, state)
