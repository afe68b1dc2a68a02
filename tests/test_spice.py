# ============================================================================
#  test_spice.py  ngspice runner and its log check
# ============================================================================

import pytest

from namlc import spice

RC_DECK = """runner test, rc step
v1 a 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 a b 1k
c1 b 0 1p
.tran 10p 10n
.control
run
wrdata rc.txt v(b)
.endc
.end
"""


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# ----------------------------------------------------------------------------
#  Log check
# ----------------------------------------------------------------------------

def test_log_failures_finds_each_mark():
    text = "\n".join([
        "Note: Starting dynamic gmin stepping",
        "Error: measure  tx  when(WHEN) : out of interval",
        " .meas tran tx when v(a)=2 rise=1 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
        "run simulation(s) aborted",
        "fatal: something",
        "wrdata: no such vector v(x)",
    ])
    assert len(spice.log_failures(text)) == 6


def test_log_failures_passes_a_clean_log():
    text = "Note: Starting dynamic gmin stepping\nWarning: singular matrix: check node x\n"
    assert spice.log_failures(text) == []


def test_allowed_pattern_excuses_only_its_line():
    text = "Error: measure  tx  when(WHEN) : out of interval\nError: measure ty failed\n"
    assert spice.log_failures(text, allowed=[r"measure  tx "]) == ["Error: measure ty failed"]


def test_check_run_fails_on_exit_code_and_missing_data(tmp_path):
    with pytest.raises(spice.SimulationError, match="exit code 1"):
        spice.check_run("x", 1, "", [])
    with pytest.raises(spice.SimulationError, match="no data"):
        spice.check_run("x", 0, "", [str(tmp_path / "missing.txt")])


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def test_rc_step_has_its_time_constant(folder):
    result = spice.run("rc", RC_DECK, ["rc.txt"])
    time, vectors = result.data[0]
    value = vectors[0][abs(time - 2e-9).argmin()]
    # one time constant after the edge: 1 - 1/e
    assert value == pytest.approx(0.632, abs=0.01)
    assert result.cpu_s > 0


def test_failed_measure_fails_the_run(folder):
    deck = RC_DECK.replace("run\n", "run\nmeas tran tx when v(b)=2 rise=1\n")
    with pytest.raises(spice.SimulationError, match="measure"):
        spice.run("bad", deck, ["rc.txt"])


def test_garbled_deck_fails(folder):
    with pytest.raises(spice.SimulationError):
        spice.run("garbled", "title\nq1 a b\n.tran 1n 2n\n.control\nrun\nwrdata g.txt v(a)\n.endc\n.end\n",
                  ["g.txt"])


def test_run_all_keeps_every_result_and_stops_on_failure(folder):
    jobs = [spice.Job(f"rc{index}", RC_DECK.replace("rc.txt", f"rc{index}.txt"),
                      (f"rc{index}.txt",)) for index in range(3)]
    results = spice.run_all(jobs, workers=2)
    assert sorted(results) == ["rc0", "rc1", "rc2"]
    jobs.append(spice.Job("broken", "title\n.end\n", ("none.txt",)))
    with pytest.raises(spice.SimulationError, match="broken"):
        spice.run_all(jobs, workers=2)


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_DIR"):
        spice.run("rc", RC_DECK, ["rc.txt"])


def test_report_prints_figures_then_cpu(capsys):
    spice.report({"gain_ua": 86.17, "count": 0})
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "gain_ua = 86.17"
    assert lines[1] == "count = 0"
    assert lines[2].startswith("cpu_s = ")


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_report_refuses_a_figure_that_is_not_finite(capsys, bad):
    with pytest.raises(ValueError, match="late_ps"):
        spice.report({"early_ps": 1.0, "late_ps": bad})
    assert capsys.readouterr().out == ""


FILTER = """* two subcircuits that both hold an xr1
.subckt bias a b vss
xr1  a b vss rppd w=1u l=23.08u b=0
.ends bias
.subckt loopfilter cp_out vctrl vmid hold holdb vdd vss
xr1  cp_out c1    vss rppd w=1u l=19.0u b=0
xc1a c1 vss cap_cmim w=61.9u l=61.9u
XR3  cp_out vctrl vss rppd w=1u l=7.51u b=0
.ends loopfilter
"""


