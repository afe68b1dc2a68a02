# ============================================================================
#  test_crossings.py  record of the benches at the crossings
# ============================================================================

import importlib.util
import json
import pathlib
import shutil

import pytest

from namlc import crossings

BANDS_ROWS = [
    {"name": "band_cover_low", "figure": "vco_bands.cover_low_ghz", "max": 7.32, "unit": "GHz"},
    {"name": "band_cover_high", "figure": "vco_bands.cover_high_ghz", "min": 7.68, "unit": "GHz"},
    {"name": "band_overlap", "figure": "vco_bands.overlap_min_pct", "min": 25, "unit": "%"},
    {"name": "band_reserve", "figure": "vco_bands.reserve_mhz", "min": 0, "unit": "MHz"},
]
LIMITS = {"benches/crossings.toml": {"spec": BANDS_ROWS}}
CORNERS = {"ss_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs",
                       "hbt": "wcs"},
           "ff_hot": {"process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs",
                      "hbt": "bcs"}}


@pytest.fixture
def case(cases):
    return cases / "crossings"


def make_run(root, case, crossing, bench, stem, status, csv=None, log=None,
             netlists=("vco_core.spice", "bias.schematic.spice"), label=None,
             config="benches/crossings.toml", core="* netlist\n"):
    """A run folder as signoff sim leaves it, and its entry in the runner's record."""
    label = label or bench
    folder = root / crossing / label
    for name in netlists:
        (folder / "netlists").mkdir(parents=True, exist_ok=True)
        (folder / "netlists" / name).write_text(core if name.startswith("vco_core") else "* netlist\n")
    if log:
        logs = folder / "spec" / bench / crossing
        logs.mkdir(parents=True)
        shutil.copy(case / log, logs / "command.log")
    if csv:
        (folder / "spec").mkdir(parents=True, exist_ok=True)
        shutil.copy(case / csv, folder / "spec" / "values.csv")
    stdout = root / crossing / f"{label}.stdout"
    text = (case / stem).read_text().replace("ss_cold", crossing)
    stdout.write_text(text)
    return {"crossing": crossing, "bench": bench, "label": label, "config": config,
            "commit": "abc1234", "date": "2026-12-21", "command": "signoff sim", "status": status,
            "folder": str(folder), "stdout": str(stdout), "wall_s": 1.0}


# ----------------------------------------------------------------------------
#  signoff's printout
# ----------------------------------------------------------------------------

def test_headline_of_a_run_and_of_a_sample(case):
    text = (case / "bands_missed.stdout").read_text()
    assert crossings.headlines(text, "vco_bands", "ss_cold")[0].startswith("cover_low_ghz=7.1555")
    text = (case / "pump_samples.stdout").read_text()
    found = crossings.headlines(text, "pump", "ss_cold")
    assert [line.split(",")[0] for line in found] == ["static_phase_error_ps=12.5..25.25(sigma 9.02)"]
    assert crossings.failure(found) == ""


def test_headline_of_another_crossing_is_not_taken(case):
    text = (case / "bands_missed.stdout").read_text()
    with pytest.raises(crossings.RecordError):
        crossings.headlines(text, "vco_bands", "ff_hot")
    with pytest.raises(crossings.RecordError):
        crossings.headlines("", "vco_bands", "ss_cold")


def test_failed_samples_are_one_failure(case):
    text = (case / "pump_failed.stdout").read_text()
    reason = crossings.failure(crossings.headlines(text, "pump", "ss_cold"))
    assert reason.startswith("1 of 2 runs failed") and "Timestep too small" in reason
    assert {crossings.verdict(row.status) for row in crossings.rows(text)} == {"FAILED"}


def test_failure_is_the_line_without_figures(case):
    assert crossings.failure(["a=1, b=2"]) == ""
    text = (case / "bands_failed.stdout").read_text()
    reason = crossings.failure(crossings.headlines(text, "vco_bands", "ss_cold"))
    assert "timestep too small" in reason
    assert crossings.failure(["a=1", "the command of bench x exited with 1"]).startswith("the command")


