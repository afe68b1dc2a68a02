# ============================================================================
#  test_noise.py  noise budget calculations with known answers
# ============================================================================

import math

import numpy as np
import pytest

from namlc import noise, noise_runs, spice
from namlc.loopcalc import NOMINAL

F0 = 7.5e9


# ----------------------------------------------------------------------------
#  Integration and loop shaping
# ----------------------------------------------------------------------------

def test_white_through_first_order_loop():
    # S0 fc (atan(f2/fc) - atan(f1/fc)) for a white source through a
    # first-order low-pass, here a 2 MHz closed loop
    freq = noise.offsets()
    corner, level = 2e6, 1e-14
    sphi = level / (1 + (freq / corner) ** 2)
    expected = level * corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    jitter = noise.integrated_jitter(freq, sphi, F0)
    assert jitter == pytest.approx(math.sqrt(expected) / (2 * math.pi * F0), rel=0.02, abs=0)
    assert noise.integrated_jitter(freq, 2 * sphi, F0) == pytest.approx(math.sqrt(2) * jitter,
                                                                        abs=0)


def test_free_running_one_over_f_squared():
    # a / f^2 integrates to a (1/f1 - 1/f2)
    freq = noise.offsets()
    a = 1e-3
    expected = math.sqrt(a * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * F0)
    assert noise.integrated_jitter(freq, a / freq ** 2, F0) == pytest.approx(expected, rel=0.01,
                                                                             abs=0)


@pytest.mark.parametrize("freq, sphi", [([1e4, 1e5], [1e-12, -1e-12]), ([1e4], [1e-12]),
                                        ([1e5, 1e4], [1e-12, 1e-12]), ([1e4, 1e5], [1e-12, np.nan])])
def test_integration_garbled_fails(freq, sphi):
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq, sphi, F0)


def test_transfers_at_the_ends():
    low, high = 1e2, 1e10
    assert noise.vco_transfer(NOMINAL, high) == pytest.approx(1.0, rel=1e-3)
    assert noise.vco_transfer(NOMINAL, low) < 1e-6
    assert noise.reference_transfer(NOMINAL, low) == pytest.approx(24 ** 2, rel=1e-4)
    assert noise.reference_transfer(NOMINAL, high) < 1e-3
    assert noise.pump_transfer(NOMINAL, low) == pytest.approx(
        (2 * math.pi * 24 / NOMINAL.icp) ** 2, rel=1e-4)
    assert noise.tuning_transfer(NOMINAL, 1e9) == pytest.approx((750e6 / 1e9) ** 2, rel=1e-2)


def test_oscillator_and_reference_shares_add_up():
    # 1/(1+G) and G/(1+G) add to one, so a source common to both paths
    # passes whole
    freq = np.logspace(4, 8, 9)
    g = noise.loopcalc.open_loop_gain(NOMINAL, freq)
    assert np.allclose(1 / (1 + g) + g / (1 + g), 1.0)


# ----------------------------------------------------------------------------
#  Reference and reference buffer
# ----------------------------------------------------------------------------

def test_reference_table():
    values = noise.dbc(noise.reference_sphi(np.array([1e4, 10 ** 4.5, 1e6, 1e7, 1e8])))
    assert values == pytest.approx([-122.0, -128.5, -148.0, -152.0, -152.0])


def test_edge_noise():
    # flat input noise S over the bandwidth B gives sqrt(S B) / slope
    freq = np.logspace(3, 11, 81)
    sigma = noise.edge_sigma(freq, np.full(freq.size, 1e-16), 7e9, 24e9)
    assert sigma == pytest.approx(math.sqrt(1e-16 * 7e9) / 24e9, rel=1e-6, abs=0)
    assert noise.edge_sphi(30e-15, 312.5e6) == pytest.approx(
        8 * math.pi ** 2 * 312.5e6 * 30e-15 ** 2, abs=0)
    with pytest.raises(ValueError):
        noise.edge_sigma(freq, np.full(freq.size, 1e-16), 1e12, 24e9)


# ----------------------------------------------------------------------------
#  White and flicker
# ----------------------------------------------------------------------------

def test_white_flicker_recovered():
    freq = np.logspace(3, 9, 61)
    white, flicker = noise.white_flicker(freq, 4e-23 + 3e-18 / freq)
    assert white == pytest.approx(4e-23, rel=1e-3, abs=0)
    assert flicker == pytest.approx(3e-18, rel=1e-3, abs=0)


