# ============================================================================
#  test_bench_failures.py  benches fail on a broken netlist
# ============================================================================

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+", re.MULTILINE)


# ----------------------------------------------------------------------------
#  Run folder on the kit
# ----------------------------------------------------------------------------

@pytest.fixture
def kit(tmp_path):
    """Header and .spiceinit as signoff writes them, at the typical corner."""
    ngspice = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        "* tt",
        f".lib {ngspice}/models/cornerMOSlv.lib mos_tt",
        f".lib {ngspice}/models/cornerRES.lib res_typ",
        f".lib {ngspice}/models/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2",
        "",
    ]))
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        *(f"osdi {ngspice}/osdi/{model}.osdi" for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")),
        "",
    ]))
    return tmp_path, header, init


def run_bench(kit, arguments, netlist):
    folder, header, init = kit
    environment = dict(os.environ,
                       SIGNOFF_DIR=str(folder / "run"),
                       SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_CORNER="tt",
                       SIGNOFF_PROCESS="tt",
                       SIGNOFF_VDD="1.2",
                       SIGNOFF_TEMP="27",
                       SPICE_USERINIT_DIR=str(init))
    done = subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    logs = "".join(path.read_text(errors="replace") for path in (folder / "run").glob("*.log"))
    return done, logs


def assert_failed(done, logs, cause):
    assert done.returncode != 0
    assert FIGURE.findall(done.stdout) == []
    assert "SimulationError" in done.stderr
    assert cause in logs


# ----------------------------------------------------------------------------
#  Broken netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["benches/tspc.py", "div2"],
    ["benches/cml_div2.py"],
    ["benches/cml2cmos.py"],
    ["benches/output.py"],
    ["benches/power.py"],
])
def test_bench_fails_without_its_cells(kit, cases, arguments):
    done, logs = run_bench(kit, arguments, cases / "netlist_no_cells.spice")
    assert_failed(done, logs, "unknown subckt")


def test_bench_fails_on_a_truncated_line(kit, cases):
    done, logs = run_bench(kit, ["benches/tspc.py", "div2"], cases / "netlist_truncated.spice")
    assert_failed(done, logs, "xdut.xmn")


@pytest.mark.parametrize("netlist, cause", [
    ("tests/cases/netlist_no_cells.spice", "subcircuit vco_core"),
    ("circuits/vco_core.sp", "unknown subckt"),
])
def test_varactor_bench_fails_without_its_cells(kit, netlist, cause):
    done, logs = run_bench(kit, ["benches/varactor.py"], ROOT / netlist)
    assert done.returncode != 0
    assert FIGURE.findall(done.stdout) == []
    assert cause in done.stderr + logs
