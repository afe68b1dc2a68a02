# ============================================================================
#  crossings.py  record of the benches run at the crossings
# ============================================================================

import csv
import dataclasses
import json
import pathlib
import re
import tomllib

from namlc import cpu, spice


class RecordError(ValueError):
    pass


ROW_LINE    = re.compile(r"^row (\w+), ([^:]+): (.*)$")
RFMODE      = re.compile(r"(?<!\S)rfmode\s*=\s*(\S+)", re.IGNORECASE)
STATUSES    = ("met", "missed", "not measured")
CSV_HEADER  = ["row", "where", "value", "unit", "netlist"]


@dataclasses.dataclass
class Row:
    name:   str
    status: str
    detail: str

    def figure(self):
        """Value and unit that signoff judged, the worst over the samples."""
        match = re.match(r"^(\S+) ?([^(]*?) \((?:at most|at least)[^)]*\) at ", self.detail)
        if not match:
            raise RecordError(f"row {self.name}: no figure in {self.detail!r}")
        try:
            value = spice.finite_number(match[1], f"row {self.name}: figure")
        except ValueError as garbled:
            raise RecordError(str(garbled)) from None
        return value, match[2]


@dataclasses.dataclass
class Run:
    crossing: str
    bench:    str
    label:    str
    config:   str
    commit:   str
    date:     str
    status:   int
    failure:  str
    figures:  dict
    rows:     list
    sources:  dict
    cpu_s:    float
    form:     str = ""


# ----------------------------------------------------------------------------
#  signoff's printout
# ----------------------------------------------------------------------------

def headlines(text, bench, crossing):
    """The text after 'BENCH CROSSING:' of each run, of each sample, or of the
    samples together ('BENCH CROSSING mismatch:')."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(crossing)}(?:_sample_\d+| mismatch)?: "
                         r"(.*)$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise RecordError(f"{bench} at {crossing}: signoff printed no result line")
    return found


def failure(lines):
    """The first line that is no list of figures, or "" if every run printed them."""
    for line in lines:
        if not re.match(r"^[A-Za-z_]\w*=\S", line):
            return line
    return ""


def rows(text):
    """The rows judged in a printout, in order."""
    found = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise RecordError(f"unread row line: {line!r}")
        name, status, detail = match.groups()
        if not status.startswith(STATUSES):
            raise RecordError(f"row {name}: unknown status {status!r}")
        found.append(Row(name, status, detail))
    return found


def verdict(status):
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "MISSED"
    return "FAILED"


# ----------------------------------------------------------------------------
#  Run folder
# ----------------------------------------------------------------------------

def figures(text, where="log"):
    """Figures a bench printed as name = value; a name given twice is an error."""
    try:
        found = spice.read_figures(text, where)
    except ValueError as garbled:
        raise RecordError(str(garbled)) from None
    if not found:
        raise RecordError(f"{where}: no figures")
    return found


def values(path):
    """{row: (value, unit, netlist)} from signoff's values.csv of one crossing."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != CSV_HEADER:
        raise RecordError(f"{path}: header is not {','.join(CSV_HEADER)}")
    found = {}
    for line in table[1:]:
        if len(line) != len(CSV_HEADER):
            raise RecordError(f"{path}: ragged line {line}")
        row, _, value, unit, netlist = line
        try:
            number = spice.finite_number(value, f"{path}: row {row}")
        except ValueError as garbled:
            raise RecordError(str(garbled)) from None
        found[row] = (number, unit, netlist)
    return found


def sources(folder):
    """{cell: "extracted" or "schematic"} from the netlists signoff wrote for a run."""
    folder = pathlib.Path(folder)
    found = {}
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            found[path.name[:-len(".schematic.spice")]] = "schematic"
        else:
            found[path.stem] = "extracted"
    if not found:
        raise RecordError(f"{folder}: no netlists")
    return found


def form(folder, cell="vco_core"):
    """"RF", "quasi-static" or "mixed" by the rfmode values of the cell's
    netlist that signoff wrote for a run, "" where it has none."""
    folder = pathlib.Path(folder)
    for path in (folder / f"{cell}.spice", folder / f"{cell}.schematic.spice"):
        if path.is_file():
            break
    else:
        return ""
    values = {match.group(1) for line in path.read_text(errors="replace").splitlines()
              if not line.lstrip().startswith("*") for match in RFMODE.finditer(line)}
    if not values:
        return ""
    if values == {"0"}:
        return "quasi-static"
    if values == {"1"}:
        return "RF"
    return "mixed"


