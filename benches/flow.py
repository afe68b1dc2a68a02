#!/usr/bin/env python3
# ============================================================================
#  flow.py  the logic through the stock flow and OpenSTA
# ============================================================================

import os
import pathlib
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from namlc import flowreport, power, spice  # noqa: E402

FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG    = ROOT / "flow" / "config.mk"
SDC       = ROOT / "flow" / "constraints.sdc"
DESIGN    = "pll_ctrl"
PLATFORM  = "ihp-sg13g2"
THREADS   = 2

LIBERTY_DIR = pathlib.Path(os.environ.get("PDK_ROOT", "")) / PLATFORM / "libs.ref" / \
    "sg13g2_stdcell" / "lib"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
           "typ":  "sg13g2_stdcell_typ_1p20V_25C.lib"}

# Activity in transitions a clk_logic cycle, as in the power bench: every
# input but the clocks gets INPUT_ACTIVITY and every other net
# INTERNAL_ACTIVITY. The clocks run at the SDC's periods.
INPUT_ACTIVITY    = 0.1
INTERNAL_ACTIVITY = 0.2


class FlowError(RuntimeError):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


def work_folder():
    """The run folder under signoff, else build/flow."""
    folder = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(folder) / "orfs" if folder else ROOT / "build" / "flow"


def tool(command, log, cwd):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}\n{tail}")
    return text


# ----------------------------------------------------------------------------
#  Stock flow to a routed, extracted design
# ----------------------------------------------------------------------------

def run_flow(work):
    """Synthesis to the final report, which writes the netlist and SPEF."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    stage = f"{PLATFORM}/{DESIGN}/base"
    command = ["make", "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}",
               str(work / "logs" / stage / "6_report.log")]
    tool(command, work / "make.log", work)
    return {"results": work / "results" / stage,
            "reports": work / "reports" / stage,
            "logs":    work / "logs" / stage}


# ----------------------------------------------------------------------------
#  OpenSTA, one corner a session
# ----------------------------------------------------------------------------

def session(work, places, corner, body):
    liberty = LIBERTY_DIR / LIBERTY[corner]
    results = places["results"]
    for path in (liberty, results / "6_final.v", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"{path}: no such file")

    # The SDC sets loads after the first SPEF, so it is read once more.
    script = f"""read_liberty {liberty}
read_verilog {results / '6_final.v'}
link_design {DESIGN}
read_spef {results / '6_final.spef'}
set ::clock_tree_built 1
read_sdc {SDC}
read_spef {results / '6_final.spef'}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
{body}"""
    (work / f"sta_{corner}.tcl").write_text(script)
    text = tool(["sta", "-no_init", "-exit", f"sta_{corner}.tcl"], work / f"sta_{corner}.log", work)
    found = flowreport.problems(text)
    if found:
        raise FlowError(f"OpenSTA at {corner}: {found[0]}")
    return text


TIMING = """report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

POWER = f"""set_power_activity -global -activity {INTERNAL_ACTIVITY} -duty 0.5 -clock clk_logic
set_power_activity -input_ports [all_inputs -no_clocks] -activity {INPUT_ACTIVITY} -duty 0.5 -clock clk_logic
report_power -digits 5
set count 0
set area 0.0
foreach instance [get_cells *] {{
    incr count
    set area [expr {{$area + [get_property [get_property $instance liberty_cell] area]}}]
}}
puts "design cells $count area $area"
"""


# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------

def main():
    start = time.monotonic()
    work = work_folder()
    places = run_flow(work)

    drc = places["reports"] / "5_route_drc.rpt"
    route_log = places["logs"] / "5_2_route.log"
    for path in (drc, route_log):
        if not path.is_file():
            raise FlowError(f"{path}: no such file")
    violations = flowreport.route_violations(drc.read_text(errors="replace"),
                                             route_log.read_text(errors="replace"))

    setup, hold = {}, {}
    for corner in ("slow", "fast"):
        text = session(work, places, corner, TIMING)
        setup[corner] = flowreport.worst_slack(text, "max")
        hold[corner] = flowreport.worst_slack(text, "min")
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    setup_corner, setup_worst = flowreport.worst(setup)
    hold_corner, hold_worst = flowreport.worst(hold)
    note(f"worst setup at {setup_corner}, worst hold at {hold_corner}")

    text = session(work, places, "typ", POWER)
    total = power.report_total(text)
    cells, area = flowreport.design_size(text)

    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"power_mw = {total * 1e3:.4f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    status = 0
    try:
        main()
    except (FlowError, ValueError, OSError) as failure:
        note(f"flow: {failure}")
        status = 1
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    sys.exit(status)
