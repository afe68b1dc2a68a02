# ============================================================================
#  run_crossings.py  short benches at the crossings outside CI
# ============================================================================
import argparse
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

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import crossings as record_reader  # noqa: E402

SYSTEM  = "benches/crossings.toml"
BLOCKS  = "benches/crossings_blocks.toml"
CORE    = "benches/crossings_core.toml"
CORNERS = "benches/crossings_corners.toml"

# Corner sets of a run
CROSSINGS = "crossings"
EVERY     = "every corner of the configuration"

# The core's extracted netlist with rfmode=0, made by make crossings
QUASI_STATIC = ("-D", "merged=build/extracted/vco_core_merged_qs.spice")

# Longest first, so the two slots finish close together. The pump's rows
# take mismatch samples. signoff takes 0, which leaves the rows unjudged, or
# 2 and more, so the pump runs two.
# (configuration, bench, folder name, corners, options)
RUNS = [
    (SYSTEM, "output",       "output",            CROSSINGS, ()),
    (SYSTEM, "model",        "model",             CROSSINGS, ()),
    (SYSTEM, "vco_bands",    "vco_bands",         CROSSINGS, ()),
    (SYSTEM, "vco_bands",    "vco_bands_qs",      EVERY,     QUASI_STATIC),
    (CORE,   "vco_bands",    "vco_bands_core",    CROSSINGS, ()),
    (CORE,   "vco_bands",    "vco_bands_core_qs", EVERY,     QUASI_STATIC),
    (SYSTEM, "pump",         "pump",              CROSSINGS, ("--samples", "2")),
    (BLOCKS, "cml_div2",     "cml_div2",          CROSSINGS, ()),
    (BLOCKS, "pfd_pump",     "pfd_pump",          CROSSINGS, ()),
    (BLOCKS, "tspc_div6",    "tspc_div6",         CROSSINGS, ()),
    (BLOCKS, "tspc_div4",    "tspc_div4",         CROSSINGS, ()),
    (BLOCKS, "vctrl_window", "vctrl_window",      CROSSINGS, ()),
    (SYSTEM, "varactor",     "varactor",          CROSSINGS, ()),
    (BLOCKS, "tspc_div2",    "tspc_div2",         CROSSINGS, ()),
    (SYSTEM, "bias",         "bias",              CROSSINGS, ()),
    (BLOCKS, "cml2cmos",     "cml2cmos",          CROSSINGS, ()),
]

# Each bench is held to one ngspice run at a time, so two benches at once
# keep to a two-core machine. CROSSINGS_SLOTS sets more on a larger one.
SLOTS = int(os.environ.get("CROSSINGS_SLOTS", "2"))
if SLOTS < 1:
    raise ValueError(f"CROSSINGS_SLOTS must be at least 1, not {SLOTS}")


def crossing_names():
    with open(CORNERS, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream)["corner"]]


def corner_names(config, corners, crossings):
    if corners == CROSSINGS:
        return crossings
    if corners == EVERY:
        return [corner["name"] for corner in record_reader.configuration(config)["corner"]]
    raise ValueError(f"unknown corner set {corners!r}")


def plan_of(crossings):
    """{folder name: {"config", "bench", "corners"}} of every run of RUNS."""
    labels = [entry[2] for entry in RUNS]
    if len(set(labels)) != len(labels):
        raise ValueError("a folder name is given twice in RUNS")
    return {label: {"config": config, "bench": bench,
                    "corners": corner_names(config, corners, crossings)}
            for config, bench, label, corners, _ in RUNS}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def run(out, corner, config, bench, label, options, revision, lock):
    folder = out / corner / label
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder),
               *options]
    with lock:
        print(" ".join(command), file=sys.stderr, flush=True)
    started = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True,
                          env=dict(os.environ, NAMLC_NGSPICE_JOBS="1"))
    stdout = out / corner / f"{label}.stdout"
    stdout.write_text(done.stdout + done.stderr)
    return {"crossing": corner, "bench": bench, "label": label, "config": config,
            "commit": revision,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
            "command": " ".join(command), "status": done.returncode,
            "folder": str(folder), "stdout": str(stdout),
            "wall_s": round(time.monotonic() - started, 1)}


def main(out, only=None, limit=None):
    """Run the plan, or only the benches and corners named, and record every run.

    A rerun of some benches replaces their entries and keeps the others.
    The record names the corners planned for every bench, so a run that is
    missing from it can be told from one that was never planned.
    """
    out = pathlib.Path(out)
    crossings = crossing_names()
    planned = plan_of(crossings)
    if only and not set(only) <= set(planned):
        raise SystemExit(f"unknown bench among {' '.join(sorted(set(only) - set(planned)))}")
    every = {corner for entry in planned.values() for corner in entry["corners"]}
    if limit and not set(limit) <= every:
        raise SystemExit(f"unknown corner among {' '.join(sorted(set(limit) - every))}")
    plan = [(corner, config, bench, label, options)
            for config, bench, label, _, options in RUNS for corner in planned[label]["corners"]
            if (only is None or label in only) and (limit is None or corner in limit)]
    if not plan:
        raise SystemExit("no bench is planned at the corners named")
    for corner in {entry[0] for entry in plan}:
        (out / corner).mkdir(parents=True, exist_ok=True)

    revision = commit()
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=SLOTS) as pool:
        fresh = list(pool.map(lambda entry: run(out, *entry, revision, lock), plan))

    # earlier runs of the benches not rerun
    record = out / "runs.json"
    kept = []
    if (only or limit) and record.is_file():
        rerun = {(entry["crossing"], entry["label"]) for entry in fresh}
        kept = [entry for entry in json.loads(record.read_text())["runs"]
                if (entry["crossing"], entry["label"]) not in rerun]
    order = {(corner, label): index for index, (corner, label)
             in enumerate((corner, label) for label, entry in planned.items()
                          for corner in entry["corners"])}
    runs = sorted(kept + fresh, key=lambda entry: order.get((entry["crossing"], entry["label"]),
                                                           len(order)))
    record.write_text(json.dumps({"crossings": crossings, "plan": planned, "runs": runs},
                                 indent=1) + "\n")
    return sum(entry["status"] != 0 for entry in fresh)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Short benches at the crossings outside CI.")
    parser.add_argument("out", help="folder of the runs and of runs.json")
    parser.add_argument("bench", nargs="*", help="folder names of RUNS to run, all by default")
    parser.add_argument("--corner", help="only these corners, with commas between them")
    arguments = parser.parse_intermixed_args()
    limit = arguments.corner.split(",") if arguments.corner else None
    sys.exit(1 if main(arguments.out, arguments.bench or None, limit) else 0)
