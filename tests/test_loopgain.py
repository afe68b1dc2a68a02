# ============================================================================
#  test_loopgain.py  pump current and R1 of the loop gain bench
# ============================================================================

import numpy as np
import pytest

from namlc import loopgain, spice

VDD = 1.2


def _table(source_amps=60e-6, sink_amps=50e-6, slope=10e-6):
    """Pump currents falling with the output, each by slope per volt."""
    volts = np.linspace(0, VDD, 49)
    return volts, source_amps - slope * (volts - 0.6), sink_amps - slope * (volts - 0.6)


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def test_product_takes_the_mean_current_at_vmid():
    volts, source, sink = _table()
    figures = loopgain.figures(0.61, VDD, volts, source, sink, 5e3)
    assert figures["icp_source_ua"] == pytest.approx(59.9, rel=1e-9)
    assert figures["icp_sink_ua"] == pytest.approx(49.9, rel=1e-9)
    assert figures["r1_kohm"] == pytest.approx(5.0)
    assert figures["icp_r1_mv"] == pytest.approx(54.9e-6 * 5e3 * 1e3, rel=1e-9)
    assert figures["icp_r1_vdd_pct"] == pytest.approx(100 * 54.9e-6 * 5e3 / VDD, rel=1e-9)
    assert figures["vmid_v"] == 0.61


@pytest.mark.parametrize("source_amps, sink_amps", [(60e-6, 40e-6), (40e-6, 60e-6)])
def test_source_and_sink_keep_their_names_in_either_order(source_amps, sink_amps):
    volts, source, sink = _table(source_amps, sink_amps, slope=0)
    figures = loopgain.figures(0.6, VDD, volts, source, sink, 5e3)
    assert figures["icp_source_ua"] == pytest.approx(source_amps * 1e6)
    assert figures["icp_sink_ua"] == pytest.approx(sink_amps * 1e6)
    assert figures["icp_r1_mv"] == pytest.approx(250.0)


def test_product_follows_r1():
    volts, source, sink = _table()
    once = loopgain.figures(0.6, VDD, volts, source, sink, 5e3)
    tenfold = loopgain.figures(0.6, VDD, volts, source, sink, 50e3)
    assert tenfold["icp_r1_mv"] == pytest.approx(10 * once["icp_r1_mv"])


@pytest.mark.parametrize("vmid", [0.2, 1.0, float("nan")])
def test_vmid_outside_the_middle_of_the_supply_fails(vmid):
    volts, source, sink = _table()
    with pytest.raises(ValueError):
        loopgain.figures(vmid, VDD, volts, source, sink, 5e3)


@pytest.mark.parametrize("r1", [0.0, -5e3, float("nan"), float("inf")])
def test_r1_that_is_not_a_resistance_fails(r1):
    volts, source, sink = _table()
    with pytest.raises(ValueError):
        loopgain.figures(0.6, VDD, volts, source, sink, r1)


def test_garbled_pump_table_fails():
    volts, source, sink = _table()
    with pytest.raises(ValueError):
        loopgain.figures(0.6, VDD, volts, source[:-1], sink, 5e3)
    source = source.copy()
    source[10] = np.nan
    with pytest.raises(ValueError):
        loopgain.figures(0.6, VDD, volts, source, sink, 5e3)


def test_current_of_the_wrong_sign_fails():
    volts, source, sink = _table()
    with pytest.raises(ValueError):
        loopgain.figures(0.6, VDD, volts, source, -sink, 5e3)


# ----------------------------------------------------------------------------
#  Filter deck in ngspice, on ideal stand-ins
# ----------------------------------------------------------------------------

def _run_filter(tmp_path, monkeypatch, cases, netlist):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = loopgain.filter_deck(cases / "loop_gain_header.sp", cases / netlist, VDD)
    result = spice.run("filter", text, ["filter_op.txt", "filter_ac.txt"])
    return loopgain.read_filter(result)


@pytest.mark.parametrize("netlist, r1", [("loop_gain_netlist.sp", 4.7e3),
                                         ("loop_gain_netlist_r1_tenfold.sp", 47e3)])
def test_filter_deck_reads_r1_in_place(tmp_path, monkeypatch, cases, netlist, r1):
    vmid, values = _run_filter(tmp_path, monkeypatch, cases, netlist)
    assert vmid == pytest.approx(VDD * 12 / 22, rel=1e-4)
    assert values["r1"] == pytest.approx(r1, rel=0.01)
    assert values["c1"] == pytest.approx(70e-12, rel=0.01)
    assert values["r3"] == pytest.approx(1e3, rel=0.02)


def test_filter_run_without_its_sweep_fails(tmp_path, monkeypatch, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = loopgain.filter_deck(cases / "loop_gain_header.sp", cases / "loop_gain_netlist.sp", VDD)
    text = text.replace("wrdata filter_ac.txt", "* wrdata filter_ac.txt")
    with pytest.raises(spice.SimulationError):
        spice.run("filter", text, ["filter_op.txt", "filter_ac.txt"])


def test_filter_current_of_the_wrong_sign_fails(tmp_path, monkeypatch, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = loopgain.filter_deck(cases / "loop_gain_header.sp", cases / "loop_gain_netlist.sp", VDD)
    result = spice.run("filter", text, ["filter_op.txt", "filter_ac.txt"])
    frequency, ac = result.data[1]
    ac[0] = -ac[0]
    ac[1] = -ac[1]
    with pytest.raises(ValueError):
        loopgain.read_filter(result)
