# ============================================================================
#  power.py  supply power of the locked PLL by block
# ============================================================================

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from namlc import lockfig, measure, power, spice  # noqa: E402
import loop  # noqa: E402
import loop_decks as decks  # noqa: E402

HEADER   = os.environ["SIGNOFF_HEADER"]
NETLIST  = os.environ["SIGNOFF_NETLIST"]
VDD      = float(os.environ["SIGNOFF_VDD"])
PROCESS  = os.environ["SIGNOFF_PROCESS"]
PLL_CORE = os.path.join(ROOT, "circuits", "pll_core.sp")

# ----------------------------------------------------------------------------
#  Operating point
# ----------------------------------------------------------------------------

REF_HZ     = 320e6
DIVIDE     = 24
OUT_DIVIDE = 4
F_VCO      = DIVIDE * REF_HZ
T_REF      = 1 / REF_HZ
STEP       = 1 / (50 * F_VCO)
EDGE_S     = decks.EDGE_S
SOURCE_OHM = 50
LOAD       = "100f"
DIV_SEL    = 0b01
TRIM       = 0b011

# Reference cycles after the train starts: SETTLE_CYCLES are dropped and
# the next AVERAGE_CYCLES are averaged. Eight cycles are one period of the
# window clock (fvco/192), so every divider completes whole periods.
SETTLE_CYCLES  = 3
AVERAGE_CYCLES = 8

# The run ends by the count above; the stop time only bounds it.
STOP_S = 20e-9 + (SETTLE_CYCLES + AVERAGE_CYCLES + 3) * T_REF

# ----------------------------------------------------------------------------
#  Logic
# ----------------------------------------------------------------------------

LOGIC_CLOCKS = {"clk_logic": REF_HZ / 4, "clk_window": F_VCO / 192}

# Activity in transitions a clk_logic cycle. Every input but the clocks
# gets INPUT_ACTIVITY and every other net INTERNAL_ACTIVITY. In lock the
# inputs rest and only the window counters run, so both are generous.
INPUT_ACTIVITY    = 0.1
INTERNAL_ACTIVITY = 0.2
INPUT_SLEW_NS     = 0.1
OUTPUT_LOAD_PF    = 0.01

# The row is judged at tt only. At the other corners the kit's nearest
# library stands in (1.08 V and 125 C, 1.32 V and -40 C).
LIBERTY_DIR = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref",
                           "sg13g2_stdcell", "lib")
LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
           "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def note(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
#  Logic power
# ----------------------------------------------------------------------------

def _tool(command, folder, log, cwd, environment=None):
    with open(os.path.join(folder, log), "w") as stream:
        done = subprocess.run(command, cwd=cwd, env=environment, stdout=stream,
                              stderr=subprocess.STDOUT)
    with open(os.path.join(folder, log), errors="replace") as stream:
        text = stream.read()
    if done.returncode != 0:
        raise spice.SimulationError(f"{command[0]} exited with {done.returncode}, see {log}")
    return text


def logic_power():
    """Power of the synthesised logic in W, from OpenSTA at the locked clocks."""
    if PROCESS not in LIBERTY:
        raise ValueError(f"no standard-cell library for process {PROCESS}")
    liberty = os.path.join(LIBERTY_DIR, LIBERTY[PROCESS])
    if not os.path.isfile(liberty):
        raise ValueError(f"{liberty}: no such library")
    folder = spice.run_folder()
    netlist = os.path.join(folder, "pll_ctrl.v")
    if os.path.exists(netlist):
        os.remove(netlist)
    environment = dict(os.environ, SYNTH_LIBERTY=liberty, SYNTH_OUTPUT=folder)
    _tool(["yosys", "-q", "-l", os.path.join(folder, "yosys.log"), "-c", "flow/synth.tcl"],
          folder, "yosys.out", ROOT, environment)
    if not os.path.isfile(netlist):
        raise spice.SimulationError("yosys wrote no netlist")

    clocks = "\n".join(f"create_clock -name {name} -period {1e9 / hz:.6f} [get_ports {name}]"
                       for name, hz in LOGIC_CLOCKS.items())
    script = f"""read_liberty {liberty}
read_verilog pll_ctrl.v
link_design pll_ctrl
{clocks}
set_input_transition {INPUT_SLEW_NS} [all_inputs]
set_load {OUTPUT_LOAD_PF} [all_outputs]
set_power_activity -global -activity {INTERNAL_ACTIVITY} -duty 0.5 -clock clk_logic
set_power_activity -input_ports [all_inputs -no_clocks] -activity {INPUT_ACTIVITY} -duty 0.5 -clock clk_logic
report_power -digits 5
"""
    with open(os.path.join(folder, "power.tcl"), "w") as stream:
        stream.write(script)
    report = _tool(["sta", "-no_init", "-exit", "power.tcl"], folder, "sta.log", folder)
    total = power.report_total(report)
    note(f"logic: {LIBERTY[PROCESS]}, clk_logic {LOGIC_CLOCKS['clk_logic'] / 1e6:.2f} MHz, "
         f"clk_window {LOGIC_CLOCKS['clk_window'] / 1e6:.2f} MHz, {total * 1e3:.4f} mW")
    return total


