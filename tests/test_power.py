# ============================================================================
#  test_power.py  supply split, cycle averages and the logic's power report
# ============================================================================

import pathlib

import numpy as np
import pytest

from namlc import power

T_REF    = 1 / 320e6
VDD      = 1.2
PLL_CORE = pathlib.Path(__file__).resolve().parent.parent / "circuits" / "pll_core.sp"


def pulse_current(cycles, base, peak, duty, steps=400, first=1e-9):
    """Supply current of a source feeding base amperes and a pulse of peak
    amperes for duty of every reference cycle, as ngspice signs it."""
    index = np.arange(cycles * steps + 1)
    time = first + index * T_REF / steps
    phase = (index % steps) / steps
    return time, -(base + peak * (phase < duty))


# ----------------------------------------------------------------------------
#  Supply split
# ----------------------------------------------------------------------------

def test_split_gives_each_instance_its_supply(cases):
    lines, instances = power.split_supplies((cases / "supplies_top.sp").read_text(), "top")
    assert lines == ["xone in mid vdd_xone 0 inv",
                     "xtwo mid out vdd_xtwo 0 buf scale=2",
                     "xtank out 0 tank"]
    assert [(one.name, one.block, one.supply) for one in instances] == [
        ("xone", "inv", "vdd_xone"), ("xtwo", "buf", "vdd_xtwo")]


def test_split_of_the_pll_core():
    lines, instances = power.split_supplies(PLL_CORE.read_text(), "pll_core")
    blocks = {one.block for one in instances}
    assert len(lines) == len(instances) + 1
    assert "coil" not in blocks and "vco_core" in blocks and "outdrv" in blocks
    assert len({one.supply for one in instances}) == len(instances)
    assert not any(" vdd " in f" {line} " or " vss " in f" {line} " for line in lines)


@pytest.mark.parametrize("name, subcircuit", [
    ("supplies_device.sp", "top"),
    ("supplies_open.sp", "top"),
    ("supplies_top.sp", "missing"),
])
def test_split_refuses(cases, name, subcircuit):
    with pytest.raises(ValueError):
        power.split_supplies((cases / name).read_text(), subcircuit)


def test_split_needs_the_supply_port(cases):
    with pytest.raises(ValueError):
        power.split_supplies((cases / "supplies_top.sp").read_text(), "top", supply="vcc")


# ----------------------------------------------------------------------------
#  Averages over whole cycles
# ----------------------------------------------------------------------------

def test_pulse_train_power():
    # 1 mA and 4 mA for a quarter cycle average 2 mA, so 2.4 mW
    time, current = pulse_current(10, 1e-3, 4e-3, 0.25)
    edges = time[0] + T_REF * np.arange(11)
    window = power.whole_cycles(edges, 2, 8)
    assert power.supply_power(time, current, VDD, window) == pytest.approx(2.4e-3, rel=1e-3)


def test_power_sign_follows_the_current():
    time, current = pulse_current(4, 1e-3, 4e-3, 0.25)
    window = (time[0], time[0] + 4 * T_REF)
    assert power.supply_power(time, current, VDD, window) > 0
    assert power.supply_power(time, -current, VDD, window) == pytest.approx(-2.4e-3, rel=1e-3)


def test_window_ends_between_samples():
    # a ramp's mean over any window is its value at the middle
    time = np.linspace(0.0, 10e-9, 11)
    wave = 2.0 * time / 1e-9
    assert power.window_average(time, wave, 1.25e-9, 7.75e-9) == pytest.approx(9.0)


def test_whole_cycles_skip_the_settling():
    edges = 1e-9 + T_REF * np.arange(8)
    assert power.whole_cycles(edges, 3, 4) == (edges[3], edges[7])
    assert power.whole_cycles(edges, 0, 7) == (edges[0], edges[7])


def test_part_cycle_differs_from_whole():
    # a window half a cycle long sees the pulse's share twice over
    time, current = pulse_current(4, 0.0, 4e-3, 0.25)
    whole = power.supply_power(time, current, VDD, (time[0], time[0] + 2 * T_REF))
    half = power.supply_power(time, current, VDD, (time[0], time[0] + 0.5 * T_REF))
    assert whole == pytest.approx(1.2e-3, rel=1e-3)
    assert half == pytest.approx(2 * whole, rel=1e-2)


@pytest.mark.parametrize("settle, cycles", [(3, 5), (0, 8), (-1, 2), (1, 0), (1.5, 2)])
def test_whole_cycles_refuse(settle, cycles):
    with pytest.raises(ValueError):
        power.whole_cycles(1e-9 + T_REF * np.arange(8), settle, cycles)


def test_whole_cycles_refuse_unordered_edges():
    edges = 1e-9 + T_REF * np.arange(8)
    with pytest.raises(ValueError):
        power.whole_cycles(edges[::-1], 1, 2)


def test_power_refuses_bad_records():
    time, current = pulse_current(4, 1e-3, 4e-3, 0.25)
    window = (time[0], time[0] + 2 * T_REF)
    broken = current.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        power.supply_power(time, broken, VDD, window)
    with pytest.raises(ValueError):
        power.supply_power(time, current[:-1], VDD, window)
    with pytest.raises(ValueError):
        power.supply_power(time, current, 0.0, window)
    with pytest.raises(ValueError):
        power.supply_power(time, current, VDD, (time[0], time[-1] + T_REF))
    with pytest.raises(ValueError):
        power.supply_power(time, current, VDD, (window[1], window[0]))


# ----------------------------------------------------------------------------
#  OpenSTA report
# ----------------------------------------------------------------------------

def test_report_total(cases):
    # report_power -digits 5 of OpenSTA 3.1.0 on the typical library
    text = (cases / "sta_power.txt").read_text()
    assert power.report_total(text) == pytest.approx(9.88500e-04, rel=1e-9)


@pytest.mark.parametrize("name", ["sta_power_garbled.txt", "sta_power_unsummed.txt",
                                  "sta_power_truncated.txt", "sta_power_error.txt"])
def test_report_refused(cases, name):
    with pytest.raises(ValueError):
        power.report_total((cases / name).read_text())


def test_report_empty_or_doubled(cases):
    text = (cases / "sta_power.txt").read_text()
    with pytest.raises(ValueError):
        power.report_total("")
    with pytest.raises(ValueError):
        power.report_total(text + text)
