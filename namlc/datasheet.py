# ============================================================================
#  datasheet.py  datasheet tables from a signoff run
# ============================================================================

import argparse
import csv
import hashlib
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

from namlc import bands, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = ("namlc", "vco_core", "chargepump")
BANDS = range(8)
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")

# Where each bench's figures come from. A source that names the extracted
# layout is checked against the cells that the bench holds.
SOURCES = {
    "vco_bands": "extracted layout (core), schematic (bias, first divider, filter, window)",
    "varactor":  "extracted layout (core)",
    "model":     "model fitted at the corner",
    "loop":      "model settling run, and transistor run of the schematic blocks with the "
                 "extracted layout (core, pump)",
    "pump":      "schematic, with the extracted layout (core, pump)",
    "pump_dummy": "schematic bias and detector, with the extracted layout (pump)",
    "loop_gain": "schematic bias and filter, with the extracted layout (pump)",
    "output":    "schematic",
    "bias":      "schematic, with the extracted layout (core) as load",
    "power":     "schematic, with the extracted layout (core, pump), logic from OpenSTA",
    "logic":     "RTL around the model fitted at tt",
    "flow":      "routed logic",
}

# Drawn blocks by the name a source gives them, and the source of the rows of
# each block's own configuration.
DRAWN = {"core": "vco_core", "pump": "chargepump"}
ALONE = {"vco_core": "extracted layout (core alone)",
         "chargepump": "extracted layout (pump alone)"}
EXTRACTED = re.compile(r"extracted layout \(([^)]*)\)")

# The loop bench's two runs differ in source, so its figures are told apart.
LOOP_RUNS = {
    "settle_":       "model oscillator and dividers, schematic detector, filter and bias, "
                     "extracted layout (pump)",
    "tran_":         "schematic with the extracted layout (core, pump), whole deck",
    "agreement_pct": "model against the whole deck with the extracted layout (core, pump)",
}

# Figure of the flow bench that gives the routed logic's power.
FLOW_POWER = "power_mw"

NOISE_LABELS = {
    "varactor_bias":     "Varactor bias (gates)",
    "r1":                "R1",
    "r3":                "R3",
    "pump":              "Pump and detector",
    "reference":         "Reference",
    "reference_buffer":  "Reference buffer",
    "osc_core_pmos":     "Core PMOS pair",
    "osc_core_nmos":     "Core NMOS pair",
    "osc_core_other":    "Core, other devices",
    "osc_coil_series":   "Coil series resistance",
    "osc_coil_substrate": "Coil substrate",
    "osc_bias":          "Core tail bias",
    "osc_bench_loads":   "Bench loads of the core",
    "filter_other":      "Filter, other",
}


class MissingFigure(LookupError):
    pass


# ----------------------------------------------------------------------------
#  Reading a run
# ----------------------------------------------------------------------------

def read_report(path):
    with open(path) as stream:
        report = json.load(stream)
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise ValueError(f"{path}: no {key}")
    return report


def read_values(path):
    """{row: {corner: [values, one a sample]}} of spec/values.csv."""
    rows = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
            raise ValueError(f"{path}: expected the columns row, where and value")
        seen = set()
        for index, line in enumerate(table, start=2):
            where = f"{path}:{index}"
            if None in line.values() or not line["row"] or not line["where"]:
                raise ValueError(f"{where}: short line")
            if (line["row"], line["where"]) in seen:
                raise ValueError(f"{where}: {line['row']} at {line['where']} twice")
            seen.add((line["row"], line["where"]))
            sample = SAMPLE.match(line["where"])
            corner = sample.group(1) if sample else line["where"]
            if not re.fullmatch(r"\w+", corner):
                raise ValueError(f"{where}: corner {line['where']!r} not understood")
            value = spice.finite_number(line["value"], where)
            rows.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return rows


def read_figures(path):
    """{name: value} of the 'name = number' lines of a bench log."""
    with open(path) as stream:
        return spice.read_figures(stream.read(), str(path))


class Run:
    """Reports, spec values and bench logs of both configurations of a run."""

    def __init__(self, folder, commit):
        self.folder = pathlib.Path(folder)
        self.commit = commit
        self.reports = {name: read_report(self.folder / name / "report.json")
                        for name in CONFIGS}
        self.values = {name: read_values(self.folder / name / "spec" / "values.csv")
                       for name in CONFIGS}
        self._logs = {}

    def has_bench(self, bench, config="namlc"):
        return (self.folder / config / "spec" / bench).is_dir()

    def bench(self, bench, corner, config="namlc"):
        key = (config, bench, corner)
        if key not in self._logs:
            path = self.folder / config / "spec" / bench / corner / "command.log"
            self._logs[key] = read_figures(path)
        return self._logs[key]

    def figure(self, bench, name, corner, config="namlc"):
        figures = self.bench(bench, corner, config)
        if name not in figures:
            raise MissingFigure(f"{config} run: {bench} at {corner} printed no {name}")
        return figures[name]


# ----------------------------------------------------------------------------
#  Commit of the run
# ----------------------------------------------------------------------------

def git(folder, *words, binary=False):
    done = subprocess.run(["git", "-C", str(folder), *words], capture_output=True,
                          text=not binary)
    return done.returncode, done.stdout


