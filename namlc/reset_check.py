# ============================================================================
#  reset_check.py  Icarus reset test of pll_ctrl
# ============================================================================

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "pll_ctrl_reset_tb.sv"
OUTPUTS = 13


class ResetCheckError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetCheckError("no sources in rtl/")
    return sources


def parse(text):
    """Names of the unknown outputs in a reset testbench log."""
    unknown = []
    checked = None
    for line in text.splitlines():
        line = line.strip()
        if not line or re.search(r": \$finish called at ", line):
            continue
        match = re.fullmatch(r"unknown (\S+)", line)
        if match:
            unknown.append(match.group(1))
            continue
        match = re.fullmatch(r"checked (\d+)", line)
        if match and checked is None:
            checked = int(match.group(1))
            continue
        raise ResetCheckError(f"unexpected line in the reset run: {line}")
    if checked != OUTPUTS:
        raise ResetCheckError("the reset run did not check every output")
    if len(set(unknown)) != len(unknown):
        raise ResetCheckError("an output is reported twice")
    return unknown


def reset_unknowns(folder, sources=None):
    """Compile and run the reset testbench; return the unknown output bits."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [pathlib.Path(source).resolve() for source in (sources or rtl_sources())]
    for source in [TESTBENCH, *sources]:
        if not source.is_file():
            raise ResetCheckError(f"{source}: no such file")

    image = folder / "pll_ctrl_reset_tb.vvp"
    image.unlink(missing_ok=True)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "pll_ctrl_reset_tb", "-o", str(image),
         str(TESTBENCH), *map(str, sources)],
        capture_output=True, text=True)
    if compile_run.returncode != 0 or not image.is_file():
        raise ResetCheckError(f"iverilog failed: {compile_run.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=folder, timeout=600)
    if run.returncode != 0:
        raise ResetCheckError(f"vvp exit code {run.returncode}: {run.stderr.strip()}")
    if run.stderr.strip():
        raise ResetCheckError(f"vvp: {run.stderr.strip()}")
    return parse(run.stdout)