def read_run(entry, root="."):
    """One entry of the runner's record, with what its folder holds."""
    try:
        crossing, bench, folder = entry["crossing"], entry["bench"], entry["folder"]
        label, config = entry["label"], entry["config"]
        status, commit, date = int(entry["status"]), entry["commit"], entry["date"]
        printout = pathlib.Path(root, entry["stdout"])
    except (KeyError, TypeError, ValueError) as missing:
        raise RecordError(f"run entry {entry!r}: {missing}") from None
    if not printout.is_file():
        raise RecordError(f"{printout}: missing")
    text = printout.read_text(errors="replace")
    folder = pathlib.Path(root, folder)

    reason = failure(headlines(text, bench, crossing))
    logs = sorted((folder / "spec" / bench).glob(f"{crossing}*/command.log"))
    found, cpu_s = {}, float("nan")
    if not reason:
        if not logs:
            raise RecordError(f"{folder}: no command log of {bench}")
        cpu_s = 0.0
        for log in logs:
            text_log = log.read_text(errors="replace")
            found = figures(text_log, str(log))
            try:
                cpu_s += cpu.cpu_of_log(text_log, str(log))
            except ValueError as garbled:
                raise RecordError(str(garbled)) from None
    elif status == 0:
        raise RecordError(f"{bench} at {crossing}: failed ({reason}) but signoff exited 0")

    judged = rows(text)
    if judged and not reason:
        # signoff's table of the judged rows must agree with its printout
        table = values(folder / "spec" / "values.csv")
        missing = [row.name for row in judged if verdict(row.status) != "FAILED"
                   and row.name not in table]
        if missing:
            raise RecordError(f"{folder}: values.csv lacks {', '.join(missing)}")
    return Run(crossing, bench, label, config, commit, date, status, reason, found, judged,
               sources(folder / "netlists"), cpu_s, form(folder / "netlists"))


def read_plan(plan):
    """{label: {"config", "bench", "corners"}} of the record's plan, which is
    empty for a record written before runs had corners of their own."""
    found = {}
    try:
        for label, planned in plan.items():
            corners = list(planned["corners"])
            if not corners or not all(isinstance(name, str) for name in corners):
                raise ValueError(f"corners {corners!r}")
            found[label] = {"config": str(planned["config"]), "bench": str(planned["bench"]),
                            "corners": corners}
    except (AttributeError, KeyError, TypeError, ValueError) as garbled:
        raise RecordError(f"plan: {garbled}") from None
    return found