def run_commit(folder, given=None):
    """Commit of the run in folder, checked against the hashed inputs of its
    reports where the repository holds that commit."""
    folder = pathlib.Path(folder)
    demand = "give the run's commit (make datasheet RUN=... COMMIT=...)"
    top = folder.resolve().parent
    code, repository = git(top, "rev-parse", "--show-toplevel")
    repository = repository.strip() if code == 0 else str(ROOT)

    if given:
        commit = given
    else:
        code, head = git(top, "rev-parse", "HEAD")
        if code != 0:
            raise ValueError(f"{folder}: not in a git clone, so {demand}")
        code, changes = git(top, "status", "--porcelain", "--untracked-files=no")
        if code != 0 or changes.strip():
            raise ValueError(f"{top}: the clone has uncommitted changes, so {demand}")
        commit = head.strip()

    code, _ = git(repository, "cat-file", "-e", f"{commit}^{{commit}}")
    if code != 0:
        if given:
            return commit
        raise ValueError(f"commit {commit} is not in {repository}, so {demand}")
    for name in CONFIGS:
        report = read_report(folder / name / "report.json")
        for path, digest in report.get("inputs", {}).items():
            code, blob = git(repository, "show", f"{commit}:{path}", binary=True)
            if code == 0 and hashlib.sha256(blob).hexdigest() != digest:
                raise ValueError(f"{name} run: {path} differs from commit {commit[:7]}, "
                                 f"so {demand}")
    code, short = git(repository, "rev-parse", "--short", commit)
    return short.strip()


# ----------------------------------------------------------------------------
#  Configuration
# ----------------------------------------------------------------------------

def read_config(name, root=ROOT):
    """(rows, benches, cells, corners) of signoff/NAME.toml and its include."""
    with open(root / "signoff" / f"{name}.toml", "rb") as stream:
        config = tomllib.load(stream)
    with open(root / config["include"], "rb") as stream:
        limits = tomllib.load(stream)
    rows = [dict(row, specification=True) for row in limits.get("spec", [])]
    rows += [dict(row, specification=False) for row in config.get("spec", [])]
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    corners = [corner["name"] for corner in limits["corner"]]
    return rows, benches, config.get("cell", []), corners


def check_sources(benches, cells):
    """The source table against the benches and the drawn blocks' entries."""
    drawn = {cell.get("name") for cell in cells if cell.get("extracted")}
    for name, bench in benches.items():
        if name not in SOURCES:
            raise ValueError(f"bench {name} has no entry in the source table")
        held = bench.get("cell", [])
        held = [held] if isinstance(held, str) else held
        for listed in EXTRACTED.findall(SOURCES[name]):
            for block in (word.strip() for word in listed.split(",")):
                cell = DRAWN.get(block)
                if cell is None:
                    raise ValueError(f"bench {name}: no drawn block is called {block}")
                if cell not in drawn or cell not in held:
                    raise ValueError(f"bench {name} is said to hold the extracted {block}, "
                                     f"and does not")


def read_pending(path):
    """[(group, item, reason)] of signoff/pending."""
    found = []
    group = ""
    with open(path) as stream:
        for line in stream:
            text = line.strip()
            if text.startswith("# ----") and not text.startswith("# ====="):
                group = text.strip("# -")
                continue
            if not text or text.startswith("#"):
                continue
            parts = text.split(None, 1)
            if len(parts) != 2:
                raise ValueError(f"{path}: {parts[0]} has no reason")
            found.append((group, parts[0], parts[1]))
    return found


# ----------------------------------------------------------------------------
#  Formatting
# ----------------------------------------------------------------------------

def number(value, digits=4):
    """Value to digits significant figures, whole numbers as they are."""
    if value == round(value) or abs(value) >= 10 ** (digits - 1):
        text = str(round(value))
    else:
        text = f"{value:#.{digits}g}"
        if "e" in text:
            text = f"{value:.{digits - 1}e}"
        text = text.rstrip(".")
    return text.replace("-", "\u2212")


def fixed(value, places):
    return f"{value:.{places}f}".replace("-", "\u2212")


def table(intro, header, rows, widths=None):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise ValueError(f"table row {row!r} has {len(row)} cells, expected {len(header)}")
        for index, cell in enumerate(row):
            text = str(cell) if str(cell) != "" else "\u2013"
            lines.append(("   * - " if index == 0 else "     - ") + text)
    return lines + [""]


def fragment(run, body):
    head = (f".. Generated by namlc/datasheet.py from the run in {run.folder} at commit "
            f"{run.commit}. Do not edit.")
    return "\n".join([head, ""] + body).rstrip() + "\n"


def per_corner(run, corners, bench, name, format_value=number, config="namlc"):
    return [format_value(run.figure(bench, name, corner, config)) for corner in corners]


# ----------------------------------------------------------------------------
#  Specification rows
# ----------------------------------------------------------------------------

def source_of(figure):
    bench, name = figure.split(".", 1)
    if bench == "loop":
        for start, text in LOOP_RUNS.items():
            if name.startswith(start):
                return text
    if bench not in SOURCES:
        raise ValueError(f"figure {figure} is of a bench with no source")
    return SOURCES[bench]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"\u2265 {row['min']:g}")
    if "max" in row:
        parts.append(f"\u2264 {row['max']:g}")
    if not parts:
        raise ValueError(f"row {row['name']} has no limit")
    return ", ".join(parts).replace("-", "\u2212") + (" (stretch)" if row.get("stretch") else "")