def test_subcircuit_device_reads_the_instance_of_its_own_block():
    assert spice.subcircuit_device(FILTER, "loopfilter", "xr1", "rppd") == "rppd w=1u l=19.0u b=0"
    assert spice.subcircuit_device(FILTER, "bias", "xr1", "rppd") == "rppd w=1u l=23.08u b=0"
    assert spice.subcircuit_device(FILTER, "loopfilter", "xr3", "rppd") == "rppd w=1u l=7.51u b=0"


@pytest.mark.parametrize("text, name, model", [
    (FILTER, "xr9", "rppd"),                                   # missing
    (FILTER, "xc1a", "rppd"),                                  # another model
    (FILTER.replace(".ends loopfilter", "xr1 a b vss rppd w=1u l=1u\n.ends loopfilter"),
     "xr1", "rppd"),                                           # twice
    (FILTER.replace(".subckt loopfilter", ".subckt filter"), "xr1", "rppd"),  # no block
    (FILTER.replace("xr1  cp_out c1    vss rppd w=1u l=19.0u b=0", "xr1 cp_out"),
     "xr1", "rppd"),                                           # garbled
])
def test_subcircuit_device_refuses_a_missing_or_ambiguous_instance(text, name, model):
    with pytest.raises(ValueError):
        spice.subcircuit_device(text, "loopfilter", name, model)


PUMP = """
.subckt chargepump up upb dn dnb cp_out vdd vss
xm76 cn    vcn   mn   vss sg13_lv_nmos w=30u  l=0.5u ng=6
xm74 cp_out dn   cn   vss sg13_lv_nmos w=4u   l=0.13u ng=4
xm86 cpn   vcp   mp   vdd sg13_lv_pmos w=72u  l=0.5u ng=12
.ends chargepump
.subckt other a b
xm76 cn    vcn   mn   vss sg13_lv_nmos w=1u  l=1u
.ends other
"""

EXTRACTED_PUMP = """
.subckt chargepump up upb dn dnb cp_out vdd vss
X20 mn vcn cn vss sg13_lv_nmos l=0.5u w=5u m=6
X92 cn dn cp_out vss sg13_lv_nmos l=0.13u w=1u m=4
X31 cpn vcp mp vdd sg13_lv_pmos l=0.5u w=6u m=12
.ends chargepump
"""


def test_subcircuit_instance_found_by_its_nets():
    assert spice.subcircuit_instance(PUMP, "chargepump", ("cn", "vcn", "mn"), "sg13_lv_nmos") == "xm76"
    assert spice.subcircuit_instance(PUMP, "chargepump", ("cpn", "vcp", "mp"), "sg13_lv_pmos") == "xm86"
    assert spice.subcircuit_instance(PUMP, "chargepump", ("cp_out", "dn", "cn"), "sg13_lv_nmos") == "xm74"
    # drain and source written the other way round
    assert spice.subcircuit_instance(EXTRACTED_PUMP, "chargepump", ("cn", "vcn", "mn"), "sg13_lv_nmos") == "X20"
    assert spice.subcircuit_instance(EXTRACTED_PUMP, "chargepump", ("cpn", "vcp", "mp"), "sg13_lv_pmos") == "X31"


@pytest.mark.parametrize("text, nets, model", [
    (PUMP, ("cn", "vcn", "mp"), "sg13_lv_nmos"),                         # no such nets
    (PUMP, ("cn", "vcn", "mn"), "sg13_lv_pmos"),                         # another model
    (PUMP.replace("xm74 cp_out dn", "xm74 mn vcn"), ("cn", "vcn", "mn"), "sg13_lv_nmos"),  # twice
    (PUMP.replace(".subckt chargepump", ".subckt pump"), ("cn", "vcn", "mn"), "sg13_lv_nmos"),  # no block
    (PUMP.replace("xm76 cn    vcn   mn   vss sg13_lv_nmos", "xm76 cn vcn"), ("cn", "vcn", "mn"),
     "sg13_lv_nmos"),                                                    # garbled
])
def test_subcircuit_instance_refuses_a_missing_or_ambiguous_instance(text, nets, model):
    with pytest.raises(ValueError):
        spice.subcircuit_instance(text, "chargepump", nets, model)