def test_rows_and_their_verdicts(case):
    found = crossings.rows((case / "bands_missed.stdout").read_text())
    assert [row.name for row in found] == ["band_cover_low", "band_cover_high", "band_overlap",
                                           "band_reserve"]
    assert [crossings.verdict(row.status) for row in found] == ["met", "met", "MISSED", "met"]
    failed = crossings.rows((case / "bands_failed.stdout").read_text())
    assert {crossings.verdict(row.status) for row in failed} == {"FAILED"}


def test_row_figure_is_the_judged_value(case):
    found = crossings.rows((case / "pump_samples.stdout").read_text())
    assert found[0].figure() == (-55.1, "dBc")
    assert found[1].figure() == (25.25, "ps")
    unitless = crossings.Row("output_pulse", "missed on the schematic", "0.7955 (at least 0.8) at ss_bcs")
    assert unitless.figure() == (0.7955, "")


@pytest.mark.parametrize("detail", ["", "fast ps (at most 40) at ss_cold", "nan ps (at most 40) at ss_cold",
                                    "12 ps at ss_cold"])
def test_row_without_a_figure_fails(detail):
    with pytest.raises(crossings.RecordError):
        crossings.Row("static_phase_error", "met on the schematic", detail).figure()


@pytest.mark.parametrize("stem", ["row_unknown_status.stdout", "row_garbled.stdout"])
def test_unread_row_line_fails(case, stem):
    with pytest.raises(crossings.RecordError):
        crossings.rows((case / stem).read_text())


# ----------------------------------------------------------------------------
#  Run folder
# ----------------------------------------------------------------------------

def test_figures_of_a_log(case):
    found = crossings.figures((case / "bands_missed.log").read_text())
    assert found["cover_low_ghz"] == 7.15545
    assert found["overlap_min_pct"] == 20.5
    assert found["cpu_s"] == 177.5


@pytest.mark.parametrize("stem", ["figures_garbled.log", "figures_twice.log", "figures_nan.log"])
def test_garbled_figures_fail(case, stem):
    with pytest.raises(crossings.RecordError):
        crossings.figures((case / stem).read_text())


def test_no_figures_fail():
    with pytest.raises(crossings.RecordError):
        crossings.figures("note: nothing printed\n")


def test_values_of_the_rows(case):
    found = crossings.values(case / "bands_missed.csv")
    assert found["band_cover_high"] == (8.02082, "GHz", "schematic")
    assert found["band_overlap"][0] == 20.5


@pytest.mark.parametrize("stem", ["values_header.csv", "values_ragged.csv", "values_word.csv",
                                  "absent.csv"])
def test_garbled_or_missing_values_fail(case, stem):
    with pytest.raises(crossings.RecordError):
        crossings.values(case / stem)


def test_sources_tell_extracted_from_schematic(tmp_path):
    (tmp_path / "vco_core.spice").write_text("")
    (tmp_path / "bias.schematic.spice").write_text("")
    assert crossings.sources(tmp_path) == {"vco_core": "extracted", "bias": "schematic"}
    assert crossings.netlist_text({"bias": "schematic"}) == "schematic"
    assert crossings.netlist_text(crossings.sources(tmp_path)) == "extracted vco_core, schematic of the rest"
    assert crossings.netlist_text({"vco_core": "extracted"}) == "extracted vco_core"
    with pytest.raises(crossings.RecordError):
        crossings.sources(tmp_path / "none")


def test_run_with_a_missed_row(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_missed.stdout", 1,
                     "bands_missed.csv", "bands_missed.log")
    run = crossings.read_run(entry)
    assert run.failure == ""
    assert run.cpu_s == 177.5
    assert run.figures["cover_high_ghz"] == 8.02082
    lines = crossings.row_lines(run, BANDS_ROWS)
    assert "| band_overlap | ≥ 25 % | 20.5 % | MISSED |" in lines[2]
    assert "| band_cover_low | ≤ 7.32 GHz | 7.155 GHz | met |" in lines[0]
    assert lines[0].endswith("| extracted vco_core, schematic of the rest | abc1234 vco_bands ss_cold |")


