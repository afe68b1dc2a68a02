# ============================================================================
#  crossings_doc.py  writes the crossings record from the runs
# ============================================================================
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import crossings  # noqa: E402

CORNERS = "benches/crossings_corners.toml"

ABOUT = {
    "pump":           "Each crossing takes two mismatch samples, the fewest that signoff "
                      "judges, and the figure is the worse of the two.",
    "vco_bands_core": "This is the oscillator core's own configuration, the core alone on "
                      "its extracted netlist.",
}

NOT_RUN = [
    "The loop bench (whole transistor deck and settling run) and the power bench (its row "
    "holds at the typical corner alone) were not run at the crossings. The logic bench has "
    "no corner. The bias block bench of blocks.toml was left out, because the bias bench of "
    "the system configuration runs the same script and feeds a row.",
]


def main(record, target):
    names, runs = crossings.read_record(record)
    with open(CORNERS, "rb") as stream:
        corners = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    missing = [name for name in names if name not in corners]
    if missing:
        raise crossings.RecordError(f"crossings not in {CORNERS}: {', '.join(missing)}")
    limits = {config: crossings.configuration(config)
              for config in sorted({run.config for run in runs})}
    text = crossings.render(names, runs, corners, limits, ABOUT, NOT_RUN)
    with open(target, "w") as stream:
        stream.write(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: crossings_doc.py RUNS_JSON TARGET")
    try:
        main(sys.argv[1], sys.argv[2])
    except crossings.RecordError as error:
        sys.exit(f"crossings_doc: {error}")
