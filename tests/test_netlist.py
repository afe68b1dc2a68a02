# ============================================================================
#  test_netlist.py  subcircuit reader and selection by nets
# ============================================================================

import pathlib

import pytest

from namlc import netlist, varactor

ROOT = pathlib.Path(__file__).resolve().parent.parent


def core(path):
    return netlist.subcircuit(path.read_text(), "vco_core")


@pytest.fixture
def schematic():
    return core(ROOT / "circuits" / "vco_core.sp")[1]


@pytest.fixture
def flat(cases):
    return core(cases / "vco_core_flat.spice")[1]


def names(elements):
    return sorted(item.name for item in elements)


# ----------------------------------------------------------------------------
#  Reading
# ----------------------------------------------------------------------------

def test_ports_and_pins_of_the_schematic(cases):
    ports, elements = core(ROOT / "circuits" / "vco_core.sp")
    assert ports == ("vctrl", "vmid", "band0", "band1", "band2", "ib", "tank_p", "tank_n",
                     "vdd", "vss")
    switch = next(item for item in elements if item.name == "xms1")
    assert switch.nets == ("bank1_p", "sw1", "bank1_n", "vss")
    assert switch.tail == ("sg13_lv_nmos", "w=120u", "l=0.13u", "ng=60", "rfmode=1")


def test_continuation_case_and_spaced_equals_are_read(flat):
    parts = {item.name: item for item in flat}
    assert parts["x0"].nets == ("vctrl", "gate_p", "vctrl", "vctrl")
    assert parts["x1"].tail == ("sg13_lv_pmos", "w=2u", "l=0.5u", "ng=1", "rfmode=0")
    assert parts["x2"].tail == ("sg13_lv_pmos", "w=62u", "l=0.5u", "ng=31")
    assert parts["x12"].tail[-1] == "ng=15"
    assert parts["c2"].nets == ("gate_p", "bank0_p") and parts["c2"].capacitor


@pytest.mark.parametrize("text", [
    "",                                                                # nothing
    ".subckt core a b\nr1 a b 1k\n.ends\n",                            # another block
    ".subckt vco_core a b\nr1 a b 1k\n.ends\n.subckt vco_core a b\nr1 a b 1k\n.ends\n",
    ".subckt vco_core a b\nr1 a b 1k\n",                               # no .ends
    ".subckt vco_core a b\n.subckt inner a\n.ends\n.ends\n",           # nested
    ".subckt vco_core a b\n.ends\n",                                   # empty
    ".subckt vco_core a b\nr1 a b 1k\nr1 b a 1k\n.ends\n",             # one name twice
    ".subckt vco_core a b\nx1 a\n.ends\n",                             # no model
    ".subckt vco_core a b\nx1 a b vss sg13_lv_nmos w=1u\n.ends\n",     # three pins on a MOS
    ".subckt vco_core a b\nx1 a b vss cap_cmim w=1u l=1u\n.ends\n",    # three pins on a MIM
    ".subckt vco_core a b\nv1 a b 1\n.ends\n",                         # a source in a block
    ".subckt vco_core a b\nc1 a\n.ends\n",                             # capacitor cut short
    "+ w=1u\n.subckt vco_core a b\nr1 a b 1k\n.ends\n",                # stray continuation
])
def test_unreadable_or_missing_block_raises(text):
    with pytest.raises(ValueError):
        netlist.subcircuit(text, "vco_core")


# ----------------------------------------------------------------------------
#  Parts of the core
# ----------------------------------------------------------------------------

def test_parts_of_the_schematic(schematic):
    assert names(varactor.varactor(schematic, "p")) == ["xmv_p"]
    assert names(varactor.varactor(schematic, "n")) == ["xmv_n"]
    assert names(varactor.branch(schematic)) == ["xcc_n", "xcc_p", "xmv_n", "xmv_p",
                                                 "xrg_n", "xrg_p"]
    assert names(varactor.bank_unit(schematic, 2)) == ["xcm2_n", "xcm2_p", "xms2",
                                                       "xrs2_n", "xrs2_p"]


def test_parts_of_a_flat_netlist_follow_nets_not_names(flat):
    assert names(varactor.varactor(flat, "p")) == ["x0", "x1", "x2"]
    assert names(varactor.branch(flat)) == ["c0", "c1", "c2", "x0", "x1", "x2", "x3",
                                            "x5", "x6", "x7", "x8"]
    assert names(varactor.bank_unit(flat, 0)) == ["c2", "x10", "x11", "x12", "x13", "x14",
                                                  "x9"]


@pytest.mark.parametrize("drop, part", [
    (("X5 ",), "branch"),                # coupling capacitor
    (("X8 ",), "branch"),                # gate resistor
    (("X3 ",), "branch"),                # varactor of side n
    (("X11 ", "X12 "), "bank"),          # both halves of the switch
    (("X10 ",), "bank"),
    (("X14 ",), "bank"),
])
def test_a_missing_device_raises(cases, drop, part):
    text = (cases / "vco_core_flat.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    _, elements = netlist.subcircuit(text, "vco_core")
    with pytest.raises(ValueError, match="no "):
        if part == "branch":
            varactor.branch(elements)
        else:
            varactor.bank_unit(elements, 0)


def test_a_unit_not_drawn_raises(flat):
    with pytest.raises(ValueError, match="unit 1"):
        varactor.bank_unit(flat, 1)


def test_a_varactor_with_its_well_elsewhere_is_not_taken(flat):
    moved = [item if item.name != "x3" else
             netlist.Element("x3", ("vctrl", "gate_n", "vctrl", "vdd"), item.model, item.tail)
             for item in flat]
    with pytest.raises(ValueError, match="varactor of side n"):
        varactor.varactor(moved, "n")


# ----------------------------------------------------------------------------
#  Copies
# ----------------------------------------------------------------------------

def test_copy_maps_nets_and_grounds_stray_capacitors(flat):
    lines = netlist.copy(varactor.branch(flat),
                         {"tank_p": "tp", "tank_n": "tn", "gate_p": "gp", "gate_n": "gn",
                          "vbias": "nb", "vctrl": "ctl", "vss": "0"}, "low")
    assert "x0_low ctl gp ctl ctl sg13_lv_pmos w=2u l=0.5u ng=1" in lines
    assert "x7_low nb gp 0 rppd w=0.5u l=6u b=0" in lines
    assert "c2_low gp 0 0.05f" in lines
    assert len(lines) == 11


def test_copy_refuses_a_device_on_an_unbiased_net(flat):
    with pytest.raises(ValueError, match="vbias"):
        netlist.copy(varactor.branch(flat), {"tank_p": "tp", "tank_n": "tn", "gate_p": "gp",
                                             "gate_n": "gn", "vctrl": "ctl", "vss": "0"}, "low")


def test_with_parameter_sets_or_replaces(flat):
    changed = {item.name: item for item in
               netlist.with_parameter(flat, ("sg13_lv_pmos",), "rfmode", 1)}
    assert changed["x0"].tail == ("sg13_lv_pmos", "w=2u", "l=0.5u", "ng=1", "rfmode=1")
    assert changed["x1"].tail == ("sg13_lv_pmos", "w=2u", "l=0.5u", "ng=1", "rfmode=1")
    assert changed["x11"].tail == ("sg13_lv_nmos", "w=30u", "l=0.13u", "ng=15")
    assert changed["x5"].tail == ("cap_cmim", "w=19u", "l=19u")
