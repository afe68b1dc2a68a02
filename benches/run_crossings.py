# ============================================================================
#  run_crossings.py  short benches at the crossings outside CI
# ============================================================================
import datetime
import json
import os
import pathlib
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

SYSTEM  = "benches/crossings.toml"
BLOCKS  = "benches/crossings_blocks.toml"
CORE    = "benches/crossings_core.toml"
CORNERS = "benches/crossings_corners.toml"

# Longest first, so the two slots finish close together. The pump's rows
# take mismatch samples. signoff takes 0, which leaves the rows unjudged, or
# 2 and more, so the pump runs two.
# (configuration, bench, folder name, options)
RUNS = [
    (SYSTEM, "output",       "output",         ()),
    (SYSTEM, "model",        "model",          ()),
    (SYSTEM, "vco_bands",    "vco_bands",      ()),
    (CORE,   "vco_bands",    "vco_bands_core", ()),
    (SYSTEM, "pump",         "pump",           ("--samples", "2")),
    (BLOCKS, "cml_div2",     "cml_div2",       ()),
    (BLOCKS, "pfd_pump",     "pfd_pump",       ()),
    (BLOCKS, "tspc_div6",    "tspc_div6",      ()),
    (BLOCKS, "tspc_div4",    "tspc_div4",      ()),
    (BLOCKS, "vctrl_window", "vctrl_window",   ()),
    (SYSTEM, "varactor",     "varactor",       ()),
    (BLOCKS, "tspc_div2",    "tspc_div2",      ()),
    (SYSTEM, "bias",         "bias",           ()),
    (BLOCKS, "cml2cmos",     "cml2cmos",       ()),
]

# Each bench is held to one ngspice run at a time, so two benches at once
# keep to a two-core machine. CROSSINGS_SLOTS sets more on a larger one.
SLOTS = int(os.environ.get("CROSSINGS_SLOTS", "2"))
if SLOTS < 1:
    raise ValueError(f"CROSSINGS_SLOTS must be at least 1, not {SLOTS}")


def crossing_names():
    with open(CORNERS, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream)["corner"]]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def run(out, crossing, config, bench, label, options, revision, lock):
    folder = out / crossing / label
    command = ["signoff", "sim", config, bench, "--corner", crossing, "--out", str(folder),
               *options]
    with lock:
        print(" ".join(command), file=sys.stderr, flush=True)
    started = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True,
                          env=dict(os.environ, NAMLC_NGSPICE_JOBS="1"))
    stdout = out / crossing / f"{label}.stdout"
    stdout.write_text(done.stdout + done.stderr)
    return {"crossing": crossing, "bench": bench, "label": label, "config": config,
            "commit": revision,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
            "command": " ".join(command), "status": done.returncode,
            "folder": str(folder), "stdout": str(stdout),
            "wall_s": round(time.monotonic() - started, 1)}


def main(out, only=None):
    """Run the plan, or only the benches named, and record every run.

    A rerun of some benches replaces their entries and keeps the others.
    """
    out = pathlib.Path(out)
    crossings = crossing_names()
    plan = [(crossing, config, bench, label, options)
            for config, bench, label, options in RUNS for crossing in crossings
            if only is None or label in only]
    if only and len({entry[3] for entry in plan}) != len(set(only)):
        raise SystemExit(f"unknown bench among {' '.join(only)}")
    for crossing in crossings:
        (out / crossing).mkdir(parents=True, exist_ok=True)

    revision = commit()
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=SLOTS) as pool:
        fresh = list(pool.map(lambda entry: run(out, *entry, revision, lock), plan))

    # earlier runs of the benches not rerun
    record = out / "runs.json"
    kept = []
    if only and record.is_file():
        rerun = {(entry["crossing"], entry["label"]) for entry in fresh}
        kept = [entry for entry in json.loads(record.read_text())["runs"]
                if (entry["crossing"], entry["label"]) not in rerun]
    order = {(crossing, label): index for index, (crossing, label)
             in enumerate((crossing, entry[2]) for entry in RUNS for crossing in crossings)}
    runs = sorted(kept + fresh, key=lambda entry: order.get((entry["crossing"], entry["label"]),
                                                           len(order)))
    record.write_text(json.dumps({"crossings": crossings, "runs": runs}, indent=1) + "\n")
    return sum(entry["status"] != 0 for entry in fresh)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: run_crossings.py OUT [BENCH ...]")
    sys.exit(1 if main(sys.argv[1], sys.argv[2:] or None) else 0)