def worst(row, values):
    """The value shown for a corner: the worst sample against the limit."""
    if len(values) == 1:
        return number(values[0])
    if "max" in row and "min" in row:
        return f"{number(min(values))} to {number(max(values))}"
    return number(max(values) if "max" in row else min(values))


def statuses(report):
    """{row: status} of the report's spec items and its notes on stretch rows."""
    spec = report["checks"]["spec"]
    found = {}
    for item in spec["items"]:
        if item["status"] == "pass":
            found[item["name"]] = "met"
        else:
            found[item["name"]] = "not met"
        if item.get("pending"):
            found[item["name"]] += ", pending"
    for note in spec.get("notes", []):
        stretch = re.match(r"stretch row (\w+), (met|missed)\b", note)
        if stretch:
            found[stretch.group(1)] = ("met" if stretch.group(2) == "met" else "not met") \
                + ", stretch"
    return found


def pending_items(report):
    return {item["name"] for item in report["checks"]["spec"]["items"] if item.get("pending")}


def spec_rows(run, config, rows, corners):
    """Table rows of one configuration's [[spec]] rows."""
    found = statuses(run.reports[config])
    waiting = pending_items(run.reports[config])
    lines = []
    for row in rows:
        source = ALONE.get(config) or source_of(row["figure"])
        values = run.values[config].get(row["name"], {})
        if row["name"] not in found:
            raise MissingFigure(f"{config} run: row {row['name']} has no status in the report")
        if not values and row["name"] not in waiting:
            raise MissingFigure(f"{config} run: row {row['name']} has no value and is not pending")
        unit = f" ({row['unit']})" if row.get("unit") else ""
        samples = max((len(value) for value in values.values()), default=1)
        about = row.get("about", row["name"]) + unit
        if samples > 1:
            about += f", worst of {samples} samples"
        kind = "" if row["specification"] else ", project row"
        cells = [worst(row, values[corner]) if corner in values else "" for corner in corners]
        status = found[row["name"]] if values else found[row["name"]].replace("not met", "not run")
        where = f"``{row['figure']}``" + (f", {config} alone" if config in ALONE else "")
        lines.append([f"``{row['name']}``{kind}: {about}", limit_text(row), *cells,
                      status, source, where])
    return lines


def specification(run, tables):
    """tables: [(config, rows, corners)], the namlc configuration first."""
    corners = tables[0][2]
    lines = []
    for config, rows, row_corners in tables:
        if row_corners != corners:
            raise ValueError(f"{config}: corners {row_corners} differ from {corners}")
        lines += spec_rows(run, config, rows, corners)
    body = table("The rows are listed below with their limits, the figure at each corner, "
                 "their status in the run, the source of the figure and the bench that "
                 "prints it.",
                 ["Row", "Limit", *corners, "Status", "Source", "Figure"], lines,
                 [30, 8, 8, 8, 8, 8, 18, 16])
    return body


# ----------------------------------------------------------------------------
#  Oscillator
# ----------------------------------------------------------------------------

def band_gain(run, band, corner):
    """Oscillator gain of a band between the window's trip points (Hz/V)."""
    low = run.figure("vco_bands", f"band{band}_vlo_ghz", corner)
    high = run.figure("vco_bands", f"band{band}_vhi_ghz", corner)
    span = (run.figure("vco_bands", "trip_hi_v", corner)
            - run.figure("vco_bands", "trip_lo_v", corner))
    return float(bands.gains([low * 1e9], [high * 1e9], span)[0])