def test_failed_run_is_written_as_failed(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_failed.stdout", 1)
    run = crossings.read_run(entry)
    assert "timestep too small" in run.failure
    lines = crossings.row_lines(run, BANDS_ROWS)
    assert all("| not measured | FAILED |" in line for line in lines)
    assert crossings.reason_text(run.failure) == ("the command of bench vco_bands exited with 1: "
                                                  "band3_vlo: timestep too small")


def test_failed_run_that_signoff_passed_fails(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_failed.stdout", 0)
    with pytest.raises(crossings.RecordError):
        crossings.read_run(entry)


def test_run_without_its_log_or_printout_fails(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_missed.stdout", 1,
                     "bands_missed.csv")
    with pytest.raises(crossings.RecordError):
        crossings.read_run(entry)
    entry = make_run(tmp_path, case, "ff_hot", "vco_bands", "bands_missed.stdout", 1,
                     "bands_missed.csv", "bands_missed.log")
    (tmp_path / "ff_hot" / "vco_bands.stdout").unlink()
    with pytest.raises(crossings.RecordError):
        crossings.read_run(entry)


def test_values_table_without_a_judged_row_fails(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_missed.stdout", 1,
                     "values_short.csv", "bands_missed.log")
    with pytest.raises(crossings.RecordError):
        crossings.read_run(entry)


def test_row_not_judged_fails(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_missed.stdout", 1,
                     "bands_missed.csv", "bands_missed.log")
    run = crossings.read_run(entry)
    extra = {"name": "band_extra", "figure": "vco_bands.extra", "min": 1}
    with pytest.raises(crossings.RecordError):
        crossings.row_lines(run, BANDS_ROWS + [extra])


@pytest.mark.parametrize("text", ["", "{", '{"crossings": ["ss_cold"]}',
                                  '{"crossings": ["ss_cold"], "runs": []}'])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "runs.json"
    path.write_text(text)
    with pytest.raises(crossings.RecordError):
        crossings.read_record(path)
    with pytest.raises(crossings.RecordError):
        crossings.read_record(tmp_path / "absent.json")


def test_record_entry_without_status_fails(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_missed.stdout", 1,
                     "bands_missed.csv", "bands_missed.log")
    del entry["status"]
    with pytest.raises(crossings.RecordError):
        crossings.read_run(entry)


# ----------------------------------------------------------------------------
#  Limits and block flags
# ----------------------------------------------------------------------------

def test_limit_text():
    assert crossings.limit_text({"min": 25, "unit": "%"}) == "≥ 25 %"
    assert crossings.limit_text({"max": -42, "unit": "dBc"}) == "≤ -42 dBc"
    assert crossings.limit_text({"max": 1.1, "stretch": True}) == "≤ 1.1 (stretch)"
    with pytest.raises(crossings.RecordError):
        crossings.limit_text({"name": "open"})


def test_configuration_joins_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text('kind = "models"\n[[spec]]\nname = "a"\nfigure = "b.c"\nmin = 1\n')
    (tmp_path / "corners.toml").write_text('[[corner]]\nname = "ss_cold"\n')
    (tmp_path / "top.toml").write_text('include = ["limits.toml", "corners.toml"]\n'
                                       '[[spec]]\nname = "d"\nfigure = "b.e"\nmax = 2\n')
    merged = crossings.configuration(tmp_path / "top.toml")
    assert [spec["name"] for spec in merged["spec"]] == ["a", "d"]
    assert merged["corner"] == [{"name": "ss_cold"}]
    assert merged["kind"] == "models"


def test_flags_down(case):
    found = crossings.figures((case / "divider_down.log").read_text())
    down = crossings.flags_down(found)
    assert any(line.startswith("div1_ok_7g5 = 0") for line in down)
    assert any(line.startswith("powerup_states_ok = 3") for line in down)
    assert not any("div2_ok" in line or "every_cycle" in line for line in down)


def test_block_with_a_flag_down_is_missed(case, tmp_path):
    entry = make_run(tmp_path, case, "ff_hot", "cml_div2", "divider_down.stdout", 0,
                     log="divider_down.log", netlists=("cml_div2.schematic.spice",))
    result, reason = crossings.block_result(crossings.read_run(entry))
    assert result == "MISSED"
    assert "div1_ok_7g5" in reason


def test_block_without_its_figures_fails(case, tmp_path):
    entry = make_run(tmp_path, case, "ff_hot", "cml_div2", "divider_down.stdout", 0,
                     log="bands_missed.log", netlists=("cml_div2.schematic.spice",))
    with pytest.raises(crossings.RecordError):
        crossings.block_result(crossings.read_run(entry))


# ----------------------------------------------------------------------------
#  Rendering
# ----------------------------------------------------------------------------

def test_render_lists_misses_and_failures(case, tmp_path):
    entries = [make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_missed.stdout", 1,
                        "bands_missed.csv", "bands_missed.log"),
               make_run(tmp_path, case, "ff_hot", "vco_bands", "bands_failed.stdout", 1),
               make_run(tmp_path, case, "ss_cold", "cml_div2", "divider_down.stdout", 0,
                        log="divider_down.log", netlists=("cml_div2.schematic.spice",))]
    failed = make_run(tmp_path, case, "ff_hot", "cml_div2", "bands_failed.stdout", 1)
    text = (case / "bands_failed.stdout").read_text().replace("vco_bands", "cml_div2")
    (tmp_path / "ff_hot" / "cml_div2.stdout").write_text(text.replace("ss_cold", "ff_hot"))
    entries.append(failed)
    record = tmp_path / "runs.json"
    record.write_text(json.dumps({"crossings": ["ss_cold", "ff_hot"], "runs": entries}))

    names, runs, plan = crossings.read_record(record)
    assert plan == {}
    text = crossings.render(names, runs, CORNERS, LIMITS, {"cml_div2": "Note."}, ["Nothing else."],
                            plan)
    summary = text.split("## 5 Misses and failures")[1].split("## 6")[0]
    assert "vco_bands at ss_cold: band_overlap MISSED" in summary
    assert "vco_bands at ff_hot: FAILED, the command of bench vco_bands exited with 1" in summary
    assert "cml_div2 at ss_cold: MISSED" in summary
    assert "cml_div2 at ff_hot: FAILED" in summary
    assert "| ss_cold | ss | 1.14 | -40 | wcs | wcs | wcs |" in text
    assert "| vco_bands | 178 | failed |" in text


def test_render_without_every_crossing_fails(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_missed.stdout", 1,
                     "bands_missed.csv", "bands_missed.log")
    run = crossings.read_run(entry)
    with pytest.raises(crossings.RecordError):
        crossings.render(["ss_cold", "ff_hot"], [run], CORNERS, LIMITS, {}, [])


def test_samples_add_their_cpu_and_give_the_worst(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "pump", "pump_samples.stdout", 0, "pump_samples.csv")
    for sample in (1, 2):
        folder = tmp_path / "ss_cold" / "pump" / "spec" / "pump" / f"ss_cold_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(case / f"pump_sample_{sample}.log", folder / "command.log")
    run = crossings.read_run(entry)
    assert run.cpu_s == pytest.approx(89.1)
    specs = [{"name": "ref_spur", "figure": "pump.ref_spur_dbc", "max": -42, "unit": "dBc"},
             {"name": "static_phase_error", "figure": "pump.static_phase_error_ps", "max": 40,
              "unit": "ps"}]
    lines = crossings.row_lines(run, specs)
    assert "| -55.1 dBc | met |" in lines[0]
    assert "| 25.25 ps | met |" in lines[1]


# ----------------------------------------------------------------------------
#  Quasi-static form
# ----------------------------------------------------------------------------

QS_CORE = "* vco_core\nX1 vctrl gate_p vctrl vctrl sg13_lv_pmos w=1u l=0.18u rfmode=0 m=240\n"
RF_CORE = QS_CORE.replace("rfmode=0", "rfmode=1")
QS_PLAN = {"vco_bands_qs": {"config": "benches/crossings.toml", "bench": "vco_bands",
                            "corners": ["ss_cold", "ff_hot"]}}


def quasi_static_run(tmp_path, case, crossing, stem, status, csv=None, log=None, core=QS_CORE):
    return make_run(tmp_path, case, crossing, "vco_bands", stem, status, csv, log,
                    label="vco_bands_qs", core=core)


def render_quasi_static(tmp_path, entries, plan=QS_PLAN, crossings_run=("ff_hot",)):
    record = tmp_path / "runs.json"
    record.write_text(json.dumps({"crossings": list(crossings_run), "plan": plan,
                                  "runs": entries}))
    names, runs, found = crossings.read_record(record)
    return crossings.render(names, runs, CORNERS, LIMITS, {}, [], found, ("vco_bands_qs",))


def section(text, title, following):
    return text.split(title)[1].split(following)[0]


def test_form_of_the_core_netlist(tmp_path):
    (tmp_path / "vco_core.spice").write_text(QS_CORE + "* rfmode=1 in a comment\n")
    assert crossings.form(tmp_path) == "quasi-static"
    (tmp_path / "vco_core.spice").write_text(RF_CORE)
    assert crossings.form(tmp_path) == "RF"
    (tmp_path / "vco_core.spice").write_text(QS_CORE + RF_CORE)
    assert crossings.form(tmp_path) == "mixed"
    (tmp_path / "vco_core.spice").write_text("* netlist\n")
    assert crossings.form(tmp_path) == ""
    (tmp_path / "vco_core.spice").unlink()
    (tmp_path / "vco_core.schematic.spice").write_text(RF_CORE)
    assert crossings.form(tmp_path) == "RF"
    assert crossings.form(tmp_path / "none") == ""


def test_quasi_static_rows_met_and_missed(case, tmp_path):
    entries = [quasi_static_run(tmp_path, case, "ss_cold", "bands_missed.stdout", 1,
                                "bands_missed.csv", "bands_missed.log"),
               quasi_static_run(tmp_path, case, "ff_hot", "bands_met.stdout", 0,
                                "bands_met.csv", "bands_met.log")]
    text = render_quasi_static(tmp_path, entries)
    table = section(text, "### 3.1 vco_bands_qs", "### 3.2")
    assert "| Corner | band_cover_low ≤ 7.32 GHz | Verdict | band_cover_high ≥ 7.68 GHz |" in table
    assert ("| ss_cold | 7.155 GHz | met | 8.021 GHz | met | 20.5 % | MISSED | 74.91 MHz | met "
            "| extracted vco_core, schematic of the rest | abc1234 vco_bands_qs ss_cold |") in table
    assert "| ff_hot | 7.155 GHz | met | 8.021 GHz | met | 80.44 % | met | 74.91 MHz | met |" in table
    summary = section(text, "## 5 Misses and failures", "## 6")
    assert "- vco_bands_qs at ss_cold: band_overlap MISSED (20.5 %, limit ≥ 25 %)" in summary
    assert "ff_hot" not in summary and "band_cover" not in summary
    # the quasi-static runs stay out of the rows of section 2
    assert "vco_bands_qs" not in section(text, "## 2 Rows", "## 3")
    assert "| vco_bands_qs | 178 | 178 |" in text


def test_quasi_static_all_met(case, tmp_path):
    entries = [quasi_static_run(tmp_path, case, corner, "bands_met.stdout", 0, "bands_met.csv",
                                "bands_met.log") for corner in ("ss_cold", "ff_hot")]
    text = render_quasi_static(tmp_path, entries)
    assert "Every row was met and every block bench passed at every corner." in text


def test_quasi_static_missing_run_is_a_failure(case, tmp_path):
    entries = [quasi_static_run(tmp_path, case, "ss_cold", "bands_met.stdout", 0,
                                "bands_met.csv", "bands_met.log")]
    text = render_quasi_static(tmp_path, entries)
    table = section(text, "### 3.1 vco_bands_qs", "### 3.2")
    assert ("| ff_hot | no run | FAILED | no run | FAILED | no run | FAILED | no run | FAILED "
            "|  | not run |") in table
    summary = section(text, "## 5 Misses and failures", "## 6")
    assert "- vco_bands_qs at ff_hot: FAILED, no run in the record" in summary
    assert "Every row was met" not in text
    assert "| vco_bands_qs | 178 | no run |" in text


def test_quasi_static_failed_run(case, tmp_path):
    entries = [quasi_static_run(tmp_path, case, "ss_cold", "bands_met.stdout", 0,
                                "bands_met.csv", "bands_met.log"),
               quasi_static_run(tmp_path, case, "ff_hot", "bands_failed.stdout", 1)]
    text = render_quasi_static(tmp_path, entries)
    assert "| ff_hot | not measured | FAILED | not measured | FAILED |" in text
    summary = section(text, "## 5 Misses and failures", "## 6")
    assert "- vco_bands_qs at ff_hot: FAILED, the command of bench vco_bands exited with 1" in summary


@pytest.mark.parametrize("core", [RF_CORE, QS_CORE + RF_CORE, "* netlist\n"])
def test_quasi_static_run_on_another_form_fails(case, tmp_path, core):
    entries = [quasi_static_run(tmp_path, case, "ss_cold", "bands_met.stdout", 0,
                                "bands_met.csv", "bands_met.log", core=core)]
    with pytest.raises(crossings.RecordError, match="not the quasi-static form"):
        render_quasi_static(tmp_path, entries)


def test_quasi_static_neither_planned_nor_run_fails(case, tmp_path):
    entries = [make_run(tmp_path, case, "ff_hot", "vco_bands", "bands_met.stdout", 0,
                        "bands_met.csv", "bands_met.log")]
    with pytest.raises(crossings.RecordError, match="vco_bands_qs"):
        render_quasi_static(tmp_path, entries, plan={})


def test_quasi_static_run_at_an_unplanned_corner_fails(case, tmp_path):
    entries = [quasi_static_run(tmp_path, case, "ss_cold", "bands_met.stdout", 0,
                                "bands_met.csv", "bands_met.log")]
    plan = {"vco_bands_qs": dict(QS_PLAN["vco_bands_qs"], corners=["ff_hot"])}
    with pytest.raises(crossings.RecordError, match="not planned"):
        render_quasi_static(tmp_path, entries, plan=plan)


@pytest.mark.parametrize("plan", [{"vco_bands_qs": {"config": "c", "bench": "b"}},
                                  {"vco_bands_qs": {"config": "c", "bench": "b", "corners": []}},
                                  {"vco_bands_qs": ["tt"]}, ["vco_bands_qs"]])
def test_garbled_plan_fails(case, tmp_path, plan):
    entries = [quasi_static_run(tmp_path, case, "ss_cold", "bands_met.stdout", 0,
                                "bands_met.csv", "bands_met.log")]
    with pytest.raises(crossings.RecordError):
        render_quasi_static(tmp_path, entries, plan=plan)


def test_quasi_static_core_alone(case, tmp_path):
    core_rows = [{"name": "core_overlap", "figure": "vco_bands.overlap_min_pct", "min": 25,
                  "unit": "%"}]
    limits = dict(LIMITS, **{"benches/crossings_core.toml": {"spec": core_rows}})
    plan = {"vco_bands_core_qs": {"config": "benches/crossings_core.toml", "bench": "vco_bands",
                                  "corners": ["ss_cold", "ff_hot"]}}
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "core_met.stdout", 0, "core_met.csv",
                     "core_met.log", netlists=("vco_core.spice",), label="vco_bands_core_qs",
                     config="benches/crossings_core.toml", core=QS_CORE)
    record = tmp_path / "runs.json"
    record.write_text(json.dumps({"crossings": ["ff_hot"], "plan": plan, "runs": [entry]}))
    names, runs, found = crossings.read_record(record)
    text = crossings.render(names, runs, CORNERS, limits, {}, [], found, ("vco_bands_core_qs",))
    table = section(text, "### 3.1 vco_bands_core_qs", "## 4")
    assert "| ss_cold | 72.77 % | met | extracted vco_core | abc1234 vco_bands_core_qs ss_cold |" in table
    assert "| ff_hot | no run | FAILED |  | not run |" in table
    assert "Cover margins" not in text
    assert "- vco_bands_core_qs at ff_hot: FAILED, no run in the record" in text
    assert "| vco_bands_core_qs | 27 | no run |" in text


