# ============================================================================
#  test_datasheet.py  datasheet fragments from a signoff run
# ============================================================================

import shutil

import pytest

from namlc import datasheet

CORNERS = ["tt", "ss_hot", "ff_cold"]
SIGNOFF_CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
ROWS = [
    {"name": "band_cover_low", "figure": "vco_bands.cover_low_ghz", "max": 7.32, "unit": "GHz",
     "about": "Lowest frequency", "specification": True},
    {"name": "band_overlap", "figure": "vco_bands.overlap_min_pct", "min": 25, "unit": "%",
     "about": "Smallest overlap", "specification": True},
    {"name": "ref_spur", "figure": "pump.ref_spur_dbc", "max": -42, "unit": "dBc",
     "about": "Reference spur", "specification": True},
    {"name": "flow_route_violations", "figure": "flow.route_violations", "max": 0,
     "about": "Violations", "specification": True},
]


@pytest.fixture
def run(cases):
    return datasheet.Run(cases / "datasheet_run", "abc1234")


def cells(run, name):
    for line in datasheet.spec_rows(run, "namlc", ROWS, CORNERS):
        if line[0].startswith(f"``{name}``"):
            return line
    raise AssertionError(f"no row {name}")


def test_row_values_land_in_their_corners(run):
    line = cells(run, "band_cover_low")
    assert line[1] == "\u2264 7.32"
    assert line[2:5] == ["7.100", "7.200", "7.300"]
    assert line[5] == "met"
    assert line[7] == "``vco_bands.cover_low_ghz``"


def test_worst_sample_against_the_limit(run):
    # worst first at tt and ff_cold, last at ss_hot
    assert cells(run, "ref_spur")[2:5] == ["\u221291.20", "\u221292.40", "\u221293.60"]
    assert cells(run, "band_overlap")[2:5] == ["60.50", "40.50", "50.50"]


def test_pending_row_without_values(run):
    line = cells(run, "flow_route_violations")
    assert line[2:5] == ["", "", ""]
    assert line[5] == "not run, pending"


def test_missing_row_raises(run):
    row = dict(ROWS[0], name="band_cover_high", figure="vco_bands.cover_high_ghz")
    with pytest.raises(datasheet.MissingFigure):
        datasheet.spec_rows(run, "namlc", [row], CORNERS)


def test_missing_figure_raises(run):
    assert run.figure("vco_bands", "trip_hi_v", "tt") == 0.825
    with pytest.raises(datasheet.MissingFigure):
        run.figure("vco_bands", "cover_high_ghz", "tt")


def test_band_gain_falls_with_vctrl(run):
    # 7.9 GHz at 0.375 V to 7.6 GHz at 0.825 V
    assert run.figure("vco_bands", "band0_vlo_ghz", "tt") == 7.9
    assert datasheet.band_gain(run, 0, "tt") == pytest.approx(-0.3e9 / 0.45)
    with pytest.raises(datasheet.MissingFigure):
        datasheet.band_gain(run, 1, "tt")


def test_missing_log_raises(run):
    with pytest.raises(FileNotFoundError):
        run.figure("vco_bands", "cover_low_ghz", "ss_hot")


def test_missing_report_raises(cases, tmp_path):
    shutil.copytree(cases / "datasheet_run", tmp_path / "run")
    (tmp_path / "run" / "vco_core" / "report.json").unlink()
    with pytest.raises(FileNotFoundError):
        datasheet.Run(tmp_path / "run", "abc1234")


@pytest.mark.parametrize("name", ["datasheet_values_garbled.csv", "datasheet_values_nan.csv",
                                  "datasheet_values_twice.csv", "datasheet_values_no_where.csv"])
def test_bad_values_raise(cases, name):
    with pytest.raises(ValueError):
        datasheet.read_values(cases / name)


@pytest.mark.parametrize("name", ["datasheet_log_garbled.log", "datasheet_log_twice.log"])
def test_bad_log_raises(cases, name):
    with pytest.raises(ValueError):
        datasheet.read_figures(cases / name)


def test_band_figures_all_or_none(run):
    assert datasheet.band_loop_figures(run, ["tt"]) is None
    # band 7 has its bandwidth and no margin at ss_hot
    with pytest.raises(datasheet.MissingFigure):
        datasheet.band_loop_figures(run, ["tt", "ss_hot"])


