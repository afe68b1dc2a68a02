# ============================================================================
#  noise_runs.py  noise budget runs and sources at one corner
# ============================================================================

import dataclasses
import math
import os

import numpy as np
from scipy.optimize import brentq

from namlc import behav, corner, noise, osc, spice

REF_HZ    = 312.5e6
DIVIDE    = behav.DIVIDE

# Impulse sensitivity: two runs whose kicks differ only in sign. The kicks
# step by a golden-ratio share of a cycle, so they spread over the cycle
# whatever the error of the period assumed. 100 steps a cycle gives the
# ISF's rms within 0.3 % of 200 steps.
KICKS          = 20
KICK_SPACING   = 7
KICK_SETTLE_S  = 2e-9
KICK_CHARGE    = 3e-15
KICK_EDGE_S    = 1e-12
KICK_STEPS     = 50
HARMONICS      = 4
GOLDEN         = (math.sqrt(5) - 1) / 2

# noise of each device into the held tank
FLICKER_LOW_HZ  = 1e4
FLICKER_HIGH_HZ = 1e6
SWEEP           = "dec 10 1e3 1e9"

# Leeson's floor is read through the coil's Q, because the tank adds no
# white floor of its own to what the kicks and .noise give
TANK_Q          = 11

# reference buffer: input edges of the detector benches, noise up to the
# edge's bandwidth
EDGE_S          = corner.EDGE_S
EDGE_BANDWIDTH  = 0.35 / EDGE_S

# Inner nets of the core that these runs name. The ISF runs hold vbias and
# start the tail, as the model's oscillator runs do. The varactor bias noise
# is read at the mean of the two gates, because the gate resistors add noise
# of their own between vbias and the varactors.
CORE_NETS = ("vbias", "tail", "gate_p", "gate_n")

# Oscillator devices grouped by the coil's pieces and by the kind of core
# device, which every netlist of the core keeps, whatever its device names.
OSC_RULES = (("coil_series", r"^r\.xcoil\.rs$"), ("coil_substrate", r"^r\.xcoil\.rsub"),
             ("core_nmos", r"^n\.xcore\..*sg13_lv_nmos$"),
             ("core_pmos", r"^n\.xcore\..*sg13_lv_pmos$"), ("core_other", r"\.xcore\."),
             ("bias", r"\.xbias\."))
OSC_REST  = "bench_loads"


# ----------------------------------------------------------------------------
#  Netlist checks and the lock point
# ----------------------------------------------------------------------------

def subcircuit_nets(netlist_text, subcircuit):
    """Every word on the instance lines of a subcircuit, its nets among them."""
    inside, words, found = False, set(), False
    for line in netlist_text.splitlines():
        fields = line.split()
        if [field.lower() for field in fields[:2]] == [".subckt", subcircuit]:
            inside, found = True, True
            words.update(field.lower() for field in fields[2:])
        elif inside and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and not fields[0].startswith("*"):
            words.update(field.lower() for field in fields[1:])
    if not found:
        raise ValueError(f"no subcircuit {subcircuit} in the netlist")
    return words


def require_nets(netlist_path, subcircuit, nets):
    with open(netlist_path) as stream:
        words = subcircuit_nets(stream.read(), subcircuit)
    missing = [net for net in nets if net not in words]
    if missing:
        raise ValueError(f"{subcircuit} has no net {', '.join(missing)}, which the noise runs name")


def lock_point(model, ref_hz=REF_HZ):
    """(band, vctrl) where the loop locks to ref_hz: the band whose vmid
    frequency lies nearest the target, at the voltage that gives it."""
    target = DIVIDE * ref_hz
    band = min(range(8), key=lambda b: abs(float(model.frequency(b, model.vmid_free)) - target))
    low, high = (model.vmid_free + edge for edge in model.window)

    def error(vctrl):
        return float(model.frequency(band, vctrl)) - target

    if error(low) * error(high) > 0:
        raise ValueError(f"band {band} does not reach {target / 1e9:.3f} GHz inside the window")
    return band, brentq(error, low, high, xtol=1e-6)