# ----------------------------------------------------------------------------
#  Cover margins
# ----------------------------------------------------------------------------

def test_margins_inside_the_limits(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_missed.stdout", 1,
                     "bands_missed.csv", "bands_missed.log")
    run = crossings.read_run(entry)
    low, high = crossings.cover_specs(BANDS_ROWS)
    # 7.32 - 7.15545 GHz and 8.02082 - 7.68 GHz
    assert crossings.margins(run, low, high) == ("7.155 GHz", "8.021 GHz", "165", "341")


def test_margin_beyond_a_limit_is_negative(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_met.stdout", 0,
                     "bands_met.csv", "bands_met.log")
    run = crossings.read_run(entry)
    run.rows = [crossings.Row("band_cover_low", "missed on the schematic",
                              "7.38 GHz (at most 7.32) at ss_bcs"),
                crossings.Row("band_cover_high", "met on the schematic",
                              "7.7 GHz (at least 7.68) at ss_bcs")]
    low, high = crossings.cover_specs(BANDS_ROWS)
    assert crossings.margins(run, low, high) == ("7.38 GHz", "7.7 GHz", "-60", "20")
    run.rows[1] = crossings.Row("band_cover_high", "met on the schematic",
                                "7700 MHz (at least 7.68) at ss_bcs")
    with pytest.raises(crossings.RecordError):
        crossings.margins(run, low, high)