def test_band_figures_land_on_their_band(cases, tmp_path):
    shutil.copytree(cases / "datasheet_run", tmp_path / "run")
    log = tmp_path / "run" / "namlc" / "spec" / "model" / "ss_hot" / "command.log"
    log.write_text(log.read_text() + "band7_phase_margin_min_deg = 55.0\n")
    figures = datasheet.band_loop_figures(datasheet.Run(tmp_path / "run", "abc1234"), ["ss_hot"])
    assert figures[("ss_hot", "band6_phase_margin_min_deg")] == pytest.approx(66.5)
    assert figures[("ss_hot", "band7_phase_margin_min_deg")] == pytest.approx(55.0)
    assert figures[("ss_hot", "band2_bandwidth_min_mhz")] == pytest.approx(2.2)
    assert figures[("ss_hot", "band2_bandwidth_max_mhz")] == pytest.approx(3.2)


def test_lock_span_of_a_band_that_never_locks(cases, tmp_path):
    shutil.copytree(cases / "datasheet_run", tmp_path / "run")
    log = tmp_path / "run" / "namlc" / "spec" / "model" / "ss_hot" / "command.log"
    text = log.read_text()
    run = datasheet.Run(tmp_path / "run", "abc1234")
    assert datasheet.lock_span(run, 7, "ss_hot") == "0.470 to 0.870"
    assert datasheet.lock_span(run, 0, "ss_hot") == "0.400 to 0.800"

    log.write_text(text.replace("band0_lock_lo_v = 0.40\n", "").replace("band0_lock_hi_v = 0.80\n", ""))
    run = datasheet.Run(tmp_path / "run", "abc1234")
    assert datasheet.lock_span(run, 0, "ss_hot") == "\u2013"
    assert datasheet.band_jitter(run, 0, "ss_hot") == "\u2013"
    # a band with a span must have its jitter
    with pytest.raises(datasheet.MissingFigure):
        datasheet.band_jitter(run, 7, "ss_hot")

    # one end without the other is a garbled run
    log.write_text(text.replace("band0_lock_hi_v = 0.80\n", ""))
    run = datasheet.Run(tmp_path / "run", "abc1234")
    with pytest.raises(datasheet.MissingFigure):
        datasheet.lock_span(run, 0, "ss_hot")


def test_commit_is_demanded_outside_a_clone(cases, tmp_path):
    shutil.copytree(cases / "datasheet_run", tmp_path / "run")
    with pytest.raises(ValueError, match="COMMIT"):
        datasheet.run_commit(tmp_path / "run")
    assert datasheet.run_commit(tmp_path / "run", "abc1234") == "abc1234"


def test_pending_list(cases):
    assert datasheet.read_pending(cases / "datasheet_pending") == [
        ("rows whose bench is not built yet", "namlc:spec:flow_route_violations",
         "the flow is not built yet"),
        ("the tool", "rppd_body_extraction", "tool: the extraction leaves each rppd body floating"),
    ]
    with pytest.raises(ValueError):
        datasheet.read_pending(cases / "datasheet_pending_no_reason")


def test_faults_and_core(run):
    lines = datasheet.faults(run)
    assert any("caught by spec:bandwidth_high" in line for line in lines)
    assert any("caught by lvs:vco_core" in line for line in lines)
    assert any("caught by spec:pump_mismatch" in line for line in lines)
    drawn = datasheet.core(run)
    area = drawn.index("   * - Area (µm²)")
    assert drawn[area + 1:area + 3] == ["     - 9000", "     - 2400"]


def with_fault(run, name, text):
    items = run.reports["namlc"]["checks"]["faults"]["items"]
    items.append({"name": name, "status": "pass", "text": text})
    return run


def test_release_fault_takes_the_slip_of_its_patch(run):
    run = with_fault(run, "r1_tenfold_model", "caught by spec:bandwidth_high: 7.7 MHz (at most 4.5)")
    lines = datasheet.faults(run)
    model = lines.index("   * - ``r1_tenfold_model``")
    short = lines.index("   * - ``r1_tenfold``")
    assert lines[model + 2] == lines[short + 2]
    assert "ten times too large" in lines[model + 2]
    assert "caught by spec:bandwidth_high" in lines[model + 3]


def test_fault_without_a_patch_in_the_configuration_fails(run):
    with pytest.raises(ValueError):
        datasheet.faults(with_fault(run, "no_such_fault", "caught by spec:icp_r1"))


def test_number_format():
    assert datasheet.number(7.83) == "7.830"
    assert datasheet.number(-91.8296) == "\u221291.83"
    assert datasheet.number(116.0) == "116"
    assert datasheet.number(7725.46, 3) == "7725"