# ----------------------------------------------------------------------------
#  Impulse sensitivity
# ----------------------------------------------------------------------------

def kick_times(hz):
    period = 1 / hz
    return np.array([KICK_SETTLE_S + k * (KICK_SPACING + GOLDEN) * period for k in range(KICKS)])


def kick_source(times, current):
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + KICK_EDGE_S:.6e} {current:.6e}",
                   f"{time + 2 * KICK_EDGE_S:.6e} {current:.6e}",
                   f"{time + 3 * KICK_EDGE_S:.6e} 0"]
    # ikick takes charge from tank_n and puts it into tank_p
    return "ikick tank_n tank_p pwl(" + " ".join(points) + ")"


def kick_jobs(measured, header, netlist, vdd, band, vctrl, hz):
    times = kick_times(hz)
    stop = times[-1] + (KICK_SPACING + 1) / hz
    current = KICK_CHARGE / (2 * KICK_EDGE_S)
    point = osc.Point(band, vctrl)
    jobs = []
    for sign, name in ((1, "noise_kick_plus"), (-1, "noise_kick_minus")):
        text = corner._osc_text(point, header, netlist, vdd, f"{name}.txt", stop,
                                measured.oscillator["vbias"], measured.oscillator["start"],
                                steps=KICK_STEPS, frequency=hz)
        text = text.replace("\n.tran ", "\n" + kick_source(times, sign * current) + "\n.tran ", 1)
        jobs.append(spice.Job(name, text, (f"{name}.txt",)))
    return jobs, times + 1.5 * KICK_EDGE_S


def read_kicks(results, centres):
    runs = []
    for name in ("noise_kick_plus", "noise_kick_minus"):
        time, vectors = results[name].data[0]
        runs.append((time, vectors[0] - vectors[1]))
    return noise.kick_response(runs[0], runs[1], centres, KICK_CHARGE)


# ----------------------------------------------------------------------------
#  Device noise at the bias points of the cycle
# ----------------------------------------------------------------------------

ANALYSES = (("d", "v(outp,outn)", FLICKER_LOW_HZ), ("d", "v(outp,outn)", FLICKER_HIGH_HZ),
            ("d", "v(outp,outn)", None), ("p", "v(outp)", FLICKER_LOW_HZ),
            ("n", "v(outn)", FLICKER_LOW_HZ))


def gate_sense(instance="xcore"):
    """Bench-only source whose node gates is the mean of the core's two
    varactor gates, which the varactors see as they see vctrl."""
    return (f"egates gates 0 poly(2) {instance}.gate_p 0 {instance}.gate_n 0"
            " 0 0.5 0.5")


def bias_raw(prefix):
    return f"{prefix}_gates.raw"


def _raw_name(prefix, index, kind, frequency):
    return f"{prefix}_{index:02d}_{kind}_{frequency:.4e}.raw".replace("+", "")


def _analyses(hz):
    return tuple((kind, output, hz if frequency is None else frequency)
                 for kind, output, frequency in ANALYSES)