def test_margins_of_a_failed_run_are_not_measured(case, tmp_path):
    entry = make_run(tmp_path, case, "ss_cold", "vco_bands", "bands_failed.stdout", 1)
    run = crossings.read_run(entry)
    low, high = crossings.cover_specs(BANDS_ROWS)
    assert crossings.margins(run, low, high) == ("not measured",) * 4


def test_cover_specs():
    assert crossings.cover_specs(BANDS_ROWS[2:]) is None
    low, high = crossings.cover_specs(BANDS_ROWS)
    assert (low["max"], high["min"]) == (7.32, 7.68)
    with pytest.raises(crossings.RecordError):
        crossings.cover_specs([{"name": "band_cover_low", "min": 7.0}, BANDS_ROWS[1]])


def test_margins_of_both_forms(case, tmp_path):
    entries = [make_run(tmp_path, case, "ff_hot", "vco_bands", "bands_missed.stdout", 1,
                        "bands_missed.csv", "bands_missed.log", core=RF_CORE),
               quasi_static_run(tmp_path, case, "ss_cold", "bands_met.stdout", 0,
                                "bands_met.csv", "bands_met.log")]
    text = render_quasi_static(tmp_path, entries)
    table = section(text, "### 3.2 Cover margins", "## 4")
    assert "| ff_hot | RF | 7.155 GHz | 8.021 GHz | 165 | 341 | abc1234 vco_bands ff_hot |" in table
    assert ("| ss_cold | quasi-static | 7.155 GHz | 8.021 GHz | 165 | 341 | "
            "abc1234 vco_bands_qs ss_cold |") in table
    assert "| ff_hot | | no run | no run | no run | no run | not run |" in table
    # signoff corners ahead of the crossings
    assert "| Bench | ss_cold | ff_hot |" in text
    assert "| vco_bands |  | 178 |" in text