def test_flicker_between_two_points():
    psd = lambda f: 2e-24 + 5e-19 / f  # noqa: E731
    assert noise.flicker_between(1e4, psd(1e4), 1e6, psd(1e6)) == pytest.approx(5e-19, rel=1e-9,
                                                                                 abs=0)
    assert noise.flicker_between(1e4, 1e-24, 1e6, 2e-24) == 0.0
    with pytest.raises(ValueError):
        noise.flicker_between(1e6, psd(1e6), 1e4, psd(1e4))


# ----------------------------------------------------------------------------
#  Impulse sensitivity
# ----------------------------------------------------------------------------

def test_isf_of_a_sine():
    phases = np.linspace(0, 2 * math.pi, 20, endpoint=False) + 0.1
    fitted = noise.fourier_fit(phases, 3.0 * np.sin(phases + 0.4), 4)
    assert fitted.rms == pytest.approx(3.0 / math.sqrt(2), rel=1e-9)
    assert fitted.mean == pytest.approx(0.0, abs=1e-9)
    assert fitted.scaled(2.0).rms == pytest.approx(6.0 / math.sqrt(2), rel=1e-9)
    with pytest.raises(ValueError):
        noise.fourier_fit(phases[:8], np.sin(phases[:8]), 4)


def kicked_runs(h, charge, kicks, hz=7.5e9, stop=16e-9, step=0.5e-12):
    """Two sine runs whose phases step by +h(x) q and -h(x) q at each kick."""
    time = np.arange(0, stop, step)
    runs = []
    for sign in (1, -1):
        phase = 2 * math.pi * hz * time
        for kick in kicks:
            x = (2 * math.pi * hz * kick) % (2 * math.pi)
            phase = phase + np.where(time > kick, sign * h(x) * charge, 0.0)
        runs.append((time, np.sin(phase)))
    return runs


def test_kick_response_recovers_a_sensitivity():
    def h(x):
        return 1.5e12 * np.sin(x - 0.8) + 2e11

    charge = 3e-15
    kicks = 1e-9 + np.arange(12) * 7.618 / 7.5e9
    plus, minus = kicked_runs(h, charge, kicks)
    result = noise.kick_response(plus, minus, kicks, charge)
    assert result.period == pytest.approx(1 / 7.5e9, rel=1e-6, abs=0)
    assert result.amplitude == pytest.approx(1.0, rel=1e-3)
    expected = h((2 * math.pi * 7.5e9 * kicks) % (2 * math.pi))
    assert result.sensitivity == pytest.approx(expected, rel=0.01, abs=2e9)
    assert result.phases == pytest.approx((2 * math.pi * 7.5e9 * kicks) % (2 * math.pi), abs=1e-3)


def test_kick_response_refuses_bad_runs():
    charge = 3e-15
    kicks = 1e-9 + np.arange(6) * 7.618 / 7.5e9
    plus, minus = kicked_runs(lambda x: 1e12 * np.sin(x), charge, kicks)
    with pytest.raises(ValueError):
        noise.kick_response(plus, (minus[0][:-2000], minus[1][:-2000]), kicks, charge)
    crowded = 1e-9 + np.arange(6) * 2.2 / 7.5e9
    with pytest.raises(ValueError):
        noise.kick_response(plus, minus, crowded, charge)
    with pytest.raises(ValueError):
        noise.kick_response(plus, minus, kicks, 0.0)


# ----------------------------------------------------------------------------
#  Device noise over the cycle
# ----------------------------------------------------------------------------

def test_signs_of_a_tail_source_change_at_the_crossing():
    # a tail source gives -g and -(1 - g) of its current to the two nodes
    g = np.array([0.9, 0.7, 0.3, 0.1])
    into_p, into_n = g ** 2, (1 - g) ** 2
    differential = ((1 - 2 * g) / 2) ** 2
    assert noise.flicker_signs(into_p, into_n, differential).tolist() == [1, 1, -1, -1]


def test_signs_of_a_pair_device_stay():
    # a pair device takes a from one node and gives part of it to the other
    a = np.array([0.9, 0.7, 0.3, 0.1])
    into_p, into_n = a ** 2, (0.5 * a) ** 2
    differential = ((a + 0.5 * a) / 2) ** 2
    assert noise.flicker_signs(into_p, into_n, differential).tolist() == [1, 1, 1, 1]
    with pytest.raises(ValueError):
        noise.flicker_signs(into_p, into_n[:3], differential)