def oscillator(run, corners):
    lines = []
    levels = ("vlo", "vmid", "vhi")

    rows = []
    for band in BANDS:
        cells = []
        for corner in corners:
            ghz = [run.figure("vco_bands", f"band{band}_{level}_ghz", corner) for level in levels]
            cells.append(", ".join(fixed(value, 3) for value in ghz))
        rows.append([band, *cells])
    lines += table("Each band's frequency is given below in GHz at the window comparator's low "
                   "trip point, at vmid and at the high trip point, from the vco_bands bench "
                   "on the extracted core.", ["Band", *corners], rows, [8] + [30] * len(corners))

    rows = [[band, *[number(band_gain(run, band, corner) / 1e6, 3) for corner in corners]]
            for band in BANDS]
    lines += table("The oscillator gain of each band over the window (MHz/V) follows from the "
                   "same runs, as the frequency change between the trip points over their "
                   "distance.", ["Band", *corners], rows, [10] + [30] * len(corners))

    plan = [
        ("Window trip points (V)", lambda c: ", ".join(
            fixed(run.figure("vco_bands", name, c), 3) for name in ("trip_lo_v", "trip_hi_v"))),
        ("vmid with hold low (V)", lambda c: fixed(run.figure("vco_bands", "vmid_locked_v", c), 3)),
        ("Coverage (GHz)", lambda c: " to ".join(
            fixed(run.figure("vco_bands", name, c), 3)
            for name in ("cover_low_ghz", "cover_high_ghz"))),
        ("Smallest adjacent overlap (%)", lambda c: number(
            run.figure("vco_bands", "overlap_min_pct", c), 3)),
        ("Narrowest band (MHz)", lambda c: number(run.figure("vco_bands", "width_min_mhz", c))),
        ("Largest band step at vmid (MHz)", lambda c: number(
            run.figure("vco_bands", "step_max_mhz", c), 3)),
        ("Gain, smallest and largest band (MHz/V)", lambda c: ", ".join(
            number(run.figure("vco_bands", name, c), 3)
            for name in ("kvco_min_mhz_per_v", "kvco_max_mhz_per_v"))),
        ("Drift of band 4 from −40 to 125 °C (MHz)", lambda c: number(
            run.figure("vco_bands", "drift_mhz", c), 3)),
        ("Band reserve after search error and drift (MHz)", lambda c: number(
            run.figure("vco_bands", "reserve_mhz", c), 3)),
    ]
    lines += table("The band plan's figures from the same bench are given below.",
                   ["Figure", *corners], [[label, *[read(c) for c in corners]]
                                          for label, read in plan], [40, 20, 20, 20])

    core = [
        ("Coverage (GHz)", lambda c: " to ".join(
            fixed(run.figure("vco_bands", name, c, "vco_core"), 3)
            for name in ("cover_low_ghz", "cover_high_ghz"))),
        ("Smallest adjacent overlap (%)", lambda c: number(
            run.figure("vco_bands", "overlap_min_pct", c, "vco_core"), 3)),
        ("Gain, smallest and largest band (MHz/V)", lambda c: ", ".join(
            number(run.figure("vco_bands", name, c, "vco_core"), 3)
            for name in ("kvco_min_mhz_per_v", "kvco_max_mhz_per_v"))),
    ]
    lines += table("The core alone (vco_core configuration, extracted layout with the coil "
                   "model, a 20 µA tail reference and vctrl at 5/16 and 11/16 of vdd) gives "
                   "these figures.", ["Figure", *corners],
                   [[label, *[read(c) for c in corners]] for label, read in core],
                   [40, 20, 20, 20])

    def triple(stem, unit_digits=3):
        return lambda c: ", ".join(number(run.figure("varactor", f"{stem.format(point)}", c),
                                          unit_digits) for point in ("low", "vmid", "high"))

    def units(stem):
        return lambda c: ", ".join(number(run.figure("varactor", stem.format(unit), c), 3)
                                   for unit in range(3))

    varactor = [
        ("vctrl at the window's ends (V)", lambda c: ", ".join(
            fixed(run.figure("varactor", name, c), 3) for name in ("vctrl_low_v", "vctrl_high_v"))),
        ("Varactor Cv at low end, vmid, high end (fF)", triple("cv_{}_ff")),
        ("Varactor Qv, quasi-static model", triple("qv_{}")),
        ("Varactor branch Cv as the tank sees it (fF)", triple("cv_branch_{}_ff")),
        ("Varactor branch Qv, quasi-static model", triple("qv_branch_{}")),
        ("Varactor branch Cv, RF model (fF)", triple("cv_branch_rf_{}_ff")),
        ("Varactor branch Qv, RF model", triple("qv_branch_rf_{}")),
        ("Bank units 0, 1, 2: Ca with the switch off (fF)", units("ca{}_off_ff")),
        ("Bank units 0, 1, 2: capacitance with the switch on (fF)", units("ca{}_on_ff")),
        ("Bank units 0, 1, 2: Q with the switch on", units("qa{}_on")),
    ]
    lines += table("The varactor bench gives Cv and Qv at 7.5 GHz from Y11 on the extracted "
                   "core, at vmid and at the window's ends. The quasi-static rows use the kit's "
                   "default transistor model, which the oscillator benches use, and the RF rows "
                   "its RF model.", ["Figure", *corners],
                   [[label, *[read(c) for c in corners]] for label, read in varactor],
                   [40, 20, 20, 20])

    def bandwise(stem, digits=4):
        return [", ".join(number(run.figure("model", stem.format(band), c), digits)
                          for c in corners)]

    rows = []
    for band in BANDS:
        rows.append([band,
                     *bandwise("osc_l_1mhz_dbc_band{}"),
                     *bandwise("osc_fom_1mhz_band{}"),
                     *bandwise("osc_tank_fom_1mhz_band{}"),
                     *bandwise("osc_fom_200khz_band{}"),
                     *bandwise("osc_power_mw_band{}", 3)])
    lines += table(f"The model bench's noise budget gives each band's phase noise and figure of "
                   f"merit, with the whole oscillator (varactor bias included) and with the "
                   f"tank's own sources. Each cell holds {', '.join(corners)}. They are "
                   f"estimates from simulated sensitivities and device noise on the extracted "
                   f"core.",
                   ["Band", "L(1 MHz), whole (dBc/Hz)", "FoM at 1 MHz, whole (dBc/Hz)",
                    "FoM at 1 MHz, tank (dBc/Hz)", "FoM at 200 kHz, whole (dBc/Hz)",
                    "Core power (mW)"], rows, [6, 19, 19, 19, 19, 18])
    return lines


# ----------------------------------------------------------------------------
#  Loop
# ----------------------------------------------------------------------------

def band_loop_figures(run, corners):
    """Each band's bandwidth range and smallest margin where the model bench prints them.

    None when no corner prints them. A band that never locks at a corner has no
    lock span and no figures there; a band with a span must have all three.
    """
    names = ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_min_deg")
    found = {}
    for corner in corners:
        figures = run.bench("model", corner)
        for band in BANDS:
            have = [f"band{band}_{name}" in figures for name in names]
            locks = f"band{band}_lock_lo_v" in figures
            if any(have) and not (all(have) and locks):
                raise MissingFigure(f"model run at {corner} prints part of band {band}'s loop")
            if all(have):
                for name in names:
                    found[(corner, f"band{band}_{name}")] = run.figure(
                        "model", f"band{band}_{name}", corner)
    return found or None