# ----------------------------------------------------------------------------
#  Analog deck
# ----------------------------------------------------------------------------

def deck(band, vlock, tank, bias, data):
    """The whole deck, one supply a block, started in lock at F_VCO.

    The reference rests low until the first rising edge of the feedback and
    then follows it. One cycle later its edge is moved by the buffer's
    measured delay, so that the detector sees the two edges together, and
    the train runs on from there.
    """
    with open(PLL_CORE) as stream:
        blocks, instances = power.split_supplies(stream.read(), "pll_core")
    supplies = "\n".join(f"v{instance.supply} {instance.supply} 0 {VDD}"
                         for instance in instances)
    common, kick = tank
    held = "".join(f"\n+   v({node.removeprefix('xpll.')})={volts:.6f}"
                   for node, volts in bias.items())
    period = T_REF
    width = period / 2 - EDGE_S
    level = VDD / 2
    train = f"[ 0 {VDD} $&source {EDGE_S} {EDGE_S} {width:.6e} {period:.9e} ]"
    waves = "v(tank_p) v(tank_n) v(ref_ck) v(fb_ck) v(clk_out) v(vctrl)"
    currents = " ".join(f"i(v{instance.supply})" for instance in instances)
    return f"""power bench, whole deck locked at {F_VCO / 1e9:.3f} GHz
* ============================================================================
*  power bench, whole deck locked at {F_VCO / 1e9:.3f} GHz
* ============================================================================

.include {HEADER}
.include {NETLIST}
.option method=trap
.option klu

* Operating point aid, as in the loop bench's whole deck: 330 nS from every
* node to ground, removed at the first time point, with the bias block held
* at its operating point without the shunt.
.option rshunt=3e6

* ----------------------------------------------------------------------------
*  Blocks of pll_core, each on its own supply
* ----------------------------------------------------------------------------

{chr(10).join(blocks)}

{supplies}

* ----------------------------------------------------------------------------
*  Controls, reference and load
* ----------------------------------------------------------------------------

vhold  hold 0 0
vholdb holdb 0 {VDD}
ven    cp_en 0 {VDD}
{decks._code("band", band, 3, VDD)}{decks._code("trim", TRIM, 3, VDD)}{decks._code("div_sel", DIV_SEL, 2, VDD)}
vouten out_en 0 {VDD}
vref   ref_src ref_one pulse(0 {VDD} 1 {EDGE_S} {EDGE_S} {width:.6e} {period:.9e})
vone   ref_one 0 pulse(0 {VDD} 1 {EDGE_S} {EDGE_S} {width:.6e} 2)
rref   ref_src ref_in {SOURCE_OHM}
cload  clk_out 0 {LOAD}

* ----------------------------------------------------------------------------
*  Preset
* ----------------------------------------------------------------------------

.ic v(vctrl)={vlock:.6f} v(cp_out)={vlock:.6f} v(xlf.c1)={vlock:.6f} v(xcp.dum)={vlock:.6f}
+   v(tank_p)={common + kick / 2:.6f} v(tank_n)={common - kick / 2:.6f}{held}

.tran {STEP:.6e} {STOP_S:.6e} 0 {STEP:.6e}
.control
save {waves} v(dn) {currents}
{decks.start_on_feedback("dn", VDD, train, "power")}

* buffer delay
let pause = source + 0.75 * {period:.9e}
stop when time > $&pause
resume
delete all
meas tran refedge when v(ref_ck)={level:.6f} rise=last
meas tran fbedge when v(fb_ck)={level:.6f} rise=last
let buffer = refedge - source
let source = fbedge + {period:.9e} - buffer
alter @vref[pulse] = {train}
echo "power start: train from $&source s, buffer $&buffer s"

let pause = source + {SETTLE_CYCLES + AVERAGE_CYCLES + 0.5} * {period:.9e}
stop when time > $&pause
resume
wrdata {data} {waves} {currents}
.endc
.end
""", instances