# ----------------------------------------------------------------------------
#  Runner's plan and record
# ----------------------------------------------------------------------------

@pytest.fixture
def runner(monkeypatch):
    root = pathlib.Path(__file__).resolve().parent.parent
    monkeypatch.chdir(root)
    spec = importlib.util.spec_from_file_location("run_crossings", root / "benches" / "run_crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "commit", lambda: "abc1234")
    calls = []

    def fake(out, corner, config, bench, label, options, revision, lock):
        calls.append((corner, label, options))
        return {"crossing": corner, "bench": bench, "label": label, "config": config,
                "commit": revision, "status": 0, "options": list(options)}

    monkeypatch.setattr(module, "run", fake)
    module.calls = calls
    return module


def test_plan_of_both_forms(runner):
    plan = runner.plan_of(["ff_hot", "ss_bcs", "ff_wcs"])
    every = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "ss_bcs", "ff_wcs"]
    assert plan["vco_bands"]["corners"] == ["ff_hot", "ss_bcs", "ff_wcs"]
    assert plan["vco_bands_qs"] == {"config": "benches/crossings.toml", "bench": "vco_bands",
                                    "corners": every}
    assert plan["vco_bands_core_qs"] == {"config": "benches/crossings_core.toml",
                                         "bench": "vco_bands", "corners": every}