def lock_span(run, band, corner):
    """A band's locked span of vctrl at a corner, or a dash where the model
    bench printed none because the band never reaches the target there."""
    figures = run.bench("model", corner)
    names = [f"band{band}_lock_{end}_v" for end in ("lo", "hi")]
    if not any(name in figures for name in names):
        return "\u2013"
    return " to ".join(fixed(run.figure("model", name, corner), 3) for name in names)


def band_jitter(run, band, corner):
    """A band's jitter estimate at a corner, or a dash where the band never
    locks there, which must then have no lock span either."""
    name = f"jitter_band{band}_ps"
    if name not in run.bench("model", corner) and lock_span(run, band, corner) == "\u2013":
        return "\u2013"
    return number(run.figure("model", name, corner), 3)


def loop(run, corners):
    lines = []
    per_band = band_loop_figures(run, corners)

    rows = []
    for band in BANDS:
        spans = [lock_span(run, band, c) for c in corners]
        ghz = ", ".join(fixed(run.figure("model", f"band{band}_vmid_ghz", c), 3) for c in corners)
        jitter = ", ".join(band_jitter(run, band, c) for c in corners)
        row = [band, *spans, ghz, jitter]
        if per_band:
            def span(c):
                if (c, f"band{band}_bandwidth_min_mhz") not in per_band:
                    return "–"
                return " to ".join(number(per_band[(c, f"band{band}_bandwidth_{end}_mhz")], 3)
                                   for end in ("min", "max"))

            def margin(c):
                key = (c, f"band{band}_phase_margin_min_deg")
                return number(per_band[key], 3) if key in per_band else "–"

            row.append(", ".join(span(c) for c in corners))
            row.append(", ".join(margin(c) for c in corners))
        rows.append(row)
    header = ["Band", *[f"Locked span, {c} (V)" for c in corners],
              "vmid frequency of the fit (GHz)", "Jitter estimate (ps)"]
    if per_band:
        header += ["Bandwidth over the span (MHz)", "Smallest phase margin (°)"]
    lines += table(f"The model bench fits a behavioural oscillator to each band at the corner "
                   f"and analyses the loop over the span of vctrl in which the band can lock. "
                   f"Cells with three values hold {', '.join(corners)}.", header, rows)
    if not per_band:
        lines += ["The model bench prints the smallest and largest bandwidth and the smallest "
                  "phase margin over the bands, with the band where each falls, and not each "
                  "band's own values.", ""]

    def at_band(name, band_name, digits=3):
        return lambda c: (f"{number(run.figure('model', name, c), digits)} "
                          f"(band {int(run.figure('model', band_name, c))})")

    def model(name, digits=4):
        return lambda c: number(run.figure("model", name, c), digits)

    def loop_bench(name, digits=4):
        return lambda c: number(run.figure("loop", name, c), digits)

    extremes = [
        ("Smallest bandwidth (MHz)", at_band("bandwidth_min_mhz", "bandwidth_min_band")),
        ("Largest bandwidth (MHz)", at_band("bandwidth_max_mhz", "bandwidth_max_band")),
        ("Smallest phase margin (°)", at_band("phase_margin_min_deg", "phase_margin_min_band")),
        ("Gain over the locked spans, smallest and largest (MHz/V)", lambda c: ", ".join(
            number(run.figure("model", name, c), 3)
            for name in ("kvco_min_mhz_per_v", "kvco_max_mhz_per_v"))),
        ("Pump current, source and sink (µA)", lambda c: ", ".join(
            number(run.figure("model", name, c), 3) for name in ("icp_source_ua", "icp_sink_ua"))),
        ("Detector gain near lock (µA)", model("detector_gain_ua", 3)),
        ("R1 (kΩ), C1 (pF), C2 (pF)", lambda c: ", ".join(
            number(run.figure("model", name, c), 3) for name in ("r1_kohm", "c1_pf", "c2_pf"))),
        ("R3 (kΩ), C3 (pF)", lambda c: ", ".join(
            number(run.figure("model", name, c), 3) for name in ("r3_kohm", "c3_pf"))),
        ("Lock time from reset, worst reference (µs)", model("lock_time_us")),
    ]
    lines += table("The loop's extremes over the bands and the fitted blocks are given below "
                   "(model, pump trim at reset).", ["Figure", *corners],
                   [[label, *[read(c) for c in corners]] for label, read in extremes],
                   [40, 20, 20, 20])

    rows = []
    for tag, hertz in (("305p0", "305"), ("312p5", "312.5"), ("320p0", "320")):
        rows.append([f"{hertz} MHz", *[
            f"{number(run.figure('model', f'lock_time_{tag}_us', c))} "
            f"(band {int(run.figure('model', f'lock_band_{tag}', c))})" for c in corners]])
    lines += table("Lock time from release of reset to within 5 ps, with the band that the "
                   "search chose, is given for each reference frequency (µs, model with the "
                   "logic's search).", ["Reference", *corners], rows, [25, 25, 25, 25])

    bench = [
        ("Band of the lock", lambda c: str(int(run.figure("loop", "fit_band", c)))),
        ("Fitted oscillator gain at lock (MHz/V)", loop_bench("fit_gain_mhz_per_v", 3)),
        ("Detector and pump static offset at the lock voltage (ps)",
         loop_bench("settle_offset_ps", 3)),
        ("Settling run, phase error at the start (ps)", loop_bench("settle_start_ps")),
        ("Settling run, largest error over the last 20 cycles (ps)",
         loop_bench("settle_error_ps", 3)),
        ("Transistor run, count deviation from 24 (cycles)",
         lambda c: str(int(run.figure("loop", "tran_count_error", c)))),
        ("Transistor run, correction sign",
         lambda c: f"{int(run.figure('loop', 'tran_correction_sign', c)):+d}"),
        ("Transistor run, drift over four cycles before the step (ps)",
         loop_bench("tran_pre_step_drift_ps", 3)),
        ("Transistor run length (ns)", loop_bench("tran_stop_ns", 3)),
        ("Transistor run, vctrl ripple at twice the oscillator frequency (mV)",
         loop_bench("tran_vctrl_ripple_2f0_mv", 3)),
        ("Model against transistors, vctrl answer to the step (%)",
         loop_bench("agreement_pct", 3)),
    ]
    lines += table("The loop bench's settling run (behavioural oscillator and dividers with the "
                   "schematic detector, pump, filter and bias) and transistor run (whole deck "
                   "with the extracted core, started in lock, 30 ps reference step) give these "
                   "figures.", ["Figure", *corners],
                   [[label, *[read(c) for c in corners]] for label, read in bench],
                   [40, 20, 20, 20])
    return lines


