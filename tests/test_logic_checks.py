# ============================================================================
#  test_logic_checks.py  self-checks of the logic bench on known records
# ============================================================================

import pathlib
import re

import numpy as np
import pytest

from namlc import logic_checks as checks
from namlc.measure import read_wrdata

VDD    = 1.2
GRID   = 1e-9
PERIOD = 12.8e-9
MIDS   = [7.89e9 - band * 107e6 for band in range(8)]


def bits(names, events):
    """Events of a word split into events of its bits, most significant first."""
    width = len(names)
    return {name: [(at, value >> (width - 1 - k) & 1) for at, value in events]
            for k, name in enumerate(names)}


def record(stop, levels=(), clocks=(), analog=()):
    """Record with levels on a 1 ns grid, as wrdata columns, and clocks (period,
    first rise) as exact events, as the VCD gives them."""
    time = np.arange(0.0, stop + GRID / 2, GRID)
    vectors = {}
    for name, events in dict(levels).items():
        wave = np.zeros_like(time)
        for at, value in sorted(events):
            wave[time >= at - GRID / 4] = value
        vectors[f"v(p_{name})"] = VDD * wave
    for name, function in dict(analog).items():
        vectors[f"v({name})"] = function(time)
    events = {}
    for name, (period, first) in dict(clocks).items():
        rises = first + period * np.arange(int((stop - first) / period) + 1)
        times = np.concatenate([[0.0], np.sort(np.concatenate([rises, rises + period / 2]))])
        values = np.concatenate([[0.0], np.tile([1.0, 0.0], rises.size)])
        events[name] = (times, values)
    return checks.Record(time, vectors, VDD, events)


def passed(found):
    return {check.name: check.passed for check in found}


# ----------------------------------------------------------------------------
#  Search rule
# ----------------------------------------------------------------------------

# band mid-range of the model fitted at tt
FITTED = [7.8625e9, 7.7676e9, 7.6757e9, 7.5873e9, 7.5012e9, 7.4186e9, 7.3380e9, 7.2607e9]


def ends(counts):
    """Search ends with one whole count for each band, bands 0 to 7."""
    return checks.search_ends({code: {count} for code, count in enumerate(counts)})


def test_search_finds_band_near_target():
    assert checks.search_outcomes(MIDS, 7.5e9) == {(4, False)}
    assert checks.nearest_excess(MIDS, 7.5e9, 4) == pytest.approx(0)
    assert checks.nearest_excess(MIDS, 7.5e9, 3) == pytest.approx(107e6 - 2 * 38e6)
    assert checks.nearest_excess(MIDS, 7.5e9, 5) == pytest.approx(107e6)