def test_oscillator_terms():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    isf = noise.fourier_fit(phases, 2e12 * np.sin(phases), 2)
    steady = noise.DeviceNoise(np.full(16, 1e-23), np.full(16, 1e-17), np.ones(16))
    white, flicker = noise.oscillator_terms(isf, phases, steady)
    assert white == pytest.approx(0.5 * (2e12) ** 2 * 1e-23, rel=1e-9)
    assert flicker == pytest.approx(0.0, abs=1e-9 * white)

    # flicker only where the sensitivity is positive, so its mean is 2/pi of the peak
    half = noise.DeviceNoise(np.zeros(16), np.where(np.sin(phases) > 0, 1e-17, 0.0), np.ones(16))
    _, flicker = noise.oscillator_terms(isf, phases, half)
    mean = np.mean(np.where(np.sin(phases) > 0, 2e12 * np.sin(phases), 0.0)) * math.sqrt(1e-17)
    assert flicker == pytest.approx(mean ** 2, rel=1e-9, abs=0)
    sphi = noise.oscillator_sphi(np.array([1e6]), (white, flicker))
    assert sphi[0] == pytest.approx((white + flicker / 1e6) / (2 * math.pi * 1e6) ** 2, abs=0)


def test_cycle_of_a_sine():
    hz, step = 7.5e9, 0.2e-12
    time = np.arange(0, 3e-9, step)
    tank_p = 0.7 + 0.5 * np.sin(2 * math.pi * hz * time)
    tank_n = 0.7 - 0.5 * np.sin(2 * math.pi * hz * time)
    supply = np.full(time.size, 2e-3)
    result = noise.cycle(time, tank_p, tank_n, supply, (1e-9, 2.9e-9), 8)
    assert result.hz == pytest.approx(hz, rel=1e-5)
    assert result.amplitude == pytest.approx(1.0, rel=1e-4)
    assert result.current == pytest.approx(2e-3)
    assert result.tank_p == pytest.approx(0.7 + 0.5 * np.sin(result.phases), abs=1e-4)
    with pytest.raises(ValueError):
        noise.cycle(time, tank_p, tank_n, supply, (2.9e-9, 3.2e-9), 8)


# ----------------------------------------------------------------------------
#  Leeson fit, figure of merit and worst band
# ----------------------------------------------------------------------------

def test_leeson_fit_recovers_its_parameters():
    freq = noise.offsets()
    level = 10 * np.log10(noise.leeson(freq, 10 ** -15.8, 400e3, F0, 11))
    floor, corner = noise.leeson_fit(freq, level, F0, 11)
    assert floor == pytest.approx(-158.0, abs=0.05)
    assert corner == pytest.approx(400e3, rel=0.02)


def test_figure_of_merit():
    # 110 + 20 log10(7500) - 10 log10(2)
    assert noise.figure_of_merit(-110.0, F0, 1e6, 2.0) == pytest.approx(184.49, abs=0.01)
    with pytest.raises(ValueError):
        noise.figure_of_merit(-110.0, F0, 1e6, 0.0)


@pytest.mark.parametrize("values", [{0: 0.40, 3: 0.52, 5: 0.47}, {5: 0.47, 3: 0.52, 0: 0.40}])
def test_worst_in_either_order(values):
    assert noise.worst(values) == (3, 0.52)


@pytest.mark.parametrize("values", [{}, {0: 0.4, 1: math.nan}, {0: "0.4"}])
def test_worst_refuses_garbled(values):
    with pytest.raises(ValueError):
        noise.worst(values)


def test_shares():
    shares = noise.shares({"a": 3.0, "b": 4.0})
    assert shares["a"] == pytest.approx(36.0)
    assert shares["b"] == pytest.approx(64.0)
    with pytest.raises(ValueError):
        noise.shares({"a": 0.0})


# ----------------------------------------------------------------------------
#  ngspice noise files
# ----------------------------------------------------------------------------

def test_read_raw_and_devices(cases):
    vectors = noise.read_raw(cases / "noise_devices.raw")
    assert vectors["frequency"].tolist() == [1e4, 1e6]
    densities = noise.device_densities(vectors)
    assert sorted(densities) == ["n.x1.m1.nsg13_lv_nmos", "r.x1.r1"]
    assert densities["r.x1.r1"] == pytest.approx([9e-18, 9e-18], abs=0)
    grouped = noise.group(densities, (("resistor", r"^r\."),), rest="other")
    assert grouped["other"] == pytest.approx([16e-18, 4e-18], abs=0)


@pytest.mark.parametrize("name", ["noise_unbalanced.raw", "noise_short.raw", "noise_complex.raw",
                                  "noise_text.raw", "no_such_file.raw"])
