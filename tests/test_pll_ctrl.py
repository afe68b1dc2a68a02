# ============================================================================
#  test_pll_ctrl.py  search, lock and registers of pll_ctrl in Icarus
# ============================================================================

import pathlib
import re
import subprocess

import pytest

from namlc.reset_check import rtl_sources

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    image = tmp_path_factory.mktemp("pll_ctrl") / "pll_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "pll_ctrl_tb", "-o", str(image),
                    str(ROOT / "tests" / "cases" / "pll_ctrl_tb.sv"),
                    *map(str, rtl_sources())], check=True)
    return image


def run(image, **settings):
    """Figures printed by one run of the testbench."""
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True,
                            text=True, check=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[\d.]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert figures.get("finished") == 1, result.stdout
    return figures


def counts(first, step=4):
    """Search counts of bands 0 to 7, slower bands counting higher."""
    return {f"c{band}": first + step * band for band in range(8)}


# ----------------------------------------------------------------------------
#  Band search
# ----------------------------------------------------------------------------

def test_search_between_kept_and_rejected_band(testbench):
    figures = run(testbench, run="search", **counts(180))
    assert figures["band"] == 3
    assert figures["cal_fail"] == 0
    assert [figures[f"step{step}_code"] for step in (2, 1, 0)] == [4, 2, 3]
    assert [figures[f"step{step}_count"] for step in (2, 1, 0)] == [196, 188, 192]
    assert figures["lock"] == 1
    assert figures["state"] == 3


@pytest.mark.parametrize("band4, band", [(193, 4), (194, 2)])
def test_keep_threshold_is_inclusive(testbench, band4, band):
    settings = {"c2": 190, "c3": 250, "c4": band4, "c5": 250, "c6": 250, "c7": 250}
    figures = run(testbench, run="search", **settings)
    assert figures["step2_count"] == band4
    assert figures["band"] == band


# even code from step 1 when bit 1 is kept, from step 2 otherwise
@pytest.mark.parametrize("settings, band", [
    ({"c4": 196, "c2": 192, "c3": 193}, 2),                     # even nearer, odd kept
    ({"c4": 196, "c2": 189, "c3": 194}, 3),                     # odd nearer, odd dropped
    ({"c4": 192, "c6": 200, "c5": 193}, 4),                     # even nearer, odd kept
    ({"c4": 189, "c6": 200, "c5": 194}, 5),                     # odd nearer, odd dropped
    ({"c4": 196, "c2": 191, "c3": 193}, 3),                     # tie, odd kept
    ({"c4": 196, "c2": 190, "c3": 194}, 2),                     # tie, odd dropped
])
def test_final_choice_takes_the_nearer_count(testbench, settings, band):
    figures = run(testbench, run="search", **settings)
    assert figures["band"] == band
    assert figures["cal_fail"] == 0
    assert figures["lock"] == 1


# band 0 is never counted, so band 1 is kept even when band 0 would count 192
@pytest.mark.parametrize("band1, band", [(194, 0), (193, 1)])
def test_code_000_left_to_the_keep_rule(testbench, band1, band):
    figures = run(testbench, run="search", c0=192, c1=band1, c2=250, c4=250)
    assert [figures[f"step{step}_code"] for step in (2, 1, 0)] == [4, 2, 1]
    assert figures["band"] == band
    assert figures["cal_fail"] == 0


@pytest.mark.parametrize("settings, band, cal_fail", [
    (counts(159), 7, 1),                                        # band 7 counts 187
    (counts(160), 7, 0),                                        # band 7 counts 188
    (counts(196), 0, 1),                                        # band 1 counts 200
    (counts(195), 0, 0),                                        # band 1 counts 199
    ({"c4": 180, "c6": 193, "c7": 240}, 6, 0),                  # bit 0 dropped far off
])
def test_range_check_of_end_codes(testbench, settings, band, cal_fail):
    figures = run(testbench, run="search", **settings)
    assert figures["band"] == band
    assert figures["cal_fail"] == cal_fail
    assert figures["lock"] == 1 - cal_fail


def test_stopped_oscillator_fails_calibration(testbench):
    figures = run(testbench, run="search", stopped=1)
    assert figures["band"] == 0
    assert figures["cal_fail"] == 1
    assert figures["step0_count"] == 255
    assert figures["lock"] == 0


# ----------------------------------------------------------------------------
#  Lock and loss of lock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lock_count, locked", [(127, 1), (129, 1), (126, 0), (130, 0), (140, 0)])
def test_lock_range_and_acquisition_timeout(testbench, lock_count, locked):
    figures = run(testbench, run="search", lock_count=lock_count, **counts(180))
    assert figures["lock"] == locked
    assert figures["cal_fail_final"] == 1 - locked
    assert figures["state"] == (3 if locked else 2)


def test_lost_after_one_window_beyond_two_counts(testbench):
    figures = run(testbench, run="drift", **counts(180))
    assert figures["lock"] == 1
    assert figures["lock_at_130"] == 1
    assert figures["lock_at_131"] == 0
    assert figures["state"] == 4


def test_out_of_window_lost_bit_and_restart(testbench):
    figures = run(testbench, run="lost", **counts(180))
    assert figures["lock"] == 1
    assert figures["lock_window_high"] == 0
    assert figures["status_out"] == 0b1011_1010
    assert figures["status_after"] == 0b0011_1000
    assert figures["status_again"] == 0b0011_1000
    assert figures["relock"] == 1
    assert figures["control_after_restart"] == 0x10
    assert figures["state_after_restart"] in (0, 1)
    assert figures["lock_after_restart"] == 0
    assert figures["hold_after_restart"] == 1


def test_reference_watchdog_clears_lock(testbench):
    figures = run(testbench, run="reference", **counts(180))
    assert figures["lock"] == 1
    assert figures["lock_reference_stopped"] == 0
    assert figures["lock_reference_back"] == 0
    assert figures["state"] == 4
    assert int(figures["status"]) & 0b10 == 0b10


def test_stopped_oscillator_clears_lock(testbench):
    figures = run(testbench, run="oscillator", **counts(180))
    assert figures["lock"] == 1
    assert figures["lock_oscillator_stopped"] == 0
    assert figures["state"] == 4


def test_band_override_skips_search(testbench):
    figures = run(testbench, run="override", **counts(180))
    assert figures["band"] == 5
    assert figures["search_done"] == 1
    assert figures["steps_latched"] == 0
    assert figures["lock"] == 1
    assert figures["state"] == 0


# ----------------------------------------------------------------------------
#  Register port
# ----------------------------------------------------------------------------

def test_registers_and_output_divide(testbench):
    figures = run(testbench, run="registers", **counts(180))
    assert figures["control"] == 0x10
    assert figures["trim"] == 0b011
    assert figures["trim_pins"] == 0b101
    assert figures["trim_read"] == 0b101
    assert int(figures["status_written"]) & 0b1000_0110 == 0
    assert figures["unused"] == 0
    assert figures["div_sel_reset"] == 0b01
    assert figures["div_sel"] == 0b10
    assert figures["out_en"] == 1
    assert figures["disable_gap"] == 4
    assert figures["enable_gap"] == 4
    assert figures["control_written"] == 0x20
    assert figures["rewrite_disabled"] == 0
    assert figures["count"] == 128