def phase_deck(header, netlist, vdd, band, vctrl, cycle, prefix, with_bias):
    """Core, coil and bias with the tank held at each phase point of the
    cycle in turn.

    hp and hn turn the currents that the devices give tank_p and tank_n
    into volts, so v(outp, outn) is half their difference, the current that
    a differential kick stands for. Each point takes the differential noise
    at two low frequencies (flicker) and at the oscillation frequency
    (white), and the noise into each node alone at the lower one (the
    sign of the flicker). KLU stays off, because it breaks .noise.
    """
    supply = osc.supply_and_bias(vdd, band, osc.UNUSED_BIAS + ("ib_div1", "ib_div2"))
    plain = f"vsup   vdd   0 {vdd}"
    if plain not in supply:
        raise spice.SimulationError("the oscillator bench no longer has its supply line")
    supply = supply.replace(plain, f"vsup   vdd   0 dc {vdd} ac 1")
    lines = [f"noise budget, core devices over the cycle, band {band}",
             f".include {header}", f".include {netlist}", ".option sparse", "",
             supply, "",
             f"vctl   vctrl 0 {vctrl:.6f}",
             "xcore  vctrl vmid band0 band1 band2 ib_vco tank_p tank_n vdd 0 vco_core",
             "xcoil  tank_p tank_n 0 coil",
             f"vtp    tank_p 0 {cycle.tank_p[0]:.6f}",
             f"vtn    tank_n 0 {cycle.tank_n[0]:.6f}",
             "hp     outp 0 vtp 0.5",
             "hn     outn 0 vtn 0.5"]
    if with_bias:
        lines.append(gate_sense())
    lines += [".control", "set filetype=ascii"]
    outputs = []
    if with_bias:
        # first, so that its spectrum is plot noise1
        lines += [f"noise v(gates) vsup {SWEEP} 1", "setplot noise1",
                  f"write {bias_raw(prefix)}"]
        outputs.append(bias_raw(prefix))
    for index, (tank_p, tank_n) in enumerate(zip(cycle.tank_p, cycle.tank_n)):
        lines += [f"alter vtp dc={tank_p:.6f}", f"alter vtn dc={tank_n:.6f}"]
        for kind, output, frequency in _analyses(cycle.hz):
            name = _raw_name(prefix, index, kind, frequency)
            lines += [f"noise {output} vsup lin 1 {frequency:.6e} {frequency:.6e} 1",
                      f"write {name}"]
            outputs.append(name)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), tuple(outputs)


def read_phase(folder, prefix, cycle):
    """{device: noise.DeviceNoise} of one band's phase points."""
    analyses = _analyses(cycle.hz)
    tables = {}
    for index in range(cycle.phases.size):
        for kind, _, frequency in analyses:
            vectors = noise.read_raw(os.path.join(folder, _raw_name(prefix, index, kind, frequency)))
            for device, density in noise.device_densities(vectors).items():
                tables.setdefault(device, {}).setdefault((kind, frequency), []).append(
                    float(density[0]))
    low, high, carrier = (analyses[k][2] for k in range(3))
    devices = {}
    for device, table in tables.items():
        columns = {key: np.array(values) for key, values in table.items()}
        if len(columns) != len(analyses) or any(values.size != cycle.phases.size
                                                for values in columns.values()):
            raise ValueError(f"{prefix}: {device} is missing at some phase points")
        flicker = noise.flicker_between(low, columns[("d", low)], high, columns[("d", high)])
        sign = noise.flicker_signs(columns[("p", low)], columns[("n", low)], columns[("d", low)])
        devices[device] = noise.DeviceNoise(columns[("d", carrier)], flicker, sign)
    return devices


def read_spectrum(path, output="onoise_spectrum"):
    """(frequency, density^2) of a noise sweep."""
    vectors = noise.read_raw(path)
    if "frequency" not in vectors or output not in vectors:
        raise ValueError(f"{os.path.basename(path)}: no {output}")
    return vectors["frequency"], vectors[output] ** 2


# ----------------------------------------------------------------------------
#  Pump, filter and reference buffer at the locked bias
# ----------------------------------------------------------------------------

LOOP_OUTPUTS = ("noise_pump.raw", "noise_filter.raw", "noise_refbuf.raw")


