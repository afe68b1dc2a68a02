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


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 2, 0)])
def test_end_finger_joins_its_row_with_the_mean_junction(order):
    lines = ["X0 d g s b sg13_lv_nmos ad=0.38p as=0.38p pd=2.38u ps=2.38u w=2u l=0.13u",
             "X1 d g s b sg13_lv_nmos ad=0.38p as=0.68p pd=2.38u ps=4.68u w=2u l=0.13u m=2",
             "X2 d g s b sg13_lv_nmos ad=0.38p as=0.38p pd=2.38u ps=2.38u w=2u l=0.13u"]
    merged, counts = fingers.merge("\n".join(lines[k] for k in order) + "\n")
    assert counts == (3, 1)
    (device,) = _devices(merged)
    assert _value(device, "m") == 4
    # the sums over the four fingers are kept
    assert _value(device, "as") == pytest.approx((0.38 + 2 * 0.68 + 0.38) / 4 * 1e-12)
    assert _value(device, "ps") == pytest.approx((2.38 + 2 * 4.68 + 2.38) / 4 * 1e-6)
    assert _value(device, "ad") == pytest.approx(0.38e-12)


def test_finger_left_to_the_kit_stays_apart():
    text = ("X0 d g d d sg13_lv_pmos ad=0.76p as=0 pd=4.38u ps=0 w=4u l=0.18u m=56\n"
            "X1 d g d d sg13_lv_pmos ad=0.76p as=0.76p pd=4.38u ps=4.38u w=4u l=0.18u\n"
            "X2 d g d d sg13_lv_pmos ad=1.36p as=0 pd=5.68u ps=0 w=4u l=0.18u m=3\n")
    merged, counts = fingers.merge(text)
    assert counts == (3, 2)
    first, second = _devices(merged)
    assert _value(first, "m") == 59
    assert _value(first, "as") == 0
    assert _value(first, "ad") == pytest.approx((56 * 0.76 + 3 * 1.36) / 59 * 1e-12)
    assert _value(second, "m") == 1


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
    "X0 d g s b sg13_lv_nmos w=2u l=0.13u as=big\n",
    "X0 d g s b sg13_lv_nmos w=2u l=0.13u ad=-1p\n",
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


# ----------------------------------------------------------------------------
#  Resistor bodies
# ----------------------------------------------------------------------------

NETLIST = """.subckt core bank bandb gate vbias vss
X1 bank bandb vss rppd l=40u w=0.5u b=0
X2 gate vbias vss rppd l=6u w=0.5u b=0
Cw0 net_22_5_n66_2 vss 4e-15
Cw1 bandb net_22_5_n66_2 6e-17
Cw2 gate vss 1e-15
Cw3 net_22_5_n66_2 net_n3_75_n105_9 8e-16
Cw4 net_n3_75_n105_9 vss 1e-15
Rfloat0 net_22_5_n66_2 0 1e15
Rfloat1 net_n3_75_n105_9 0 1e15
.ends core
"""
TABLE = "22.5 -66.2 bank bandb\n-3.75 -105.9 gate vbias\n"


def _capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            key = frozenset(words[1:3])
            found[key] = found.get(key, 0.0) + float(words[3])
    return found


def test_body_node_names():
    assert fingers.body_node(22.5, -66.2) == "net_22_5_n66_2"
    assert fingers.body_node(-23, -66.2) == "net_n23_n66_2"
    assert fingers.body_node(3.25, -105.9) == "net_3_25_n105_9"