def read_record(path):
    """Crossing names, runs and plan of the runner's runs.json."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    try:
        record = json.loads(path.read_text())
        crossings, entries = record["crossings"], record["runs"]
        plan = record.get("plan", {})
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as garbled:
        raise RecordError(f"{path}: {garbled}") from None
    if not entries:
        raise RecordError(f"{path}: no runs")
    return crossings, [read_run(entry) for entry in entries], read_plan(plan)


# ----------------------------------------------------------------------------
#  Limits and corners
# ----------------------------------------------------------------------------

def configuration(path):
    """A configuration with its includes, lists joined."""
    path = pathlib.Path(path)
    with open(path, "rb") as stream:
        top = tomllib.load(stream)
    merged = {}
    includes = top.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in configuration(include).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in top.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}{unit}")
    if not parts:
        raise RecordError(f"row {spec.get('name')}: no limit")
    text = " and ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


# ----------------------------------------------------------------------------
#  Block benches
# ----------------------------------------------------------------------------

# Block benches have no rows. Their own checks stop them, and these figures
# say how far each block is from its limit of operation.
BLOCK_FIGURES = {
    "tspc_div2":    ("fmax_ghz", "duty_high_pct", "current_high_ua"),
    "tspc_div4":    ("fmax_ghz", "duty_high_pct", "current_high_ua"),
    "tspc_div6":    ("fmax_ghz", "duty_high_pct", "current_high_ua", "settle_worst_cycles"),
    "pfd_pump":     ("mismatch_max_pct", "pump_off_na", "hold_leak_na", "hold_settle_c1_mv",
                     "reset_pulse_ps", "static_phase_low_ps", "static_phase_vmid_ps",
                     "static_phase_high_ps"),
    "vctrl_window": ("threshold_hi_error_mv", "threshold_lo_error_mv", "hysteresis_hi_mv",
                     "hysteresis_lo_mv", "delay_hi_ns", "delay_lo_ns"),
    "cml_div2":     ("swing1_v_7g5", "swing2_v_7g5", "div_fmin_ghz", "div_fmax_ghz",
                     "sense_mv_7g5", "powerup_states_ok"),
    "cml2cmos":     ("c2c_2g1_duty_pct", "c2c_4g2_duty_pct", "c2c_4g2_high_v", "c2c_4g2_low_v"),
}

# Flags the benches print as working counts rather than stop on.
BLOCK_FLAGS = (
    (re.compile(r"^div\d_ok_"), 1),
    (re.compile(r"_every_cycle$"), 1),
    (re.compile(r"^powerup_states_ok$"), 4),
)


def flags_down(found):
    """Flag figures below their working value, as 'name = value'."""
    down = []
    for name, value in found.items():
        for pattern, working in BLOCK_FLAGS:
            if pattern.search(name) and value != working:
                down.append(f"{name} = {value:g} (works at {working})")
    return down


def block_result(run):
    if run.failure:
        return "FAILED", run.failure
    missing = [name for name in BLOCK_FIGURES[run.label] if name not in run.figures]
    if missing:
        raise RecordError(f"{run.bench} at {run.crossing}: no {', '.join(missing)}")
    down = flags_down(run.figures)
    if down:
        return "MISSED", "; ".join(down)
    if run.status != 0:
        raise RecordError(f"{run.bench} at {run.crossing}: signoff exited {run.status} "
                          "on a run with figures")
    return "pass", ""


# ----------------------------------------------------------------------------
#  Rendering
# ----------------------------------------------------------------------------

def netlist_text(found):
    extracted = sorted(cell for cell, kind in found.items() if kind == "extracted")
    if not extracted:
        return "schematic"
    if len(extracted) == len(found):
        return f"extracted {', '.join(extracted)}"
    return f"extracted {', '.join(extracted)}, schematic of the rest"


def reason_text(reason):
    """A failure as signoff gave it, less the log path and the bench's repeated name."""
    text = re.sub(r";? ?see \S+command\.log\S*$", "", reason)
    return re.sub(r"(\w+): \1: ", r"\1: ", text).strip()


def cell(text):
    return str(text).replace("|", "/").replace("\n", " ")


def number(value):
    return f"{value:.4g}"


def fed_rows(limits, bench):
    return [spec for spec in limits.get("spec", []) if spec["figure"].split(".")[0] == bench]


def judged(run, specs):
    """(spec, figure, verdict) of each row a run fed, as signoff judged it."""
    rows = {row.name: row for row in run.rows}
    found = []
    for spec in specs:
        row = rows.get(spec["name"])
        if row is None:
            raise RecordError(f"{run.bench} at {run.crossing}: row {spec['name']} not judged")
        mark = verdict(row.status)
        if mark == "FAILED":
            figure = "not measured"
        else:
            value, unit = row.figure()
            figure = f"{number(value)} {unit}".strip()
        found.append((spec, figure, mark))
    return found


def row_lines(run, specs):
    """Table lines of the rows a run fed, each with signoff's verdict."""
    run_name = f"{run.commit} {run.label} {run.crossing}"
    return [f"| {run.crossing} | {spec['name']} | {limit_text(spec)} | {figure} | {mark} | "
            f"{netlist_text(run.sources)} | {run_name} |"
            for spec, figure, mark in judged(run, specs)]


# ----------------------------------------------------------------------------
#  Cover margins
# ----------------------------------------------------------------------------

COVER_LOW  = "band_cover_low"
COVER_HIGH = "band_cover_high"
TO_MHZ     = {"GHz": 1000.0, "MHz": 1.0}


def cover_specs(specs):
    """The low and high cover rows among specs, or None where either is missing."""
    by_name = {spec["name"]: spec for spec in specs}
    if COVER_LOW not in by_name or COVER_HIGH not in by_name:
        return None
    low, high = by_name[COVER_LOW], by_name[COVER_HIGH]
    if "max" not in low or "min" not in high:
        raise RecordError(f"{COVER_LOW} needs a maximum and {COVER_HIGH} a minimum")
    return low, high


