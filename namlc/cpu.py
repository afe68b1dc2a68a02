# ============================================================================
#  cpu.py  CPU time of a signoff run, by bench and corner
# ============================================================================

import argparse
import collections
import pathlib
import re
import sys

CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)
SAMPLE   = re.compile(r"_sample_\d+$")


def cpu_of_log(text, where="log"):
    """The one cpu_s figure that a bench printed."""
    found = CPU_LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} cpu_s lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{where}: cpu_s is not a number ({found[0]!r})") from None
    if not value >= 0 or value == float("inf"):
        raise ValueError(f"{where}: cpu_s {value!r} is not a finite time")
    return value


def collect(run_folder):
    """{(part, bench, corner): (CPU seconds, runs)} of one configuration's run.

    part is "benches" for the run itself and the fault's name for each fault
    rerun. Samples of a corner are summed.
    """
    run_folder = pathlib.Path(run_folder)
    if not (run_folder / "report.json").is_file():
        raise ValueError(f"{run_folder}: no report.json, so the run did not finish")
    places = [("benches", run_folder / "spec")]
    faults = run_folder / "faults"
    if faults.is_dir():
        places += [(fault.name, fault / "run" / "spec") for fault in sorted(faults.iterdir())]

    table = collections.defaultdict(lambda: [0.0, 0])
    for part, spec in places:
        for log in sorted(spec.glob("*/*/command.log")):
            bench, corner = log.parent.parent.name, SAMPLE.sub("", log.parent.name)
            entry = table[(part, bench, corner)]
            entry[0] += cpu_of_log(log.read_text(errors="replace"), str(log))
            entry[1] += 1
    if not table:
        raise ValueError(f"{run_folder}: no bench printed its CPU time")
    return {key: tuple(value) for key, value in table.items()}


def render(tables, budget_min=None):
    lines = ["| Configuration | Part | Bench | Corner | Runs | CPU (s) |",
             "|---|---|---|---|---:|---:|"]
    total = 0.0
    for config, table in tables.items():
        for (part, bench, corner), (seconds, runs) in sorted(table.items()):
            lines.append(f"| {config} | {part} | {bench} | {corner} | {runs} | {seconds:.0f} |")
            total += seconds
    lines.append(f"\nCPU sum over every bench, corner, sample and fault: {total:.0f} s "
                 f"({total / 60:.1f} CPU-minutes)")
    if budget_min is not None:
        state = "within" if total <= budget_min * 60 else "OVER"
        lines.append(f"Budget {budget_min:g} CPU-minutes: {state}")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of signoff runs")
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    parser.add_argument("--budget-min", type=float)
    args = parser.parse_args(argv)
    try:
        tables = {pathlib.Path(folder).name: collect(folder) for folder in args.folders}
    except (ValueError, OSError) as failure:
        print(f"cpu: {failure}", file=sys.stderr)
        return 1
    text, _ = render(tables, args.budget_min)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