def test_read_raw_garbled_fails(cases, name):
    with pytest.raises(ValueError):
        noise.device_densities(noise.read_raw(cases / name))


def test_groups_refuse_a_lost_device():
    densities = {"r.xcoil.rs": 1.0, "n.xcore.xm1.nsg13_lv_nmos": 2.0}
    with pytest.raises(ValueError):
        noise.group(densities, (("coil", r"xcoil"), ("pmos", r"lv_pmos")), rest="other")
    with pytest.raises(ValueError):
        noise.group(densities, (("coil", r"xcoil"),))


def test_core_nets_read_loudly(cases):
    text = (cases / "netlist_truncated.spice").read_text()
    netlist = ".subckt vco_core a b\nxm1 tail vbias a b sg13_lv_nmos w=1u l=1u\n.ends vco_core\n"
    assert {"tail", "vbias"} <= noise_runs.subcircuit_nets(netlist, "vco_core")
    with pytest.raises(ValueError):
        noise_runs.subcircuit_nets(text, "vco_core_missing")
    flat = ".subckt vco_core a b\nxm1 n1 n2 a b sg13_lv_nmos w=1u l=1u\n.ends vco_core\n"
    assert "vbias" not in noise_runs.subcircuit_nets(flat, "vco_core")


# ----------------------------------------------------------------------------
#  Varactor bias read at the gates
# ----------------------------------------------------------------------------

# Each gate sits on vbias through its own resistor, so the mean of the gates
# carries all of rb and a quarter of rp and rn: 4kT (2k + 6k / 4). Their sum
# would read four times that, vbias alone 2k and gate_p alone 3k.
GATES_DECK = """gate sense on resistors of known noise
.subckt pair vdd
rb vbias vdd 2k
rp gate_p vbias 1k
rn gate_n vbias 5k
.ends pair
vsup vdd 0 dc 0 ac 1
xcore vdd pair
{sense}
.control
set filetype=ascii
noise v(gates) vsup lin 3 1e4 1e6 1
setplot noise1
write {raw}
quit
.endc
.end
"""
BOLTZMANN = 1.380649e-23
ROOM_K    = 300.15


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_gate_sense_reads_the_mean_of_the_gates(folder):
    raw = noise_runs.bias_raw("noise_band3")
    spice.run_all([spice.Job("gates", GATES_DECK.format(sense=noise_runs.gate_sense(), raw=raw),
                             files=(raw,))])
    freq, psd = noise_runs.read_spectrum(str(folder / raw))
    assert freq.tolist() == pytest.approx([1e4, 5.05e5, 1e6])
    # in Ohm, because approx's absolute default would pass any 1e-16 V^2/Hz
    assert psd / (4 * BOLTZMANN * ROOM_K) == pytest.approx(np.full(3, 3.5e3), rel=1e-3)


def test_bias_spectrum_missing_or_garbled_fails(cases, tmp_path):
    with pytest.raises(ValueError):
        noise_runs.read_spectrum(str(tmp_path / noise_runs.bias_raw("noise_band3")))
    for name in ("noise_short.raw", "noise_text.raw", "noise_complex.raw"):
        with pytest.raises(ValueError):
            noise_runs.read_spectrum(str(cases / name))
    with pytest.raises(ValueError, match="no onoise_total"):
        noise_runs.read_spectrum(str(cases / "noise_devices.raw"), "onoise_total")


def test_phase_deck_reads_the_bias_at_the_gates():
    cycle = noise.Cycle(np.linspace(0, 2 * math.pi, 4, endpoint=False), np.full(4, 0.7),
                        np.full(4, 0.5), 7.5e9, 0.2, 2e-3)
    text, outputs = noise_runs.phase_deck("h.spice", "n.spice", 1.2, 4, 0.6, cycle,
                                          "noise_band4", True)
    assert noise_runs.gate_sense() in text.splitlines()
    assert "noise v(gates) vsup" in text
    assert outputs[0] == noise_runs.bias_raw("noise_band4")
    text, outputs = noise_runs.phase_deck("h.spice", "n.spice", 1.2, 4, 0.6, cycle,
                                          "noise_band5", False)
    assert "egates" not in text and noise_runs.bias_raw("noise_band5") not in outputs


def test_core_without_gates_is_refused(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt vco_core a b\nxm1 tail vbias a b sg13_lv_nmos w=1u l=1u\n"
                    "xr1 gate_p vbias b rppd w=0.5u l=6u\n.ends vco_core\n")
    with pytest.raises(ValueError, match="gate_n"):
        noise_runs.require_nets(str(path), "vco_core", noise_runs.CORE_NETS)