def test_rule_constants_match_the_logic():
    text = (pathlib.Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl.sv").read_text()
    for name in ("SEARCH_COUNT", "KEEP_COUNT", "FAIL_BAND1_COUNT", "FAIL_BAND7_COUNT"):
        found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        assert found, name
        assert int(found.group(1)) == getattr(checks, name), name


def test_keep_threshold_and_direction():
    # band 4 kept at 193 and rejected at 194, where bands 2 and 3 are kept
    assert ends([182, 185, 188, 191, 193, 196, 199, 202]) == {(4, False)}
    assert ends([182, 185, 188, 191, 194, 196, 199, 202]) == {(3, False)}


def test_decision_at_threshold_goes_either_way():
    # band 4 counts 193.4, so 193 keeps it and 194 rejects it
    assert checks.search_outcomes(MIDS, MIDS[4] * 193.4 / 192) == {(4, False), (3, False)}
    assert checks.search_outcomes(MIDS, MIDS[4] * 194.5 / 192) == {(3, False)}


@pytest.mark.parametrize("counts, band", [
    # kept odd code, even code nearer: xy0 counted in step 2 (y = 0), then in step 1 (y = 1)
    ([182, 185, 188, 190, 192, 193, 197, 200], 4),
    ([182, 184, 186, 188, 190, 191, 192, 193], 6),
    # rejected odd code nearer than the kept even code, in the same two places
    ([178, 180, 182, 184, 186, 195, 196, 199], 5),
    ([174, 176, 178, 180, 182, 184, 188, 195], 7),
])
def test_final_choice_takes_the_nearer_code(counts, band):
    assert ends(counts) == {(band, False)}


@pytest.mark.parametrize("counts, band", [
    # one count each side of 192: the odd code kept, then rejected
    ([182, 185, 188, 190, 191, 193, 197, 200], 5),
    ([182, 185, 188, 190, 190, 194, 197, 200], 4),
])
def test_tie_keeps_the_keep_rule(counts, band):
    assert ends(counts) == {(band, False)}


def test_code_000_is_never_counted():
    # band 0 would be nearer than band 1, but only band 1 is counted
    assert ends([188, 194, 197, 199, 200, 202, 204, 206]) == {(0, False)}
    assert ends([190, 201, 204, 206, 208, 210, 212, 214]) == {(0, True)}


def test_rounding_either_way_at_305():
    # band 6 counts 191.5 and band 7 193.6: a tie of 191 and 193 ends on band 7
    assert checks.search_outcomes(FITTED, 7.32e9) == {(6, False), (7, False)}
    assert checks.search_outcomes(FITTED, 7.32e9, margin=0) == {(6, False), (7, False)}


@pytest.mark.parametrize("band, count, outcome", [
    (7, 184, {(7, True)}),
    (7, 189, {(7, False)}),
    (1, 203, {(0, True)}),
    (1, 197, {(0, False)}),
])
def test_end_codes_judged_on_their_own_counts(band, count, outcome):
    assert checks.search_outcomes(MIDS, MIDS[band] * count / 192) == outcome


def test_search_rule_needs_eight_bands():
    with pytest.raises(ValueError):
        checks.search_outcomes(MIDS[:7], 7.5e9)
    with pytest.raises(ValueError):
        checks.search_outcomes(MIDS, -7.5e9)
    with pytest.raises(ValueError, match="8-bit"):
        checks.search_outcomes(MIDS, 10e9)


# ----------------------------------------------------------------------------
#  Record
# ----------------------------------------------------------------------------

def test_record_levels_words_and_changes():
    found = record(1e-6, {**bits(checks.BAND, [(0, 4), (0.3e-6, 6), (0.6e-6, 5)]),
                          "lock": [(0.8e-6, 1)]})
    assert found.word(checks.BAND, 0.1e-6) == 4
    assert found.word(checks.BAND, 0.45e-6) == 6
    assert [(round(time * 1e9), old, new) for time, old, new in found.changes(checks.BAND)] == \
        [(300, 4, 6), (600, 6, 5)]
    assert found.first("lock", 1, 0.1e-6) == pytest.approx(0.8e-6)
    assert found.first(checks.BAND, 5, 0.0) == pytest.approx(0.6e-6)
    assert found.first("lock", 1, 0.1e-6, before=0.7e-6) is None
    assert found.steady("lock", 1, found.first("lock", 1, 0.1e-6), 1e-6)
    assert not found.steady("lock", 1, 0.7e-6, 1e-6)


def test_record_refuses_unknown_level():
    time = np.arange(0, 10e-9, 1e-9)
    edge = np.array([0, 0, 0, 0.6, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    found = checks.Record(time, {"v(p_lock)": edge}, VDD)
    assert [found.level("lock", at) for at in time] == [0, 0, 0, 1, 1, 1, 1, 1, 1, 1]
    unknown = np.array([0, 0, 0.6, 0.6, 0.6, 1.2, 1.2, 1.2, 1.2, 1.2])
    with pytest.raises(ValueError, match="unknown"):
        checks.Record(time, {"v(p_lock)": unknown}, VDD).level("lock", 5e-9)
    with pytest.raises(ValueError, match="no column"):
        checks.Record(time, {"v(p_lock)": edge}, VDD).level("cal_fail", 5e-9)
    with pytest.raises(ValueError):
        checks.Record(time[::-1], {"v(p_lock)": edge}, VDD)


def test_record_from_events():
    time = np.linspace(0, 1e-6, 11)
    events = {"band2": ([0.0, 0.5e-6], [1.0, 0.0]), "band1": ([0.0, 0.5e-6], [0.0, 1.0]),
              "band0": ([0.0, 0.5e-6, 0.5e-6], [0.0, 0.0, 1.0]),
              "lock": ([0.0, 0.0, 0.7e-6], [np.nan, 0.0, 1.0]),
              "spi_miso": ([0.0, 0.2e-6], [0.0, np.nan])}
    found = checks.Record(time, {"v(freq)": np.full(11, 7.5)}, VDD, events)
    assert found.word(checks.BAND, 0.49e-6) == 4
    assert found.word(checks.BAND, 0.5e-6) == 3
    assert found.changes(checks.BAND) == [(0.5e-6, 4, 3)]
    assert found.first("lock", 1, 0.1e-6) == pytest.approx(0.7e-6)
    assert found.edges("lock") == pytest.approx([0.7e-6])
    assert found.value("freq", 0.35e-6) == pytest.approx(7.5)
    with pytest.raises(ValueError, match="unknown"):
        found.level("spi_miso", 0.1e-6)


@pytest.mark.parametrize("name", ["wrdata_ragged.txt", "wrdata_text.txt", "wrdata_empty.txt",
                                  "wrdata_named.txt"])
def test_garbled_record_fails(cases, name):
    found = checks.evaluate("case", lambda: (read_wrdata(str(cases / name)), None), VDD,
                            lambda found: [checks.equal("case.lock", found.level("lock", 0), 1)])
    assert len(found) == 1
    assert found[0].name == "case.record"
    assert not found[0].passed
    assert found[0].line().startswith("FAIL case.record: ")


# ----------------------------------------------------------------------------
#  Register port
# ----------------------------------------------------------------------------

def test_frame_bits_most_significant_first():
    assert checks.Frame(0.0, 0, 0x50).bits() == [0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 0]
    assert checks.Frame(0.0, 2, read=True).bits()[:4] == [1, 0, 1, 0]
    assert checks.Frame(0.0, 3, 0x01).bits()[:4] == [0, 0, 1, 1]


def test_spi_stimulus_mode_0():
    frame = checks.Frame(1e-6, 1, 0b110)
    rows = [line.split() for line in checks.spi_stimulus([frame]).splitlines() if not line.startswith("*")]
    times = np.array([float(row[0]) for row in rows])
    sck, csn, mosi = (np.array([int(row[k][0]) for row in rows]) for k in (1, 2, 3))

    rises = np.flatnonzero((sck[1:] == 1) & (sck[:-1] == 0)) + 1
    assert rises.size == 16
    assert list(mosi[rises]) == frame.bits()
    assert np.all(csn[rises] == 0)
    assert times[rises] == pytest.approx([frame.rise(bit) for bit in range(16)])
    assert np.diff(times[rises]).min() == pytest.approx(125e-9)
    assert csn[0] == 1 and csn[-1] == 1 and sck[-1] == 0

    # mosi changes only while sck is low
    changes = np.flatnonzero(np.diff(mosi)) + 1
    assert np.all(sck[changes] == 0)


def test_spi_stimulus_refuses_overlap_and_speed():
    with pytest.raises(ValueError, match="overlap"):
        checks.spi_stimulus([checks.Frame(0.0, 0), checks.Frame(1e-6, 0)])
    with pytest.raises(ValueError, match="8 MHz"):
        checks.spi_stimulus([checks.Frame(0.0, 0, half_s=50e-9)])
    with pytest.raises(ValueError):
        checks.spi_stimulus([checks.Frame(0.0, 8)])


def miso_record(frame, value, late=0.0):
    """miso shifting out value after the 8th to 15th falling sck edges, 30 ns behind them."""
    events = [(0.0, 0)]
    for k in range(8):
        fall = frame.rise(7 + k) + frame.half_s
        events.append((fall + 30e-9 + late, value >> (7 - k) & 1))
    return record(frame.end + 0.1e-6, {"spi_miso": events})


def test_spi_read_back():
    frame = checks.Frame(0.2e-6, 2, read=True)
    assert checks.spi_read(miso_record(frame, 0b10110010), frame) == 0b10110010
    # miso one half period late is read one bit behind
    assert checks.spi_read(miso_record(frame, 0b10110010, late=70e-9), frame) != 0b10110010
    with pytest.raises(ValueError):
        checks.spi_read(miso_record(frame, 0), checks.Frame(0.2e-6, 2, 0x10))


# ----------------------------------------------------------------------------
#  Search and lock
# ----------------------------------------------------------------------------

def cold_record(band=4, lock=((15.7e-6, 1),), cal_fail=0, ghz=7.5, stop=17e-6):
    searched, ended = 0.68e-6, 8.8e-6
    states = [(0, 0), (searched, 1), (ended, 2)] + [(at, 3) for at, value in lock[:1] if value]
    levels = {
        **bits(checks.STATE, states),
        **bits(checks.BAND, [(0, 4), (3.4e-6, 6), (6.1e-6, 5), (ended - 13e-9, band)]),
        "search_done": [(ended, 1)],
        "cal_fail": [(ended, cal_fail)],
        "lock": list(lock),
    }
    return record(stop, levels, analog={"freq": lambda time: np.full(time.size, ghz)})


def test_cold_start_passes():
    found = checks.cold_start(cold_record(), "cold", 7.5e9, MIDS, 50e-9, 17e-6)
    assert passed(found) == {"cold.band": True, "cold.nearest": True, "cold.search_done": True,
                             "cold.cal_fail": True, "cold.lock": True, "cold.frequency": True}


def test_cold_start_wrong_band_fails():
    found = passed(checks.cold_start(cold_record(band=5), "cold", 7.5e9, MIDS, 50e-9, 17e-6))
    assert not found["cold.band"]
    assert not found["cold.nearest"]
    # band 3 lies 31 MHz further than band 4, within one count, but off the rule
    found = passed(checks.cold_start(cold_record(band=3), "cold", 7.5e9, MIDS, 50e-9, 17e-6))
    assert not found["cold.band"]
    assert not found["cold.nearest"]


def test_rule_neighbour_beyond_one_count_passes():
    # band 7 lies 1.08 counts further than band 6, and the rule gives either
    assert checks.nearest_excess(FITTED, 7.32e9, 7) > 7.32e9 / 192
    found = checks.cold_start(cold_record(band=7, ghz=7.32), "cold", 7.32e9, FITTED, 50e-9, 17e-6)
    assert all(check.passed for check in found)
    assert "band 6 at +18.0 MHz or band 7 at -59.3 MHz" in found[1].expected


def test_rule_band_two_from_nearest_fails():
    # steps below one count: band 6 lies 1.9 counts further than band 4, and the rule gives it
    mids = [192 * 7.5e9 / count for count in (183.4, 185.0, 186.4, 190.2, 191.0, 193.5, 193.9,
                                              194.4)]
    assert {band for band, _ in checks.search_outcomes(mids, 7.5e9)} == {4, 5, 6}
    found = passed(checks.cold_start(cold_record(band=6), "cold", 7.5e9, mids, 50e-9, 17e-6))
    assert found["cold.band"]
    assert not found["cold.nearest"]
    assert passed(checks.cold_start(cold_record(band=5), "cold", 7.5e9, mids, 50e-9, 17e-6))[
        "cold.nearest"]


def test_cold_start_lock_lost_or_frequency_off_fails():
    dropped = cold_record(lock=((15.7e-6, 1), (16.2e-6, 0)))
    assert not passed(checks.cold_start(dropped, "cold", 7.5e9, MIDS, 50e-9, 17e-6))["cold.lock"]
    slow = cold_record(ghz=7.49)
    assert not passed(checks.cold_start(slow, "cold", 7.5e9, MIDS, 50e-9, 17e-6))["cold.frequency"]


def test_search_that_never_ends_fails():
    stuck = record(10e-6, {**bits(checks.STATE, [(0, 0), (0.7e-6, 1)]), **bits(checks.BAND, [(0, 4)]),
                           "search_done": [], "cal_fail": [], "lock": []})
    found = checks.cold_start(stuck, "cold", 7.5e9, MIDS, 50e-9, 10e-6)
    assert [check.passed for check in found] == [False]


def test_calibration_failure_flagged():
    target = MIDS[7] * 184 / 192
    found, flagged = checks.calibration_failure(cold_record(band=7, lock=(), cal_fail=1),
                                                "none", target, MIDS, 50e-9, 17e-6)
    assert all(check.passed for check in found)
    assert flagged == 1

    found, flagged = checks.calibration_failure(cold_record(band=7, cal_fail=1), "none", target,
                                                MIDS, 50e-9, 17e-6)
    assert not passed(found)["none.lock_low"]
    assert flagged == 0

    found, flagged = checks.calibration_failure(cold_record(band=7, lock=()), "none", target,
                                                MIDS, 50e-9, 17e-6)
    assert not passed(found)["none.cal_fail"]
    assert flagged == 0


# ----------------------------------------------------------------------------
#  Output divide
# ----------------------------------------------------------------------------

def divide_record(frame, fall=5, gap=4, enable=4, new=0b00, stop=2.6e-6):
    """Clock edges at k PERIOD + 1 ns; out_en and div_sel move just after them."""
    first = np.ceil((frame.rise(15) - 1e-9) / PERIOD) * PERIOD + 1e-9
    off = first + fall * PERIOD
    change = off + gap * PERIOD
    on = change + enable * PERIOD
    levels = {"out_en": [(0, 0), (0.1e-6, 1), (off, 0), (on, 1)],
              **bits(checks.DIV_SEL, [(0, 0b01), (change, new)])}
    return record(stop, levels, clocks={"clk_logic": (PERIOD, 1e-9)})


def test_divide_write_passes():
    frame = checks.Frame(0.3e-6, 0, 0x00)
    found = checks.divide_writes(divide_record(frame), "div", [(frame, 0b00)], PERIOD, 2.6e-6)
    assert all(check.passed for check in found)
    assert len(found) == 4
    assert checks.divide_quiet(divide_record(frame), "div", 0, 2.6e-6).passed


@pytest.mark.parametrize("settings, failing", [
    ({"enable": 5}, "div.write0_00.out_en_gap"),
    ({"gap": 3}, "div.write0_00.div_sel_gap"),
    ({"fall": 12}, "div.write0_00.out_en_fall"),
    ({"new": 0b10}, "div.write0_00.div_sel"),
])
def test_divide_write_late_or_wrong_fails(settings, failing):
    frame = checks.Frame(0.3e-6, 0, 0x00)
    found = passed(checks.divide_writes(divide_record(frame, **settings), "div", [(frame, 0b00)],
                                        PERIOD, 2.6e-6))
    assert [name for name, ok in found.items() if not ok] == [failing]


def test_divide_change_while_enabled_fails():
    frame = checks.Frame(0.3e-6, 0, 0x00)
    moved = divide_record(frame, fall=5, gap=-2)
    assert not checks.divide_quiet(moved, "div", 0, 2.6e-6).passed


def test_same_divide_leaves_output_enabled():
    frame = checks.Frame(0.3e-6, 0, 0x10)
    held = record(2.6e-6, {"out_en": [(0, 0), (0.1e-6, 1)], **bits(checks.DIV_SEL, [(0, 0b01)])},
                  clocks={"clk_logic": (PERIOD, 1e-9)})
    assert passed(checks.divide_writes(held, "div", [(frame, 0b01)], PERIOD, 2.6e-6)) == \
        {"div.write0_01.same": True}
    pulsed = record(2.6e-6, {"out_en": [(0, 0), (0.1e-6, 1), (2.4e-6, 0), (2.45e-6, 1)],
                             **bits(checks.DIV_SEL, [(0, 0b01)])},
                    clocks={"clk_logic": (PERIOD, 1e-9)})
    assert not checks.divide_writes(pulsed, "div", [(frame, 0b01)], PERIOD, 2.6e-6)[0].passed


def reset_record(enable_cycles=5.5, div_at=4.0e-6):
    asserted, released = 4.0e-6, 4.2e-6
    levels = {"out_en": [(0, 0), (0.1e-6, 1), (asserted, 0), (released + enable_cycles * PERIOD, 1)],
              **bits(checks.DIV_SEL, [(0, 0b00), (div_at, 0b01)])}
    return record(5e-6, levels, clocks={"clk_logic": (PERIOD, 1e-9)})


def test_reset_at_divide_2_passes():
    found = checks.reset_at_divide2(reset_record(), "reset", 4.0e-6, 4.2e-6, PERIOD, 5e-6)
    assert all(check.passed for check in found)
    assert checks.divide_quiet(reset_record(), "reset", 0, 5e-6, ((4.0e-6, 4.2e-6),)).passed


def test_reset_at_divide_2_late_or_early_fails():
    late = passed(checks.reset_at_divide2(reset_record(8), "reset", 4.0e-6, 4.2e-6, PERIOD, 5e-6))
    assert not late["reset.out_en_after_release"]
    moved = passed(checks.reset_at_divide2(reset_record(div_at=4.1e-6), "reset", 4.0e-6, 4.2e-6,
                                           PERIOD, 5e-6))
    assert not moved["reset.div_sel_at_reset"]


# ----------------------------------------------------------------------------
#  Override, watchdog, loss of lock and clocks
# ----------------------------------------------------------------------------

def override_record(search_again=False):
    write = checks.Frame(0.3e-6, 0, 0x97)
    restart = write.rise(15) + 5 * PERIOD
    states = [(0, 0), (0.68e-6, 1), (restart, 0), (restart + 48 * PERIOD, 2), (9.9e-6, 3)]
    if search_again:
        states[3] = (restart + 48 * PERIOD, 1)
    levels = {**bits(checks.STATE, states),
              **bits(checks.BAND, [(0, 4), (restart + PERIOD, 3)]),
              "search_done": [(restart + 48 * PERIOD, 1)], "lock": [(9.9e-6, 1)]}
    return write, record(11e-6, levels)


def test_override_passes():
    write, found = override_record()
    assert all(check.passed for check in checks.override(found, "over", write, 3, 11e-6))


def test_override_with_search_or_wrong_band_fails():
    write, found = override_record(search_again=True)
    assert not passed(checks.override(found, "over", write, 3, 11e-6))["over.search_skipped"]
    write, found = override_record()
    assert not passed(checks.override(found, "over", write, 2, 11e-6))["over.band"]


def watchdog_record(cleared_after):
    stop, restore = 17e-6, 18e-6
    levels = {**bits(checks.STATE, [(0, 3), (restore + 0.05e-6, 4), (restore + 0.06e-6, 0),
                                    (restore + 0.7e-6, 1), (restore + 8.8e-6, 2), (33e-6, 3)]),
              "lock": [(0, 1), (stop + cleared_after, 0), (33.1e-6, 1)]}
    return record(35e-6, levels)


def test_watchdog_passes():
    found = checks.watchdog(watchdog_record(0.45e-6), "stop", 17e-6, 18e-6, 25e-9, 35e-6)
    assert all(check.passed for check in found)
    assert len(found) == 5


def test_watchdog_late_fails():
    found = passed(checks.watchdog(watchdog_record(0.8e-6), "stop", 17e-6, 18e-6, 25e-9, 35e-6))
    assert not found["stop.lock_cleared"]


def status_record(first, second, lost_cleared=True):
    """miso of two status reads, lost set in the first."""
    events = [(0.0, 0)]
    for frame, value in ((first, 0b0100_0010), (second, 0b0010_0000 if lost_cleared else 0b0010_0010)):
        for k in range(8):
            events.append((frame.rise(7 + k) + frame.half_s + 30e-9, value >> (7 - k) & 1))
        events.append((frame.end, 0))
    levels = {"spi_miso": events, **bits(checks.BAND, [(0, 4), (first.end + 0.1e-6, 2)]),
              "lock": [], "cal_fail": [], "search_done": []}
    return record(second.end + 0.1e-6, levels)


def test_lost_reads():
    first, second = checks.Frame(1e-6, 2, read=True), checks.Frame(3.3e-6, 2, read=True)
    found = checks.lost_reads(status_record(first, second), "jump", first, second, PERIOD)
    assert all(check.passed for check in found)
    held = checks.lost_reads(status_record(first, second, False), "jump", first, second, PERIOD)
    assert [check.passed for check in held] == [True, False]


def test_clock_rates():
    fine = record(3e-6, clocks={"clk_window": (1 / 40e6, 1e-9), "clk_logic": (12.5e-9, 2e-9)})
    assert all(check.passed for check in checks.clock_rates(fine, "rates", 3e-6))
    fast = record(3e-6, clocks={"clk_window": (1 / 45e6, 1e-9), "clk_logic": (1 / 81e6, 2e-9)})
    assert [check.passed for check in checks.clock_rates(fast, "rates", 3e-6)] == [False, False]


def test_pump_charge():
    # 30 fC into 60 pF at c1 and 3 pF at cp_out between 1.0 and 1.1 us
    time = np.linspace(0, 2e-6, 2001)
    rise = np.clip((time - 1.0e-6) / 0.1e-6, 0, 1)
    found = checks.Record(time, {"v(c1)": 0.6 + 0.4e-3 * rise, "v(cp_out)": 0.6 + 2e-3 * rise}, VDD)
    charge = checks.pump_charge(found, {"c1": 60e-12, "cp_out": 3e-12}, 1.05e-6, 0.2e-6, 0.2e-6)
    assert charge == pytest.approx(30e-15)
    assert checks.pump_charge(found, {"c1": 60e-12}, 0.5e-6, 0.2e-6, 0.2e-6) == pytest.approx(0)
