# ============================================================================
#  test_varactor.py  Cv and Qv from an admittance at 7.5 GHz
# ============================================================================

import math

import pytest

from namlc import spice, varactor

F     = 7.5e9
OMEGA = 2 * math.pi * F


def series_rc(resistance, capacitance):
    return 1 / (resistance + 1 / (1j * OMEGA * capacitance))


# ----------------------------------------------------------------------------
#  Series model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("resistance, capacitance", [(5.0, 300e-15), (20.0, 40e-15),
                                                     (0.05, 1e-12)])
def test_series_recovers_c_and_q(resistance, capacitance):
    found, quality = varactor.series(series_rc(resistance, capacitance), F)
    assert found == pytest.approx(capacitance, rel=1e-9)
    assert quality == pytest.approx(1 / (OMEGA * resistance * capacitance), rel=1e-9)


def test_series_of_a_parallel_rc():
    # 400 fF across 2 kOhm is 400 fF (1 + 1/Q^2) in series form, Q = omega R C
    quality = OMEGA * 2e3 * 400e-15
    found, q = varactor.series(1 / 2e3 + 1j * OMEGA * 400e-15, F)
    assert q == pytest.approx(quality, rel=1e-9)
    assert found == pytest.approx(400e-15 * (1 + 1 / quality ** 2), rel=1e-9)


@pytest.mark.parametrize("admittance", [
    series_rc(5.0, 300e-15).conjugate(),                     # sign of Im swapped
    1 / (5.0 + 1j * OMEGA * 1e-9),                           # an inductor
    -series_rc(5.0, 300e-15),                                # both signs swapped
    1 / (-5.0 + 1 / (1j * OMEGA * 300e-15)),                 # negative resistance
    1j * OMEGA * 300e-15,                                    # no loss at all
    0,
    complex(float("nan"), 1e-3),
    complex(1e-3, float("inf")),
])
def test_series_refuses_what_is_no_lossy_capacitor(admittance):
    with pytest.raises(ValueError):
        varactor.series(admittance, F)


@pytest.mark.parametrize("frequency", [0.0, -F, float("nan")])
def test_series_refuses_a_bad_frequency(frequency):
    with pytest.raises(ValueError):
        varactor.series(series_rc(5.0, 300e-15), frequency)


# ----------------------------------------------------------------------------
#  AC output
# ----------------------------------------------------------------------------

def test_read_admittances(cases):
    found = varactor.read_admittances(cases / "ac_admittance.txt", ["series", "small"], F)
    assert found["series"] == pytest.approx(series_rc(5.0, 300e-15), rel=1e-8)
    assert found["small"] == pytest.approx(series_rc(20.0, 40e-15), rel=1e-8)
    assert varactor.series(found["small"], F)[0] == pytest.approx(40e-15, rel=1e-7)


@pytest.mark.parametrize("name", [
    "ac_admittance_missing.txt",
    "wrdata_empty.txt",
    "ac_admittance_garbled.txt",
    "ac_admittance_nan.txt",
    "ac_admittance_ragged.txt",
    "ac_admittance_no_im.txt",
    "ac_admittance_no_header.txt",
    "ac_admittance_two_rows.txt",
])
def test_missing_or_garbled_ac_output_raises(cases, name):
    with pytest.raises(ValueError):
        varactor.read_admittances(cases / name, ["series", "small"], F)


def test_ac_output_at_another_frequency_raises(cases):
    with pytest.raises(ValueError, match="frequency"):
        varactor.read_admittances(cases / "ac_admittance.txt", ["series"], 7.6e9)


def test_a_name_not_written_raises(cases):
    with pytest.raises(ValueError, match="varactor"):
        varactor.read_admittances(cases / "ac_admittance.txt", ["series", "varactor"], F)


# ----------------------------------------------------------------------------
#  Drives through ngspice
# ----------------------------------------------------------------------------

def test_drives_recover_known_parts_in_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    source, gate = varactor.gate_drive("one", 0.4)
    sources, tank = varactor.tank_drive("two", 0.6)

    # one side sees 200 fF and 5 Ohm from a capacitor and resistor across the tank
    deck = "\n".join(["drive conventions", source, "r1 g_one a 5", "c1 a 0 300f",
                      *sources, "r2 tp_two b 10", "c2 b tn_two 100f",
                      varactor.control({"gate": gate, "tank": tank}, F, "ac.txt"), ".end", ""])
    spice.run("drives", deck, ["ac.txt"])
    found = varactor.read_admittances(tmp_path / "ac.txt", ["gate", "tank"], F)
    assert varactor.series(found["gate"], F) == pytest.approx(
        (300e-15, 1 / (OMEGA * 5 * 300e-15)), rel=1e-6)
    assert varactor.series(found["tank"], F) == pytest.approx(
        (200e-15, 1 / (OMEGA * 5 * 200e-15)), rel=1e-6)
