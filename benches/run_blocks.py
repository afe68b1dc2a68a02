# ============================================================================
#  run_blocks.py  block benches at every corner, as a record
# ============================================================================
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date


def bench_names(config):
    with open(config, "rb") as stream:
        return [entry["name"] for entry in tomllib.load(stream).get("bench", [])]


def run(config, bench, corner):
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner],
                          capture_output=True, text=True)
    found = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", done.stdout, re.M)
    if done.returncode != 0 or not found or "=" not in found[1]:
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        return False, tail[0]
    return True, found[1]


def bench_rows(config, bench, corners):
    # one bench has one run folder, so its corners go one after another
    return [(corner, *run(config, bench, corner)) for corner in corners]


def main(config, corners):
    benches = bench_names(config)
    workers = int(os.environ.get("BLOCK_JOBS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda bench: bench_rows(config, bench, corners), benches))

    print("# Block bench record\n")
    print(f"Made by `make blocks` (benches/run_blocks.py on {config}) on {date.today()}, "
          "schematic netlists at each corner. Each line is the bench's own printout.\n")
    failures = 0
    for bench, rows in zip(benches, results):
        print(f"## {bench}\n")
        print("| Corner | Result |")
        print("|---|---|")
        for corner, passed, text in rows:
            failures += not passed
            print(f"| {corner} | {'' if passed else 'FAILED: '}{text.replace('|', '/')} |")
        print()
    return failures


if __name__ == "__main__":
    sys.exit(1 if main(sys.argv[1], sys.argv[2:]) else 0)