def test_runner_passes_the_quasi_static_netlist(runner, tmp_path):
    runner.main(tmp_path, ["vco_bands_qs", "vco_bands"], ["tt", "ff_hot"])
    assert sorted(runner.calls) == [
        ("ff_hot", "vco_bands", ()),
        ("ff_hot", "vco_bands_qs", ("-D", "merged=build/extracted/vco_core_merged_qs.spice")),
        ("tt", "vco_bands_qs", ("-D", "merged=build/extracted/vco_core_merged_qs.spice"))]


def test_rerun_replaces_its_entries(runner, tmp_path):
    runner.main(tmp_path, ["vco_bands_qs"], ["tt", "ss_hot"])
    runner.main(tmp_path, ["vco_bands_core_qs"], ["tt"])
    record = json.loads((tmp_path / "runs.json").read_text())
    assert [(entry["label"], entry["crossing"]) for entry in record["runs"]] == [
        ("vco_bands_qs", "tt"), ("vco_bands_qs", "ss_hot"), ("vco_bands_core_qs", "tt")]

    # a rerun at one corner keeps the other corner's entry
    runner.run = lambda out, corner, config, bench, label, options, revision, lock: {
        "crossing": corner, "bench": bench, "label": label, "config": config,
        "commit": "def5678", "status": 1}
    assert runner.main(tmp_path, ["vco_bands_qs"], ["ss_hot"]) == 1
    record = json.loads((tmp_path / "runs.json").read_text())
    assert [(entry["label"], entry["crossing"], entry["commit"]) for entry in record["runs"]] == [
        ("vco_bands_qs", "tt", "abc1234"), ("vco_bands_qs", "ss_hot", "def5678"),
        ("vco_bands_core_qs", "tt", "abc1234")]
    assert record["crossings"] == ["ff_hot", "ss_bcs", "ff_wcs"]
    assert record["plan"]["vco_bands_qs"]["corners"][0] == "tt"


@pytest.mark.parametrize("only, limit", [(["vco_band"], None), (None, ["tt_cold"]),
                                         (["output"], ["tt"])])
def test_runner_refuses_unknown_or_empty_selections(runner, tmp_path, only, limit):
    with pytest.raises(SystemExit):
        runner.main(tmp_path, only, limit)
    assert runner.calls == []