# ----------------------------------------------------------------------------
#  Noise
# ----------------------------------------------------------------------------

def noise(run, corners):
    sources = None
    for corner in corners:
        found = sorted(name[len("jitter_"):-len("_fs")] for name in run.bench("model", corner)
                       if re.fullmatch(r"jitter_\w+_fs", name))
        if not found:
            raise MissingFigure(f"model run at {corner} printed no jitter source")
        if sources is not None and found != sources:
            raise ValueError(f"model run: jitter sources at {corner} differ from {corners[0]}")
        sources = found
    first = corners[0]
    sources.sort(key=lambda name: -run.figure("model", f"jitter_{name}_fs", first))

    rows = [["Worst band, jitter (band, ps)", *[
        f"{int(run.figure('model', 'jitter_band', c))}, "
        f"{number(run.figure('model', 'jitter_rms_ps', c), 3)}" for c in corners]]]
    for name in sources:
        label = NOISE_LABELS.get(name, name.replace("_", " "))
        rows.append([f"{label} (fs)", *[number(run.figure("model", f"jitter_{name}_fs", c), 3)
                                        for c in corners]])
    rows.append(["Leeson fit, 1/f² level at 1 MHz (dBc/Hz)",
                 *per_corner(run, corners, "model", "osc_leeson_1mhz_dbc")])
    rows.append(["Leeson fit, flicker corner (kHz)",
                 *per_corner(run, corners, "model", "osc_leeson_corner_khz")])
    rows.append(["Impulse sensitivity, rms (rad/pC)",
                 *per_corner(run, corners, "model", "osc_isf_rms_rad_per_pc")])
    rows.append(["Pump white noise (pA/√Hz)",
                 *per_corner(run, corners, "model", "pump_white_pa_rthz")])
    rows.append(["Pump flicker corner (kHz)",
                 *per_corner(run, corners, "model", "pump_flicker_corner_khz")])
    return table("The noise budget's jitter from 10 kHz to 100 MHz is given by source at the "
                 "worst band of each corner, with the fits behind it. Every figure is an "
                 "estimate from simulated sensitivities and device noise, shaped by the model's "
                 "closed loop.", ["Figure", *corners], rows, [40, 20, 20, 20])


# ----------------------------------------------------------------------------
#  Power
# ----------------------------------------------------------------------------

def instances(netlist):
    """{subcircuit: instance count} of the top level's x lines."""
    with open(netlist) as stream:
        text = re.sub(r"\n\+", " ", stream.read())
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1]
            counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise ValueError(f"{netlist}: no instance")
    return counts


def flow_power(run):
    """The routed logic's power (mW) when the run holds the flow bench."""
    if not run.has_bench("flow"):
        return None
    folders = sorted(path.name for path in (run.folder / "namlc" / "spec" / "flow").iterdir())
    if len(folders) != 1:
        raise ValueError(f"flow run: expected one run folder, found {folders}")
    return run.figure("flow", FLOW_POWER, folders[0])


