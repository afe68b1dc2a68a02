# ============================================================================
#  crossings_doc.py  writes the crossings record from the runs
# ============================================================================
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import crossings  # noqa: E402

CONFIG  = "benches/crossings.toml"
CORNERS = "benches/crossings_corners.toml"

NOT_RUN = [
    "The loop bench (whole transistor deck and settling run) and the power bench (its row "
    "holds at the typical corner alone) were not run at the crossings. The logic bench has "
    "no corner. The oscillator core's own configuration (core_overlap on the core alone) was "
    "not run, because the vco_bands bench above holds the same extracted core with its bias "
    "and window.",
]


def main(record, target):
    names, runs = crossings.read_record(record)
    with open(CORNERS, "rb") as stream:
        corners = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    missing = [name for name in names if name not in corners]
    if missing:
        raise crossings.RecordError(f"crossings not in {CORNERS}: {', '.join(missing)}")
    text = crossings.render(names, runs, corners, crossings.configuration(CONFIG), NOT_RUN)
    with open(target, "w") as stream:
        stream.write(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: crossings_doc.py RUNS_JSON TARGET")
    try:
        main(sys.argv[1], sys.argv[2])
    except crossings.RecordError as error:
        sys.exit(f"crossings_doc: {error}")