def margins(run, low, high):
    """(low end, high end, low margin, high margin) as text, the margins in
    MHz inside the limits: limit minus the low end, high end minus limit."""
    rows = {row.name: row for row in run.rows}
    found = []
    for spec, sign in ((low, -1), (high, 1)):
        row = rows.get(spec["name"])
        if row is None:
            raise RecordError(f"{run.bench} at {run.crossing}: row {spec['name']} not judged")
        if run.failure or verdict(row.status) == "FAILED":
            found.append(None)
            continue
        value, unit = row.figure()
        if unit != spec.get("unit") or unit not in TO_MHZ:
            raise RecordError(f"{run.bench} at {run.crossing}: row {spec['name']} in {unit!r}, "
                              f"limit in {spec.get('unit')!r}")
        limit = spec["min"] if sign > 0 else spec["max"]
        found.append((value, unit, sign * (value - limit) * TO_MHZ[unit]))
    ends = [f"{number(item[0])} {item[1]}" if item else "not measured" for item in found]
    gaps = [f"{item[2]:.0f}" if item else "not measured" for item in found]
    return (*ends, *gaps)


# ----------------------------------------------------------------------------
#  Document
# ----------------------------------------------------------------------------

def corner_order(crossings, plan, labels):
    """Corners of the planned runs, the signoff corners ahead of the crossings."""
    seen = dict.fromkeys(name for label in labels for name in plan[label]["corners"])
    return [name for name in seen if name not in crossings] + [name for name in crossings]


def quasi_static_lines(label, runs, planned, specs, summary):
    """Table of a quasi-static run at each planned corner. A corner without a
    run is written as failed."""
    by_corner = {run.crossing: run for run in runs}
    extra = [run.crossing for run in runs if run.crossing not in planned]
    if extra:
        raise RecordError(f"{label}: runs at {', '.join(extra)}, which are not planned")
    lines = []
    for corner in planned:
        run = by_corner.get(corner)
        if run is None:
            cells = ["no run", "FAILED"] * len(specs)
            summary.append(f"{label} at {corner}: FAILED, no run in the record")
            lines.append(f"| {corner} | " + " | ".join(cells) + " |  | not run |")
            continue
        if run.form != "quasi-static":
            raise RecordError(f"{label} at {corner}: the core's netlist is "
                              f"{run.form or 'without rfmode'}, not the quasi-static form")
        cells = []
        for spec, figure, mark in judged(run, specs):
            cells += [figure, mark]
            if mark != "met" and not run.failure:
                summary.append(f"{label} at {corner}: {spec['name']} {mark} "
                               f"({figure}, limit {limit_text(spec)})")
        if run.failure:
            summary.append(f"{label} at {corner}: FAILED, {reason_text(run.failure)}")
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {netlist_text(run.sources)} | "
                     f"{run.commit} {run.label} {run.crossing} |")
    return lines


def margin_lines(label, runs, planned, low, high):
    by_corner = {run.crossing: run for run in runs}
    lines = []
    for corner in planned:
        run = by_corner.get(corner)
        if run is None:
            lines.append(f"| {corner} | | no run | no run | no run | no run | not run |")
            continue
        cells = margins(run, low, high)
        lines.append(f"| {corner} | {run.form or 'not read'} | " + " | ".join(cells)
                     + f" | {run.commit} {run.label} {run.crossing} |")
    return lines