def test_body_capacitance_split_onto_both_nets():
    folded, count = fingers.fold_bodies(NETLIST, fingers.read_bodies(TABLE))
    assert count == 2
    assert "net_" not in folded and "Rfloat" not in folded
    caps = _capacitors(folded)
    # 4 fF to vss splits into 2 fF from each end of the resistor
    assert caps[frozenset(("bank", "vss"))] == pytest.approx(2e-15)
    assert caps[frozenset(("bandb", "vss"))] == pytest.approx(2e-15)
    # to its own net only the half on the other end remains
    assert caps[frozenset(("bandb", "bank"))] == pytest.approx(3e-17)
    # body to body falls into quarters
    for pair in (("bank", "gate"), ("bank", "vbias"), ("bandb", "gate"), ("bandb", "vbias")):
        assert caps[frozenset(pair)] == pytest.approx(2e-16)
    assert caps[frozenset(("gate", "vss"))] == pytest.approx(1.5e-15)
    assert caps[frozenset(("vbias", "vss"))] == pytest.approx(0.5e-15)


def test_body_missing_from_the_netlist_raises():
    with pytest.raises(ValueError, match="net_24_n66_2"):
        fingers.fold_bodies(NETLIST, fingers.read_bodies(TABLE + "24 -66.2 bank bandb\n"))


def test_body_without_its_resistor_raises():
    with pytest.raises(ValueError, match="no rppd"):
        fingers.fold_bodies(NETLIST, fingers.read_bodies("22.5 -66.2 bank vbias\n-3.75 -105.9 gate vbias\n"))


def test_body_on_a_device_raises():
    text = NETLIST.replace(".ends", "X3 net_22_5_n66_2 vss vss rppd l=6u w=0.5u b=0\n.ends")
    with pytest.raises(ValueError, match="only capacitors"):
        fingers.fold_bodies(text, fingers.read_bodies(TABLE))


@pytest.mark.parametrize("table", ["", "22.5 -66.2 bank\n", "x -66.2 bank bandb\n"])
def test_garbled_body_table_raises(table):
    with pytest.raises(ValueError):
        fingers.read_bodies(table)


def test_garbled_body_capacitor_raises():
    with pytest.raises(ValueError):
        fingers.fold_bodies(NETLIST.replace("4e-15", "4q"), fingers.read_bodies(TABLE))


# ----------------------------------------------------------------------------
#  Quasi-static copy
# ----------------------------------------------------------------------------

RF_NETLIST = """* equal fingers merged
.subckt core tank_p tank_n vctrl vdd vss
* rfmode=1 in a comment stays
X2 vctrl gate_p vctrl vctrl sg13_lv_pmos l=0.18u pre_layout=0 rfmode=1 w=1u m=227
X3 tank_p tank_n vdd vdd sg13_lv_pmos l=0.13u pre_layout=0 RFMODE=1 w=2u m=52
X4 tail bias vss vss sg13_lv_nmos l=0.5u pre_layout=0 rfmode=0 w=4u m=2
X6 tank_n gate_n cap_cmim l=19u w=19u
.ends core
"""


def test_quasi_static_sets_every_rfmode_to_zero():
    copied, count = fingers.quasi_static(RF_NETLIST)
    assert count == 2
    before, after = RF_NETLIST.splitlines(), copied.splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed == [
        ("X2 vctrl gate_p vctrl vctrl sg13_lv_pmos l=0.18u pre_layout=0 rfmode=1 w=1u m=227",
         "X2 vctrl gate_p vctrl vctrl sg13_lv_pmos l=0.18u pre_layout=0 rfmode=0 w=1u m=227"),
        ("X3 tank_p tank_n vdd vdd sg13_lv_pmos l=0.13u pre_layout=0 RFMODE=1 w=2u m=52",
         "X3 tank_p tank_n vdd vdd sg13_lv_pmos l=0.13u pre_layout=0 RFMODE=0 w=2u m=52")]
    assert copied.endswith(".ends core\n")


@pytest.mark.parametrize("text", [
    "X0 d g s b sg13_lv_nmos w=2u l=0.13u\n",
    "X0 d g s b sg13_lv_nmos w=2u l=0.13u rfmode=0\n",
    "* rfmode=1\nX0 d g s b sg13_lv_nmos w=2u l=0.13u\n",
    "",
])
def test_quasi_static_without_rfmode_one_raises(text):
    with pytest.raises(ValueError, match="no rfmode=1"):
        fingers.quasi_static(text)


