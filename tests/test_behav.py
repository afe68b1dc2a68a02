# ============================================================================
#  test_behav.py  behavioural loop deck, records and lock time
# ============================================================================

import pathlib

import numpy as np
import pytest

from namlc import behav, measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "osdi" / "vco_multiband.osdi"
VOLTS = np.linspace(0.0, 1.2, 25)


def model(**change):
    curves = tuple((7.3e9 + 60e6 * (7 - band), -900e6, 0.0, 0.0) for band in range(8))
    values = dict(vdd=1.2, curves=curves, span=(-0.22, 0.22), cin=0.5e-12, r1=6e3, c1=60e-12,
                  c2=3e-12, r3=2e3, c3=0.8e-12, hold_ohm=800.0, vmid_hold=0.6, vmid_free=0.598,
                  vmid_ohm=4e3, vmid_farad=5e-12, window=(-0.22, 0.22),
                  pump_volts=tuple(VOLTS), pump_source=tuple(np.full(25, 60e-6)),
                  pump_sink=tuple(np.full(25, 50e-6)), reset_s=150e-12)
    values.update(change)
    return behav.Model(**values)


# ----------------------------------------------------------------------------
#  Model
# ----------------------------------------------------------------------------

def test_model_curve_gain_and_pump():
    blocks = model()
    assert blocks.frequency(2, 0.698) == pytest.approx(7.3e9 + 300e6 - 90e6)
    assert blocks.gain(2, 0.698) == pytest.approx(-900e6)
    assert blocks.frequency(2, 2.0) == blocks.frequency(2, 0.598 + 0.22)
    source, sink = blocks.pump(0.6, trim=0b111)
    assert source == pytest.approx(100e-6)
    assert sink == pytest.approx(50e-6 * 10 / 6)


@pytest.mark.parametrize("change", [{"r1": -6e3}, {"c1": float("nan")}, {"curves": ((1, 2, 3, 4),)},
                                    {"span": (0.1, 0.2)}, {"pump_volts": tuple(VOLTS[::-1])}])
def test_model_garbled_fails(change):
    with pytest.raises(ValueError):
        model(**change)


# ----------------------------------------------------------------------------
#  Reference schedule and deck
# ----------------------------------------------------------------------------

def test_reference_edges():
    rising, falling = behav.Reference(250e6, delay_s=1e-9).edges(20e-9)
    assert np.allclose(np.diff(rising), 4e-9)
    assert np.allclose(falling - rising[:falling.size], 2e-9)


def test_reference_step_jump_and_stop():
    reference = behav.Reference(250e6, delay_s=1e-9, steps=((9e-9, 30e-12),), jumps=((17e-9, 125e6),),
                                stops=((30e-9, 43e-9),))
    rising, _ = reference.edges(60e-9)
    assert rising[:3] == pytest.approx([1e-9, 5e-9, 9e-9 + 30e-12])
    assert rising[4] - rising[3] == pytest.approx(4e-9)
    assert rising[5] - rising[4] == pytest.approx(8e-9)
    assert not np.any((rising > 30e-9) & (rising < 43e-9))
    assert rising[rising >= 43e-9][0] == pytest.approx(43e-9 + 30e-12)


def test_deck_needs_one_of_preset_and_logic():
    reference = behav.Reference()
    with pytest.raises(ValueError):
        behav.deck(model(), reference, 1e-6)
    with pytest.raises(ValueError):
        behav.deck(model(), reference, 1e-6, preset=behav.Preset(2, 0.6), logic=behav.Logic("x.so"))
    with pytest.raises(ValueError):
        behav.deck(model(), reference, 1e-6, preset=behav.Preset(2, 0.6), probes=("nowhere",))


def test_deck_logic_ports_and_stimulus():
    logic = behav.Logic("/lib/pll_ctrl_cosim.so", reset_s=50e-9, resets=((1e-6, 1.1e-6),))
    text, stimulus = behav.deck(model(), behav.Reference(), 2e-6, logic=logic, events=("ref", "lock"))
    line = next(line for line in text.splitlines() if line.startswith("alogic"))
    assert line.split("] [")[0].endswith("rst_n spi_sck spi_csn spi_mosi")
    assert "[band2 band1 band0 trim2" in line
    assert "eprvcd ref lock" in text
    rows = [line.split() for line in stimulus.splitlines() if not line.startswith("*")]
    times = [float(row[0]) for row in rows]
    assert np.all(np.diff(times) > 0)
    resets = [row[2] for row in rows]
    assert resets[0] == "0s"
    assert resets.count("1s") > resets.count("0s") and "0s" in resets[1:]