def loop_deck(header, netlist, vdd, vlock, cin):
    """Pump, filter and reference buffer in one deck, each with its own
    bias and output.

    The pump has both switches on, as in the reset pulse, into a held
    cp_out, which hcp reads as volts. The filter has its hold switches
    open, its control node loaded by the core's as a capacitor, and sits
    at the lock voltage through a noiseless resistor. The reference buffer
    sits at its own trip point behind 50 Ohm.
    """
    trim = behav.TRIM_RESET
    bits = "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if trim >> bit & 1 else 0}" for bit in range(3))
    loads = "\n".join(f"xload_{port} {port} {port} 0 0 sg13_lv_nmos w=2u l=0.5u"
                      for port in corner.BIAS_PORTS if port != "ib_cp")
    return f"""noise budget, pump, filter and reference buffer at the locked bias
.include {header}
.include {netlist}
.option sparse

vsup   vdd  0 dc {vdd} ac 1
vhigh  high 0 {vdd}
vlow   low  0 0
{bits}
xbias  low ib_cp ib_vco ib_div1 ib_div2 ib_c2c_fb ib_c2c_out ib_mux ib_win
+      vmid vwin_hi vwin_lo vdd 0 bias
{loads}

xcp    high low high low trim0 trim1 trim2 high ib_cp cp_hold vdd 0 chargepump
vcp    cp_hold 0 {vlock:.6f}
hcp    out_cp 0 vcp 1

xlf    cp_out vctrl vmid low high vdd 0 loopfilter
vfix   fix 0 {vlock:.6f}
rfix   fix cp_out 10g noisy=0
ccin   vctrl 0 {cin:.6e}

vref   ref_src 0 dc {vdd / 2:.4f} ac 1
rref   ref_src ref_in 50
xrb    ref_in ref_ck vdd 0 refbuf

.control
set filetype=ascii
noise v(out_cp) vsup {SWEEP}
setplot noise1
write noise_pump.raw
noise v(vctrl) vsup {SWEEP} 1
setplot noise3
write noise_filter.raw
dc vref 0 {vdd:.4f} 0.001
meas dc trip when v(ref_ck)={vdd / 2:.4f}
alter vref dc = $&trip
noise v(ref_ck) vref dec 10 1e3 1e11
setplot noise5
write noise_refbuf.raw
quit
.endc
.end
"""


def read_loop(folder):
    pump = read_spectrum(os.path.join(folder, "noise_pump.raw"))
    vectors = noise.read_raw(os.path.join(folder, "noise_filter.raw"))
    parts = noise.group(noise.device_densities(vectors),
                        (("r1", r"xlf\.xr1\."), ("r3", r"xlf\.xr3\.")), rest="filter_other")
    refbuf = read_spectrum(os.path.join(folder, "noise_refbuf.raw"), "inoise_spectrum")
    return dict(pump=pump, filter=(vectors["frequency"], parts), refbuf=refbuf)


# ----------------------------------------------------------------------------
#  Plan of the runs
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Plan:
    band:    int
    vctrl:   float
    hz:      float
    centres: np.ndarray
    jobs:    list


def plan(measured, header, netlist, vdd):
    """Every run of the budget at this corner, to run beside the others."""
    require_nets(netlist, "vco_core", CORE_NETS)
    model = measured.model
    band, vctrl = lock_point(model)
    hz = float(model.frequency(band, vctrl))
    jobs, centres = kick_jobs(measured, header, netlist, vdd, band, vctrl, hz)
    for number, cycle in sorted(measured.oscillator["cycles"].items()):
        prefix = f"noise_band{number}"
        text, outputs = phase_deck(header, netlist, vdd, number, model.vmid_free, cycle, prefix,
                                   number == band)
        jobs.append(spice.Job(prefix, text, files=outputs))
    jobs.append(spice.Job("noise_loop", loop_deck(header, netlist, vdd, vctrl, model.cin),
                          files=LOOP_OUTPUTS))
    return Plan(band, vctrl, hz, centres, jobs)


# ----------------------------------------------------------------------------
#  Budget
# ----------------------------------------------------------------------------

def _on_grid(freq, hz, psd):
    hz = np.asarray(hz, dtype=float)
    if freq[0] < hz[0] or freq[-1] > hz[-1]:
        raise ValueError("a noise sweep does not cover the offsets integrated")
    return np.interp(np.log(freq), np.log(hz), np.asarray(psd, dtype=float))