def test_quasi_static_refuses_an_unread_rfmode():
    with pytest.raises(ValueError, match="rfmode=2"):
        fingers.quasi_static("X0 d g s b sg13_lv_nmos w=2u l=0.13u rfmode=1\n"
                             "X1 d g s b sg13_lv_nmos w=2u l=0.13u rfmode=2\n")


def test_command_line_quasi_static(tmp_path):
    source, target = tmp_path / "merged.spice", tmp_path / "merged_qs.spice"
    source.write_text(RF_NETLIST)
    fingers.main(["fingers", "--quasi-static", str(source), str(target)])
    text = target.read_text()
    assert text.startswith("* rfmode=1 set to rfmode=0 by namlc.fingers from ")
    assert text.split("\n", 1)[1] == fingers.quasi_static(RF_NETLIST)[0]

    # a netlist with nothing to change leaves no copy behind
    source.write_text(RF_NETLIST.replace("=1", "=0"))
    target.unlink()
    with pytest.raises(SystemExit):
        fingers.main(["fingers", "--quasi-static", str(source), str(target)])
    assert not target.exists()


# ----------------------------------------------------------------------------
#  Quiet load
# ----------------------------------------------------------------------------

LOAD_NETLIST = """* cells
.subckt pump up dn out vdd vss
X1 out up vdd vdd sg13_lv_pmos w=1u l=0.13u rfmode=1
.ends pump
.subckt vco_core vctrl vmid tank_p tank_n vdd vss
* rfmode=1 in a comment stays
Xv vctrl gate_p vctrl vctrl sg13_lv_pmos w=4u l=0.18u rfmode=1 m=60
Xn tank_p tank_n tail vss sg13_lv_nmos w=8u l=0.13u rfmode=1 m=7  $ rfmode=1 beside
Xs vctrl sw vctrl vss sg13_lv_nmos w=2u l=0.13u RFMODE=1
Xt tail ib vss vss sg13_lv_nmos w=2u l=0.5u rfmode=0
.ends vco_core
X9 vctrl gate_p vctrl vctrl sg13_lv_pmos w=4u l=0.18u rfmode=1
"""


def test_quiet_load_keeps_only_the_varactors_on_the_rf_form():
    copied, count = fingers.quiet_load(LOAD_NETLIST)
    assert count == 2
    before, after = LOAD_NETLIST.splitlines(), copied.splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [
        ("Xn tank_p tank_n tail vss sg13_lv_nmos w=8u l=0.13u rfmode=1 m=7  $ rfmode=1 beside",
         "Xn tank_p tank_n tail vss sg13_lv_nmos w=8u l=0.13u rfmode=0 m=7  $ rfmode=1 beside"),
        ("Xs vctrl sw vctrl vss sg13_lv_nmos w=2u l=0.13u RFMODE=1",
         "Xs vctrl sw vctrl vss sg13_lv_nmos w=2u l=0.13u RFMODE=0")]


def test_quiet_load_of_a_quasi_static_core_changes_nothing():
    text = LOAD_NETLIST.replace("rfmode=1", "rfmode=0").replace("RFMODE=1", "RFMODE=0")
    assert fingers.quiet_load(text) == (text, 0)


@pytest.mark.parametrize("text, message", [
    (LOAD_NETLIST.replace("vco_core", "vco_bank"), "no subcircuit vco_core"),
    (LOAD_NETLIST.replace("rfmode=1 m=60", "rfmode=2 m=60"), "rfmode=2"),
    (LOAD_NETLIST.replace("w=8u l=0.13u", "w=8u\n+ l=0.13u"), "continuation"),
])
def test_quiet_load_refuses_a_garbled_netlist(text, message):
    with pytest.raises(ValueError, match=message):
        fingers.quiet_load(text)