def power(run, corners, root=ROOT):
    figures = run.bench("power", "tt")
    blocks = [(name[len("power_"):-len("_mw")], value) for name, value in figures.items()
              if re.fullmatch(r"power_\w+_mw", name)]
    if not blocks:
        raise MissingFigure("power run at tt printed no block's power")
    blocks.sort(key=lambda pair: -pair[1])
    counts = instances(root / "circuits" / "pll_core.sp")

    conditions = (f"The power bench runs the whole transistor deck with the extracted core at tt, "
                  f"locked in band {int(run.figure('power', 'band', 'tt'))} with the oscillator "
                  f"at {fixed(run.figure('power', 'vco_ghz', 'tt'), 3)} GHz and the fabric clock "
                  f"at {fixed(run.figure('power', 'clk_out_ghz', 'tt'), 3)} GHz (/4) into 100 fF, "
                  f"averaged over {int(run.figure('power', 'averaged_cycles', 'tt'))} reference "
                  f"cycles. It adds the logic's power from OpenSTA on the synthesised netlist. "
                  f"Each block's share is given below.")
    rows = []
    for block, value in blocks:
        if block not in counts:
            raise ValueError(f"power run: block {block} is not instantiated in pll_core.sp")
        label = block if counts[block] == 1 else f"{block}, {counts[block]} instances"
        rows.append([label, fixed(max(value, 0.0), 3)])
    rows.append(["Analog total", fixed(run.figure("power", "analog_power_mw", "tt"), 2)])
    rows.append(["Logic, synthesised netlist (OpenSTA)",
                 fixed(run.figure("power", "logic_power_mw", "tt"), 2)])
    rows.append(["Supply power", fixed(run.figure("power", "supply_power_mw", "tt"), 2)])
    routed = flow_power(run)
    if routed is not None:
        rows.append([f"Logic, routed (flow bench, flow.{FLOW_POWER})", fixed(routed, 2)])
    lines = table(conditions, ["Block", "Power (mW)"], rows, [60, 40])
    if routed is None:
        lines += ["The run holds no flow bench, so the routed logic's power is not given.", ""]

    rows = [[label, *[fixed(run.figure("output", name, c), 2) for c in corners]]
            for label, name in (("/2 (mA)", "supply_current_div2_first_ma"),
                                ("/4 (mA)", "supply_current_div4_ma"),
                                ("/8 (mA)", "supply_current_div8_ma"))]
    lines += table("The output bench (schematic output path from the CML taps to clk_out into "
                   "100 fF) draws these supply currents at each divide.",
                   ["Output divide", *corners], rows, [40, 20, 20, 20])
    return lines


# ----------------------------------------------------------------------------
#  Drawn core, faults and pending items
# ----------------------------------------------------------------------------

def check_item(report, check, name):
    for item in report["checks"].get(check, {}).get("items", []):
        if item["name"] == name:
            return item
    raise MissingFigure(f"the run's report has no {check} item {name}")


def core(run):
    """Area, wiring, DRC and LVS of each drawn block from its own configuration."""
    columns = []
    for config in ALONE:
        report = run.reports[config]
        figures = report["figures"]
        for name in (f"{config}.area_um2", f"{config}.wiring_fF"):
            if name not in figures:
                raise MissingFigure(f"{config} run: no figure {name}")
            spice.finite_number(figures[name], f"{config} run: {name}")
        drc = check_item(report, "drc", config)
        lvs = check_item(report, "lvs", config)
        columns.append([number(figures[f"{config}.area_um2"], 5),
                        number(figures[f"{config}.wiring_fF"], 4),
                        f"{drc['status']}: {drc['text']}",
                        f"{lvs['status']}: {lvs['text']}"])
    labels = ["Area (µm²)", "Wiring capacitance, extracted (fF)", "DRC, kit's deck", "LVS"]
    rows = [[label, *(column[index] for column in columns)]
            for index, label in enumerate(labels)]
    return table("The drawn blocks' figures from their own configurations are given below.",
                 ["Figure", *ALONE], rows, [30, 35, 35])


def flow(run):
    """The flow bench's timing at each corner, routing and size."""
    if not run.has_bench("flow"):
        return ["The run holds no flow bench, so the routed logic's figures are not given.", ""]
    folders = sorted(path.name for path in (run.folder / "namlc" / "spec" / "flow").iterdir())
    if len(folders) != 1:
        raise ValueError(f"flow run: expected one run folder, found {folders}")
    where = folders[0]

    def value(name, digits=4):
        return number(run.figure("flow", name, where), digits)

    rows = [
        ["Setup slack, slow / fast (ns)",
         f"{value('setup_slack_slow_ns')} / {value('setup_slack_fast_ns')}"],
        ["Hold slack, slow / fast (ns)",
         f"{value('hold_slack_slow_ns')} / {value('hold_slack_fast_ns')}"],
        ["Violations after detailed routing", value("route_violations")],
        ["Standard cells, fillers excluded", value("cells")],
        ["Cell area (µm²)", value("area_um2", 5)],
        ["Power at the constraints' clocks, typical library (mW)", value("power_mw", 3)],
    ]
    return table("The routed logic's figures from the flow bench are given below.",
                 ["Figure", "Value"], rows, [60, 40])


def fault_slip(path):
    """First paragraph of a fault patch, less its opening sentence."""
    with open(path) as stream:
        text = stream.read().split("\n\n", 1)[0]
    text = " ".join(text.split())
    opening = "Deliberate test bug. "
    if not text.startswith(opening):
        raise ValueError(f"{path}: does not open with '{opening.strip()}'")
    return text[len(opening):]


def fault_patches(config, root=ROOT):
    """{fault name: patch path} of signoff/CONFIG.toml. Two faults can share
    a patch, a release fault aiming it at a longer check."""
    with open(root / "signoff" / f"{config}.toml", "rb") as stream:
        entries = tomllib.load(stream).get("fault", [])
    return {entry.get("name", pathlib.Path(entry["patch"]).stem): root / entry["patch"]
            for entry in entries if "patch" in entry}


