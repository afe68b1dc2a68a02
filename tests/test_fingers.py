# ============================================================================
#  test_fingers.py  merge of equal transistor fingers
# ============================================================================

import pytest

from namlc import fingers


def _devices(text):
    return [line.split() for line in text.splitlines() if "mos " in line]


SCALE = {"p": 1e-12, "u": 1e-6}


def _value(words, key):
    for word in words:
        if word.startswith(key + "="):
            text = word.split("=", 1)[1]
            if text[-1] in SCALE:
                return float(text[:-1]) * SCALE[text[-1]]
            return float(text)
    raise KeyError(key)


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------

def test_three_fingers_one_flipped():
    text = """.subckt core a b s vss
X0 s b a vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 s b a vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X2 a b s vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=0.13u pre_layout=0
C0 a vss 1f
.ends core
"""
    merged, counts = fingers.merge(text)
    assert counts == (3, 1)
    (device,) = _devices(merged)
    # drain and source in name order, their junctions moved with them
    assert device[:6] == ["X0", "a", "b", "s", "vss", "sg13_lv_nmos"]
    assert _value(device, "ad") == pytest.approx(2e-12)
    assert _value(device, "as") == pytest.approx(1e-12)
    assert _value(device, "pd") == pytest.approx(6e-6)
    assert _value(device, "ps") == pytest.approx(4e-6)
    assert _value(device, "w") == pytest.approx(2e-6)
    assert _value(device, "m") == 3
    assert "C0 a vss 1f" in merged
    assert "pre_layout=0" in device


def test_counts_multiply():
    text = ("X0 d g s b sg13_lv_pmos w=2u l=0.5u m=4\n"
            "X1 d g s b sg13_lv_pmos w=2u l=0.5u\n")
    merged, counts = fingers.merge(text)
    assert counts == (2, 1)
    (device,) = _devices(merged)
    assert _value(device, "m") == 5


def test_end_finger_with_its_own_junction_stays_apart():
    text = ("X0 d g s b sg13_lv_nmos ad=0.38p as=0.38p w=2u l=0.13u\n"
            "X1 d g s b sg13_lv_nmos ad=0.38p as=0.68p w=2u l=0.13u\n"
            "X2 d g s b sg13_lv_nmos ad=0.38p as=0.38p w=2u l=0.13u\n")
    merged, counts = fingers.merge(text)
    assert counts == (3, 2)
    devices = _devices(merged)
    assert [_value(device, "m") for device in devices] == [2, 1]


@pytest.mark.parametrize("second", [
    "X1 d h s b sg13_lv_nmos w=2u l=0.13u",     # gate
    "X1 d g s b sg13_lv_nmos w=2u l=0.26u",     # length
    "X1 d g s b sg13_lv_nmos w=4u l=0.13u",     # finger width
    "X1 d g s b sg13_lv_pmos w=2u l=0.13u",     # model
    "X1 d g t b sg13_lv_nmos w=2u l=0.13u",     # source
    "X1 d g s b sg13_lv_nmos w=2u l=0.13u rfmode=1",
])
def test_unlike_fingers_stay_apart(second):
    text = "X0 d g s b sg13_lv_nmos w=2u l=0.13u\n" + second + "\n"
    merged, counts = fingers.merge(text)
    assert counts == (2, 2)
    assert len(_devices(merged)) == 2


def test_other_elements_pass_through():
    text = ("X6 tank_n gate_n cap_cmim l=19u w=19u\n"
            "X30 bank2_p bandb2 vss rppd l=40u w=0.5u b=0\n"
            "Rfloat0 n1 0 1e15\n")
    merged, counts = fingers.merge(text)
    assert counts == (0, 0)
    assert merged == text


# ----------------------------------------------------------------------------
#  Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "X0 d g s b sg13_lv_nmos w=2u l=0.13u nonsense\n",
    "X0 d g s b sg13_lv_nmos l=0.13u\n",
    "X0 d g s b sg13_lv_nmos w=2u l=0.13u w=3u\n",
    "X0 d g s b sg13_lv_nmos w=2u l=0.13u m=0\n",
    "X0 d g s b sg13_lv_nmos w=2u l=0.13u m=1.5\n",
    "X0 d g s b sg13_lv_nmos w=2u\n+ l=0.13u\n",
])
def test_garbled_lines_raise(text):
    with pytest.raises(ValueError):
        fingers.merge(text)


def test_command_line_refuses_a_netlist_without_transistors(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n.subckt core a\n.ends core\n")
    with pytest.raises(SystemExit):
        fingers.main(["fingers", str(source), str(tmp_path / "out.spice")])
