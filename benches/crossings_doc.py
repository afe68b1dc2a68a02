# ============================================================================
#  crossings_doc.py  writes the crossings record from the runs
# ============================================================================
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namlc import crossings  # noqa: E402

CORNERS = "benches/crossings_corners.toml"

# Runs of the core on the kit's quasi-static form
QUASI_STATIC = ("vco_bands_qs", "vco_bands_core_qs")

ABOUT = {
    "pump":              "Each crossing takes two mismatch samples, the fewest that signoff "
                         "judges, and the figure is the worse of the two.",
    "vco_bands_core":    "This is the oscillator core's own configuration, the core alone on "
                         "its extracted netlist.",
    "vco_bands_qs":      "This is the whole band bench of section 2 with the core on the "
                         "quasi-static form.",
    "vco_bands_core_qs": "This is the core alone in its own configuration, on the "
                         "quasi-static form.",
}

NOT_RUN = [
    "The loop bench (whole transistor deck and settling run) and the power bench (its row "
    "holds at the typical corner alone) were not run at the crossings. The logic bench has "
    "no corner. The bias block bench of blocks.toml was left out, because the bias bench of "
    "the system configuration runs the same script and feeds a row.",
    "On the quasi-static form only the two band benches were run. The other benches that hold "
    "the core (model, pump, varactor and bias) ran on the RF form alone.",
]


def main(record, target):
    names, runs, plan = crossings.read_record(record)
    with open(CORNERS, "rb") as stream:
        defined = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    missing = [name for name in names if name not in defined]
    if missing:
        raise crossings.RecordError(f"crossings not in {CORNERS}: {', '.join(missing)}")
    configs = {run.config for run in runs} | {plan[label]["config"] for label in QUASI_STATIC
                                              if label in plan}
    limits = {config: crossings.configuration(config) for config in sorted(configs)}

    # signoff corners from the configurations, the crossings as defined above
    corners = {}
    for config in limits.values():
        for corner in config.get("corner", []):
            corners.setdefault(corner["name"], corner)
    corners.update(defined)
    text = crossings.render(names, runs, corners, limits, ABOUT, NOT_RUN, plan, QUASI_STATIC)
    with open(target, "w") as stream:
        stream.write(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: crossings_doc.py RUNS_JSON TARGET")
    try:
        main(sys.argv[1], sys.argv[2])
    except crossings.RecordError as error:
        sys.exit(f"crossings_doc: {error}")