def faults(run, root=ROOT):
    rows = []
    for config in CONFIGS:
        items = run.reports[config]["checks"].get("faults", {}).get("items", [])
        if not items:
            raise MissingFigure(f"{config} run: no fault was run")
        patches = fault_patches(config, root)
        for item in items:
            if item["name"] not in patches:
                raise ValueError(f"{config} run: fault {item['name']} has no patch in the configuration")
            result = item["text"].split(";")[0]
            if item["status"] != "pass":
                result = f"not caught: {result}"
            rows.append([f"``{item['name']}``", config, fault_slip(patches[item["name"]]), result])
    return table("Each fault below is a patch applied to a copy of the project, and the run "
                 "shows which check caught it.",
                 ["Fault", "Configuration", "Slip", "Result"], rows, [14, 12, 40, 34])


def pending(path):
    rows = [[f"``{item}``", group, reason] for group, item, reason in read_pending(path)]
    if not rows:
        return ["Nothing is pending.", ""]
    return table("The open items are listed below as the project's pending list gives them.",
                 ["Item", "Kind", "Reason"], rows, [22, 18, 60])


def summary(run, corners):
    verdicts = [f"SIGNOFF {run.reports[name]['verdict']} for {name}" for name in CONFIGS]
    verdicts = ", ".join(verdicts[:-1]) + " and " + verdicts[-1]
    releases = {bool(run.reports[name].get("release")) for name in CONFIGS}
    if len(releases) != 1:
        raise ValueError("some configurations were run with --release and some without")
    command = "signoff run --release" if releases.pop() else "signoff run"
    files = ", ".join(f"signoff/{name}.toml" for name in CONFIGS[:-1])
    text = (f"Every generated figure comes from one run of ``{command}`` on "
            f"{files} and signoff/{CONFIGS[-1]}.toml at commit {run.commit}, which ended "
            f"{verdicts}. The corners are {', '.join(corners)}.")
    for name in CONFIGS:
        left = run.reports[name].get("not_run")
        if left:
            text += f" The {name} run left out {', '.join(map(str, left))}."
    unlocked = [name for name in CONFIGS
                if run.reports[name]["checks"].get("lock", {}).get("status") == "n/a"]
    if unlocked:
        text += (f" The comparison with the locked limits was not applicable in the "
                 f"{' and '.join(unlocked)} run{'s' if len(unlocked) > 1 else ''}, because the locked folder was not beside "
                 f"the project, so the limits used are the project's copies.")
    return [text, ""]


# ----------------------------------------------------------------------------
#  Results table of the README
# ----------------------------------------------------------------------------

README_START = "<!-- results: written by make datasheet (namlc/datasheet.py) -->"
README_END = "<!-- end of results -->"


def results_markdown(run, tables):
    """The specification rows as a Markdown table, with the sentence naming the run."""
    corners = tables[0][2]
    lines = [" ".join(summary(run, corners)).strip(), "",
             "| Row | Limit | " + " | ".join(corners) + " | Status | Source |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for config, rows, _ in tables:
        for cells in spec_rows(run, config, rows, corners):
            text = [str(cell).replace("``", "`") or "\u2013" for cell in cells[:-1]]
            lines.append("| " + " | ".join(cell.replace("|", "/") for cell in text) + " |")
    return "\n".join(lines) + "\n"


def replace_results(readme, table):
    """README text with the part between the two markers replaced by table."""
    if readme.count(README_START) != 1 or readme.count(README_END) != 1:
        raise ValueError("README must hold each results marker exactly once")
    head, rest = readme.split(README_START)
    _, tail = rest.split(README_END)
    if README_END in head:
        raise ValueError("README's results markers are in the wrong order")
    return f"{head}{README_START}\n{table}{README_END}{tail}"


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def generate(run, root=ROOT):
    """{file name: text} of every fragment."""
    rows, benches, cells, corners = read_config("namlc", root)
    tables = [("namlc", rows, corners)]
    for config in ALONE:
        block_rows, _, _, block_corners = read_config(config, root)
        tables.append((config, block_rows, block_corners))
    check_sources(benches, cells)
    parts = {
        "run.rst":           summary(run, corners),
        "specification.rst": specification(run, tables),
        "oscillator.rst":    oscillator(run, corners),
        "loop.rst":          loop(run, corners),
        "noise.rst":         noise(run, corners),
        "power.rst":         power(run, corners, root),
        "core.rst":          core(run),
        "flow.rst":          flow(run),
        "faults.rst":        faults(run, root),
        "pending.rst":       pending(root / "signoff" / "pending"),
    }
    texts = {name: fragment(run, body) for name, body in parts.items()}
    texts["README.md"] = results_markdown(run, tables)
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet fragments from a signoff run")
    parser.add_argument("run", help="folder holding the run folder of every configuration")
    parser.add_argument("--commit", help="commit of the run, where git cannot tell")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"))
    options = parser.parse_args(argv)

    try:
        run = Run(options.run, None)
        run.commit = run_commit(options.run, options.commit)
        texts = generate(run)
    except (OSError, ValueError, LookupError) as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    try:
        readme_path = ROOT / "README.md"
        readme = replace_results(readme_path.read_text(), texts.pop("README.md"))
    except (OSError, ValueError) as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    os.makedirs(options.out, exist_ok=True)
    for name, text in texts.items():
        with open(os.path.join(options.out, name), "w") as stream:
            stream.write(text)
    readme_path.write_text(readme)
    print(f"wrote {len(texts)} fragments to {options.out} from {options.run} at {run.commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