def render(crossings, runs, corners, limits, about, notes, plan=None, quasi_static=()):
    """The record as Markdown.

    limits holds each configuration with its includes, about a sentence on
    some runs by their folder name, notes the paragraphs on what was not run.
    plan gives the configuration, bench and corners of each folder name, and
    by default every run is planned at the crossings. The runs named in
    quasi_static simulate the core on the kit's quasi-static form and get a
    section of their own, where a planned corner without a run is a failure.
    """
    plan = dict(plan or {})
    for run in runs:
        if run.label not in plan:
            plan[run.label] = {"config": run.config, "bench": run.bench,
                               "corners": list(crossings)}
        elif (plan[run.label]["config"], plan[run.label]["bench"]) != (run.config, run.bench):
            raise RecordError(f"{run.label} at {run.crossing}: not the planned configuration "
                              "and bench")
    missing = [label for label in quasi_static if label not in plan]
    if missing:
        raise RecordError(f"no plan or run of {', '.join(missing)}")

    labels = list(dict.fromkeys(run.label for run in runs if run.label not in quasi_static))
    by_label = {label: [run for run in runs if run.label == label]
                for label in labels + list(quasi_static)}
    specs = {}
    for label in labels + list(quasi_static):
        config = plan[label]["config"]
        if config not in limits:
            raise RecordError(f"{label}: no limits of {config}")
        specs[label] = fed_rows(limits[config], plan[label]["bench"])
        if label in quasi_static and not specs[label]:
            raise RecordError(f"{label}: feeds no row")
    system = [label for label in labels if specs[label]]
    blocks = [label for label in labels if label in BLOCK_FIGURES and not specs[label]]
    other = [label for label in labels if label not in system and label not in blocks]
    if other:
        raise RecordError(f"benches with neither rows nor block figures: {', '.join(other)}")
    for label in labels:
        seen = [run.crossing for run in by_label[label]]
        if sorted(seen) != sorted(plan[label]["corners"]):
            raise RecordError(f"{label}: runs at {', '.join(seen)}, not at every planned corner")
    columns = corner_order(crossings, plan, labels + list(quasi_static))
    unknown = [name for name in columns if name not in corners]
    if unknown:
        raise RecordError(f"corners not defined: {', '.join(unknown)}")
    signoff_corners = [name for name in columns if name not in crossings]

    out = ["# namlc crossings record", "",
           "Generated by `make crossings` (benches/run_crossings.py runs the benches, "
           "benches/crossings_doc.py writes this file), so it is not edited by hand.", "",
           "Each block's shortest bench was run once through `signoff sim` at the crossings of "
           "process, supply, temperature and passives that the specification's ranges allow "
           "and that the signoff corners leave out. The "
           f"configurations {', '.join(sorted(limits))} take the project's cells, benches and "
           "SPICE settings from the project's own and add these corners, so the locked limits "
           "and the configurations of CI are not touched. Rows are judged by signoff itself, "
           "against the limits of the locked files and of the project's configuration. Block "
           "benches feed no row, so a block passes when its bench completes its own checks and "
           "its working flags hold.", ""]

    out += ["## 1 Corners", "", "The corners are defined in the table below.", "",
            "| Corner | Devices | Supply (V) | Temperature (°C) | res | cap | hbt |",
            "|---|---|---:|---:|---|---|---|"]
    for name in columns:
        corner = corners[name]
        out.append(f"| {name} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']:g} | "
                   f"{corner.get('res', '')} | {corner.get('cap', '')} | {corner.get('hbt', '')} |")
    out.append("")
    text = f"The crossings are {', '.join(crossings)}."
    if signoff_corners:
        text += (f" The signoff corners {', '.join(signoff_corners)}, which CI runs on the "
                 "core's RF form, are taken here by the quasi-static runs of section 3.")
    out += [text, ""]

    summary = []
    out += ["## 2 Rows", ""]
    if not system:
        out += ["No bench that feeds a row on the RF form is in the record.", ""]
    for index, label in enumerate(system, 1):
        bench = by_label[label][0].bench
        extra = f" {about[label]}" if label in about else ""
        out += [f"### 2.{index} {label}", "",
                f"The {bench} bench of {by_label[label][0].config} feeds the rows below.{extra} "
                "The run column names the commit, bench and crossing of each figure.", "",
                "| Crossing | Row | Limit | Figure | Verdict | Netlists | Run |",
                "|---|---|---|---|---|---|---|"]
        for run in by_label[label]:
            out += row_lines(run, specs[label])
            if run.failure:
                summary.append(f"{label} at {run.crossing}: FAILED, {reason_text(run.failure)}")
                continue
            for spec, figure, mark in judged(run, specs[label]):
                if mark != "met":
                    summary.append(f"{label} at {run.crossing}: {spec['name']} {mark} "
                                   f"({figure}, limit {limit_text(spec)})")
        out.append("")

    out += ["## 3 Quasi-static form and cover margins", "",
            "The core's varactors, cross-coupled pairs and bank switches carry rfmode=1, the "
            "kit's RF form, which the signoff corners and section 2 simulate. The bands must "
            "also hold on the kit's quasi-static form (rfmode=0). The runs below give signoff "
            "sim the extracted netlist with every rfmode=1 set to 0 "
            "(merged=build/extracted/vco_core_merged_qs.spice) and are judged against the same "
            "rows. A run whose core netlist is not on the quasi-static form is refused, and a "
            "planned corner without a run is written as failed.", ""]
    index = 0
    for label in quasi_static:
        index += 1
        planned = plan[label]["corners"]
        extra = f" {about[label]}" if label in about else ""
        out += [f"### 3.{index} {label}", "",
                f"The {plan[label]['bench']} bench of {plan[label]['config']} gave the rows "
                f"below.{extra} Each figure is the value that signoff judged, with its verdict.",
                "",
                "| Corner | " + " | ".join(f"{spec['name']} {limit_text(spec)} | Verdict"
                                          for spec in specs[label]) + " | Netlists | Run |",
                "|---|" + "---:|---|" * len(specs[label]) + "---|---|"]
        out += quasi_static_lines(label, by_label[label], planned, specs[label], summary)
        out.append("")

    covered = [(label, cover_specs(specs[label])) for label in system + list(quasi_static)]
    covered = [(label, found) for label, found in covered if found]
    if covered:
        index += 1
        out += [f"### 3.{index} Cover margins", "",
                "The margins at each end of the coverage, on both forms, are given below in MHz "
                f"as {COVER_LOW}'s limit less the low end and the high end less "
                f"{COVER_HIGH}'s limit. The project aims at 60 MHz at both ends. The form is "
                "read from the rfmode values of the core netlist that each run simulated.", "",
                "| Corner | Form | Low end | High end | Low margin (MHz) | High margin (MHz) "
                "| Run |",
                "|---|---|---:|---:|---:|---:|---|"]
        for label, (low, high) in covered:
            out += margin_lines(label, by_label[label], plan[label]["corners"], low, high)
        out.append("")

    out += ["## 4 Block benches", ""]
    if not blocks:
        out += ["No block bench is in the record.", ""]
    for index, label in enumerate(blocks, 1):
        names = BLOCK_FIGURES[label]
        extra = f" {about[label]}" if label in about else ""
        out += [f"### 4.{index} {label}", "",
                f"The {label} bench gave the figures below, on the "
                f"{netlist_text(by_label[label][0].sources)} netlists.{extra}", "",
                "| Crossing | Result | " + " | ".join(names) + " | Run |",
                "|---|---|" + "---:|" * len(names) + "---|"]
        for run in by_label[label]:
            result, reason = block_result(run)
            if run.failure:
                numbers = [""] * len(names)
            else:
                numbers = [number(run.figures[name]) for name in names]
            text = result + (f": {cell(reason_text(reason))}" if reason else "")
            out.append(f"| {run.crossing} | {text} | " + " | ".join(numbers)
                       + f" | {run.commit} {run.label} {run.crossing} |")
            if result != "pass":
                summary.append(f"{label} at {run.crossing}: {text}")
        out.append("")

    out += ["## 5 Misses and failures", ""]
    if summary:
        out += ["The runs below missed a row or failed.", ""]
        out += [f"- {cell(line)}" for line in summary]
    else:
        out.append("Every row was met and every block bench passed at every corner.")
    out.append("")

    out += ["## 6 CPU time", "",
            "Each bench's own CPU time with its ngspice runs, in seconds, is given below.", "",
            "| Bench | " + " | ".join(columns) + " |",
            "|---|" + "---:|" * len(columns)]
    for label in labels + list(quasi_static):
        by_corner = {run.crossing: run for run in by_label[label]}
        texts = []
        for name in columns:
            run = by_corner.get(name)
            if name not in plan[label]["corners"]:
                texts.append("")
            elif run is None:
                texts.append("no run")
            elif run.failure:
                texts.append("failed")
            else:
                texts.append(f"{run.cpu_s:.0f}")
        out.append(f"| {label} | " + " | ".join(texts) + " |")
    out.append("")

    out += ["## 7 Not run", ""] + [paragraph + "\n" for paragraph in notes]
    return "\n".join(out).rstrip() + "\n"