@dataclasses.dataclass(frozen=True)
class Oscillator:
    """Free-running noise of one band: (white, flicker) terms by group."""
    band:  int
    hz:    float
    power: float
    kvco:  float
    terms: dict

    def sphi(self, freq, bias):
        """By source, the varactor bias through the band's own gain."""
        parts = {f"osc_{name}": noise.oscillator_sphi(freq, terms)
                 for name, terms in self.terms.items()}
        parts["varactor_bias"] = noise.control_sphi(freq, bias, self.kvco)
        return parts


def oscillator(band, cycle, devices, isf, kicks, kvco, vdd):
    # The tank's charge swing scales the sensitivity from the kicked band
    # to this one: C goes as 1/f^2 for the one coil.
    scale = (cycle.hz * kicks.period) ** 2 * kicks.amplitude / cycle.amplitude
    isf = isf.scaled(scale)
    terms = {}
    for name, members in noise.assign(list(devices), OSC_RULES, rest=OSC_REST).items():
        white = flicker = 0.0
        for device in members:
            w, f = noise.oscillator_terms(isf, cycle.phases, devices[device])
            white, flicker = white + w, flicker + f
        terms[name] = (white, flicker)
    return Oscillator(band, cycle.hz, vdd * cycle.current, kvco, terms)