def test_deck_preset_merges_release_events():
    _, stimulus = behav.deck(model(), behav.Reference(), 2e-6,
                             preset=behav.Preset(5, 0.0, release_s=1e-6))
    rows = [line.split() for line in stimulus.splitlines() if not line.startswith("*")]
    assert np.all(np.diff([float(row[0]) for row in rows]) > 0)
    assert rows[0][3:6] == ["1s", "0s", "1s"]
    assert rows[0][9:] == ["1s", "0s"] and rows[-1][9:] == ["0s", "1s"]


# ----------------------------------------------------------------------------
#  Records and lock time
# ----------------------------------------------------------------------------

def test_read_vcd_and_rising(cases):
    record = behav.read_vcd(cases / "lock_record.vcd")
    assert behav.rising(record, "ref") == pytest.approx([1e-9, 4.2e-9])
    assert behav.rising(record, "fb") == pytest.approx([1.0025e-9, 4.199e-9])
    assert behav.level_at(record, "band0", 2.9e-9) == 0
    assert behav.level_at(record, "band0", 3.5e-9) == 1


def test_read_vcd_garbled_or_missing_fails(cases):
    with pytest.raises(ValueError):
        behav.read_vcd(cases / "lock_record_garbled.vcd")
    with pytest.raises(ValueError):
        behav.read_vcd(cases / "no_such_record.vcd")


def test_phase_errors_signed():
    errors = behav.phase_errors([1e-9, 4.2e-9], [1.0025e-9, 4.199e-9])
    assert errors == pytest.approx([2.5e-12, -1e-12])


def test_lock_time_takes_the_last_excursion():
    ref = np.arange(200) * 3.2e-9
    errors = np.full(200, 1e-12)
    errors[50] = 20e-12
    errors[120] = -9e-12
    assert behav.lock_time(ref, errors)[0] == pytest.approx(ref[121])
    errors[50], errors[120] = -9e-12, 20e-12
    assert behav.lock_time(ref, errors)[0] == pytest.approx(ref[121])


def test_lock_time_unsettled_and_garbled():
    ref = np.arange(200) * 3.2e-9
    errors = np.full(200, 1e-12)
    errors[-5] = 30e-12
    assert behav.lock_time(ref, errors)[0] is None
    with pytest.raises(ValueError):
        behav.lock_time(ref[:10], errors[:10])
    with pytest.raises(ValueError):
        behav.lock_time(ref, errors[:-1])


# ----------------------------------------------------------------------------
#  The deck in ngspice
# ----------------------------------------------------------------------------

def test_oscillator_band_and_divide(tmp_path, monkeypatch):
    """With hold set the oscillator sits at each band's curve at vmid, and
    the feedback runs at that over 24; a swapped band bit would show."""
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; run make osdi")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    blocks = model()
    jobs = []
    for band in (1, 4):
        text, stimulus = behav.deck(blocks, behav.Reference(), 200e-9,
                                    preset=behav.Preset(band, blocks.vmid_hold, release_s=1e-6),
                                    probes=("fb", "vctrl"), data=f"b{band}.txt",
                                    stimulus=f"b{band}_stimulus.txt")
        (tmp_path / f"b{band}_stimulus.txt").write_text(stimulus)
        jobs.append(spice.Job(f"b{band}", text, (f"b{band}.txt",)))
    results = spice.run_all(jobs)
    for band in (1, 4):
        time, vectors = results[f"b{band}"].data[0]
        edges = measure.crossings(time, vectors[0], 0.6, "rise")
        edges = edges[edges > 50e-9]
        hz = (edges.size - 1) / (edges[-1] - edges[0])
        expected = blocks.curves[band][0] / behav.DIVIDE
        assert hz == pytest.approx(expected, rel=2e-5), band