def with_flow(cases, tmp_path, log):
    shutil.copytree(cases / "datasheet_run", tmp_path / "run")
    folder = tmp_path / "run" / "namlc" / "spec" / "flow" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(cases / log, folder / "command.log")
    return datasheet.Run(tmp_path / "run", "abc1234")


def test_flow_power(run, cases, tmp_path):
    assert datasheet.flow_power(run) is None
    assert datasheet.flow_power(with_flow(cases, tmp_path, "datasheet_flow_good.log")) == 0.84


@pytest.mark.parametrize("log, failure", [("datasheet_flow_garbled.log", ValueError),
                                          ("datasheet_flow_no_power.log", datasheet.MissingFigure)])
def test_flow_power_present_but_bad(cases, tmp_path, log, failure):
    with pytest.raises(failure):
        datasheet.flow_power(with_flow(cases, tmp_path, log))


def test_instances(cases):
    assert datasheet.instances(cases / "datasheet_top.sp") == {"inv": 2, "div": 1}


def test_source_table_follows_the_configuration():
    _, benches, cells, corners = datasheet.read_config("namlc")
    datasheet.check_sources(benches, cells)
    assert corners == SIGNOFF_CORNERS

    moved = dict(benches, pump=dict(benches["pump"], cell=["pfd", "chargepump"]))
    with pytest.raises(ValueError):
        datasheet.check_sources(moved, cells)
    undrawn = [cell for cell in cells if cell["name"] != "chargepump"]
    with pytest.raises(ValueError):
        datasheet.check_sources(benches, undrawn)
    with pytest.raises(ValueError):
        datasheet.check_sources(benches, [])
    with pytest.raises(ValueError):
        datasheet.check_sources(dict(benches, sweep={"name": "sweep"}), cells)


def test_results_table_replaces_only_between_markers():
    readme = (f"# top\n\n{datasheet.README_START}\nold table\n{datasheet.README_END}\n"
              "after\n")
    text = datasheet.replace_results(readme, "| new |\n")
    assert text == (f"# top\n\n{datasheet.README_START}\n| new |\n{datasheet.README_END}\n"
                    "after\n")


@pytest.mark.parametrize("readme", [
    "no markers at all\n",
    f"{datasheet.README_START}\nonly the start\n",
    f"{datasheet.README_END}\nend first\n{datasheet.README_START}\n",
    f"{datasheet.README_START}\n{datasheet.README_START}\n{datasheet.README_END}\n",
])
def test_results_table_needs_both_markers_in_order(readme):
    with pytest.raises(ValueError):
        datasheet.replace_results(readme, "| new |\n")


def test_results_table_keeps_corner_columns(run):
    text = datasheet.results_markdown(run, [("namlc", ROWS[:1], CORNERS)])
    line = [row for row in text.splitlines() if row.startswith("| `band_cover_low`")][0]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[1:5] == ["\u2264 7.32", "7.100", "7.200", "7.300"]
    assert cells[5] == "met"


def test_flow_fragment_absent_says_so(run):
    assert not run.has_bench("flow")
    assert "no flow bench" in datasheet.flow(run)[0]


def test_flow_fragment_reads_both_corners(cases, tmp_path):
    shutil.copytree(cases / "datasheet_run", tmp_path / "run")
    folder = tmp_path / "run" / "namlc" / "spec" / "flow" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(
        "setup_slack_slow_ns = 1.5\nsetup_slack_fast_ns = 1.8\nhold_slack_slow_ns = 0.25\n"
        "hold_slack_fast_ns = 0.10\nsetup_slack_ns = 1.5\nhold_slack_ns = 0.10\n"
        "route_violations = 0\ncells = 1040\narea_um2 = 18190.0\npower_mw = 1.52\n")
    text = "\n".join(datasheet.flow(datasheet.Run(tmp_path / "run", "abc1234")))
    assert "1.500 / 1.800" in text
    assert "0.2500 / 0.1000" in text
    (folder / "command.log").write_text("setup_slack_slow_ns = 1.5\n")
    with pytest.raises(datasheet.MissingFigure):
        datasheet.flow(datasheet.Run(tmp_path / "run", "abc1234"))


def test_summary_names_a_release_run(run):
    for report in run.reports.values():
        report["release"] = True
    assert "signoff run --release" in datasheet.summary(run, CORNERS)[0]
    run.reports["vco_core"]["release"] = False
    with pytest.raises(ValueError):
        datasheet.summary(run, CORNERS)