# ----------------------------------------------------------------------------
#  Analog power
# ----------------------------------------------------------------------------

def analog_power(band, vlock, start):
    tank, bias = start
    text, instances = deck(band, vlock, tank, bias, "power.dat")
    result = spice.run("power", text, ["power.dat"])
    if "IC on non-existent node" in result.log:
        raise ValueError("a preset names a node that the deck does not have")
    train = re.findall(r"^power start: train from (\S+) s, buffer (\S+) s", result.log,
                       re.MULTILINE)
    if len(train) != 1:
        raise ValueError("the log lacks the start of the reference train")
    begin, buffer = (float(value) for value in train[0])
    if not 0 < buffer < T_REF / 4:
        raise ValueError(f"the reference buffer's delay reads {buffer * 1e12:.1f} ps")

    time_s, vectors = result.data[0]
    ref = measure.crossings(time_s, vectors[2], VDD / 2, "rise")
    ref = ref[ref > begin]
    window = power.whole_cycles(ref, SETTLE_CYCLES, AVERAGE_CYCLES)
    edges = ref[SETTLE_CYCLES:SETTLE_CYCLES + AVERAGE_CYCLES + 1]

    # in lock at F_VCO, with the output at F_VCO / OUT_DIVIDE
    tank = measure.crossings(time_s, vectors[0] - vectors[1], 0.0, "rise")
    count_error, counts = lockfig.count_deviation(tank, edges, DIVIDE)
    if count_error:
        raise ValueError(f"the oscillator is not locked: {counts.round(2).tolist()} cycles "
                         f"a reference cycle")
    out = measure.crossings(time_s, vectors[4], VDD / 2, "rise")
    out_error, out_counts = lockfig.count_deviation(out, edges, DIVIDE // OUT_DIVIDE)
    if out_error:
        raise ValueError(f"the output does not divide by {OUT_DIVIDE}: "
                         f"{out_counts.round(2).tolist()} cycles a reference cycle")
    vco_hz = measure.frequency(time_s, vectors[0] - vectors[1], 0.0, *window)
    out_hz = measure.frequency(time_s, vectors[4], VDD / 2, *window)

    shares = {}
    for index, instance in enumerate(instances):
        watts = power.supply_power(time_s, vectors[6 + index], VDD, window)
        note(f"{instance.name:8s} {instance.block:13s} {watts * 1e3:8.4f} mW")
        shares[instance.block] = shares.get(instance.block, 0.0) + watts

    # halves of the window, to show that the start has settled
    middle = SETTLE_CYCLES + AVERAGE_CYCLES // 2
    halves = [sum(power.supply_power(time_s, vectors[6 + index], VDD, part)
                  for index in range(len(instances)))
              for part in ((window[0], float(ref[middle])), (float(ref[middle]), window[1]))]
    figures = {"vco_ghz": vco_hz / 1e9, "clk_out_ghz": out_hz / 1e9,
               "averaged_cycles": AVERAGE_CYCLES, "analog_power_mw": sum(shares.values()) * 1e3,
               "analog_half_drift_pct": (halves[1] - halves[0]) / sum(shares.values()) * 100}
    figures.update({f"power_{block}_mw": watts * 1e3 for block, watts in shares.items()})
    figures["vctrl_mean_v"] = lockfig.cycle_means(time_s, vectors[5], edges).mean()
    return figures, result.cpu_s


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def main():
    logic = logic_power()
    band, _, vlock, start, _, fit_cpu = loop.fit_oscillator(F_VCO)
    figures = {"band": band, "lock_vctrl_v": vlock, "fit_cpu_s": fit_cpu}
    analog, run_cpu = analog_power(band, vlock, start)
    figures.update(analog)
    figures["run_cpu_s"] = run_cpu
    figures["logic_power_mw"] = logic * 1e3
    figures["supply_power_mw"] = figures["analog_power_mw"] + figures["logic_power_mw"]
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        note(f"power bench failed: {type(failure).__name__}: {failure}")
        sys.exit(1)