def budget(run_plan, results, measured, points, vdd):
    """Figures of the noise budget and the spectra of the worst band."""
    folder = spice.run_folder()
    model = measured.model
    figures = {}
    kicks = read_kicks(results, run_plan.centres)
    isf = noise.fourier_fit(kicks.phases, kicks.sensitivity, HARMONICS)
    figures["osc_kick_band"] = run_plan.band
    figures["osc_kick_vctrl_v"] = run_plan.vctrl
    figures["osc_kick_ghz"] = 1e-9 / kicks.period
    figures["osc_kick_amplitude_v"] = kicks.amplitude
    figures["osc_isf_rms_rad_per_pc"] = isf.rms * 1e-12
    figures["osc_isf_mean_pct"] = 100 * isf.mean / isf.rms
    figures["osc_isf_residual_pct"] = 100 * float(np.sqrt(np.mean(
        (isf(kicks.phases) - kicks.sensitivity) ** 2))) / isf.rms

    freq = noise.offsets()
    bias = _on_grid(freq, *read_spectrum(os.path.join(folder,
                                                      bias_raw(f"noise_band{run_plan.band}"))))
    oscillators = {}
    for band, cycle in sorted(measured.oscillator["cycles"].items()):
        devices = read_phase(folder, f"noise_band{band}", cycle)
        kvco = -float(model.gain(band, model.vmid_free))
        oscillators[band] = oscillator(band, cycle, devices, isf, kicks, kvco, vdd)

    # Locked sources. The pump's switches pass its mirrors' noise only while
    # both are on in the reset pulse, so white noise scales by that share of
    # the reference period and flicker, slow against the reference, by its
    # square.
    loop = read_loop(folder)
    duty = model.reset_s * REF_HZ
    white, flicker = noise.white_flicker(*loop["pump"])
    pump = duty * white + duty ** 2 * flicker / freq
    figures["pump_duty_pct"] = 100 * duty
    figures["pump_white_pa_rthz"] = math.sqrt(white) * 1e12
    figures["pump_flicker_corner_khz"] = flicker / white / 1e3 if white > 0 else 0.0
    filter_hz, parts = loop["filter"]
    tuning = {name: _on_grid(freq, filter_hz, psd) for name, psd in parts.items()}
    sigma = noise.edge_sigma(*loop["refbuf"], EDGE_BANDWIDTH, vdd / EDGE_S)
    figures["reference_buffer_edge_fs"] = sigma * 1e15
    reference = noise.reference_sphi(freq)
    edges = np.full_like(freq, noise.edge_sphi(sigma, REF_HZ))
    carrier = DIVIDE * REF_HZ

    # closed loop at every lock point, worst point of each band
    per_band = {}
    for band, vctrl, params in points:
        vco = noise.vco_transfer(params, freq)
        spectra = {name: sphi * vco
                   for name, sphi in oscillators[band].sphi(freq, bias).items()
                   if name != "varactor_bias"}
        spectra["varactor_bias"] = noise.control_sphi(freq, bias, params.kvco_hz_per_v) * vco
        spectra["pump"] = pump * noise.pump_transfer(params, freq)
        for name, psd in tuning.items():
            spectra[name] = psd * noise.tuning_transfer(params, freq)
        spectra["reference"] = reference * noise.reference_transfer(params, freq)
        spectra["reference_buffer"] = edges * noise.reference_transfer(params, freq)
        parts_s = {name: noise.integrated_jitter(freq, sphi, carrier)
                   for name, sphi in spectra.items()}
        total = math.sqrt(sum(value ** 2 for value in parts_s.values()))
        if band not in per_band or total > per_band[band][0]:
            per_band[band] = (total, vctrl, parts_s, spectra)
    worst_band, worst_total = noise.worst({band: row[0] for band, row in per_band.items()})
    total, vctrl, parts_s, spectra = per_band[worst_band]
    figures["jitter_rms_ps"] = worst_total * 1e12
    figures["jitter_band"] = worst_band
    figures["jitter_vctrl_v"] = vctrl
    for band, row in sorted(per_band.items()):
        figures[f"jitter_band{band}_ps"] = row[0] * 1e12
    shares = noise.shares(parts_s)
    for name, value in parts_s.items():
        figures[f"jitter_{name}_fs"] = value * 1e15
        figures[f"jitter_{name}_pct"] = shares[name]

    # Free-running oscillator of every band. The tank figures hold the
    # sources that reach the tank (core, coil, bias); the whole oscillator
    # adds the varactor bias through the band's gain.
    for band, item in sorted(oscillators.items()):
        parts = item.sphi(freq, bias)
        tank = noise.dbc(sum(value for name, value in parts.items() if name != "varactor_bias"))
        whole = noise.dbc(sum(parts.values()))
        figures[f"osc_power_mw_band{band}"] = item.power * 1e3
        for offset, tag in ((1e6, "1mhz"), (2e5, "200khz")):
            for prefix, level in (("osc", whole), ("osc_tank", tank)):
                at = float(np.interp(math.log(offset), np.log(freq), level))
                figures[f"{prefix}_l_{tag}_dbc_band{band}"] = at
                figures[f"{prefix}_fom_{tag}_band{band}"] = noise.figure_of_merit(
                    at, item.hz, offset, item.power * 1e3)
    item = oscillators[worst_band]
    free_parts = item.sphi(freq, bias)
    tank = sum(value for name, value in free_parts.items() if name != "varactor_bias")
    floor, corner_hz = noise.leeson_fit(freq, noise.dbc(tank), item.hz, TANK_Q)
    figures["osc_leeson_floor_dbc"] = floor
    figures["osc_leeson_1mhz_dbc"] = 10 * math.log10(noise.leeson(1e6, 10 ** (floor / 10), 0.0,
                                                                  item.hz, TANK_Q))
    figures["osc_leeson_corner_khz"] = corner_hz / 1e3
    plot = dict(freq=freq, closed=spectra, free=free_parts, band=worst_band)
    return figures, plot


def write_plot(path, plot):
    """Phase noise by source of the worst band, closed loop and free-running."""
    names = sorted(plot["closed"])
    columns = [plot["freq"]] + [noise.dbc(np.maximum(plot["closed"][name], 1e-40)) for name in names]
    columns.append(noise.dbc(sum(plot["closed"].values())))
    columns.append(noise.dbc(sum(plot["free"].values())))
    header = " ".join(["offset_hz"] + [f"closed_{name}" for name in names]
                      + ["closed_total", "free_running"])
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.6g",
               header=f"band {plot['band']}\n{header}")
