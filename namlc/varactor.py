# ============================================================================
#  varactor.py  varactor and bank unit capacitance and Q
# ============================================================================

import math

from namlc import netlist
from namlc.measure import read_wrdata

CORE = "vco_core"


# ----------------------------------------------------------------------------
#  Series model of an admittance
# ----------------------------------------------------------------------------

def series(admittance, frequency):
    """(capacitance in F, Q) of an admittance taken as a series R and C.

    C = -1/(2 pi f Im(1/Y)) and Q = -Im(1/Y)/Re(1/Y). An admittance that is
    not capacitive, or has no loss or a negative one, raises.
    """
    admittance = complex(admittance)
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise ValueError(f"admittance {admittance} is not finite")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} is not a positive number")
    if admittance == 0:
        raise ValueError("admittance is zero")
    impedance = 1 / admittance
    if not impedance.imag < 0:
        raise ValueError(f"impedance {impedance:.4g} is not capacitive")
    if not impedance.real > 0:
        raise ValueError(f"impedance {impedance:.4g} has no positive series resistance")
    capacitance = -1 / (2 * math.pi * frequency * impedance.imag)
    return capacitance, -impedance.imag / impedance.real


def read_admittances(path, names, frequency):
    """{name: complex admittance} from a wrdata file at one frequency.

    The file holds one row, with a header, and two vectors for each name:
    NAME_re and NAME_im.
    """
    scale, vectors = read_wrdata(path)
    if not any(isinstance(key, str) for key in vectors):
        raise ValueError(f"{path}: no vector names")
    if scale.size != 1:
        raise ValueError(f"{path}: {scale.size} frequencies, expected one")
    if not math.isclose(float(scale[0]), frequency, rel_tol=1e-9):
        raise ValueError(f"{path}: frequency {scale[0]:.6g} Hz, expected {frequency:.6g} Hz")
    found = {}
    for name in names:
        parts = [vectors.get(f"{name}_{part}") for part in ("re", "im")]
        if any(part is None for part in parts):
            raise ValueError(f"{path}: no {name}_re and {name}_im")
        found[name] = complex(float(parts[0][0]), float(parts[1][0]))
    return found


# ----------------------------------------------------------------------------
#  AC drive and readout
# ----------------------------------------------------------------------------

def gate_drive(tag, level):
    """(source line, admittance expression) of a node g_TAG driven alone."""
    return f"vg_{tag} g_{tag} 0 dc {level:.6f} ac 1", f"-i(vg_{tag})"


def tank_drive(tag, common):
    """(source lines, admittance expression) of nodes tp_TAG and tn_TAG
    driven by one differential volt about common.

    The admittance is that of one side to the virtual ground of a symmetric
    load, I(tank_p) - I(tank_n).
    """
    lines = [f"vp_{tag} tp_{tag} 0 dc {common:.6f} ac 0.5",
             f"vn_{tag} tn_{tag} 0 dc {common:.6f} ac 0.5 180"]
    return lines, f"i(vn_{tag})-i(vp_{tag})"


def control(probes, frequency, data):
    """.control section that writes every probe's admittance to data."""
    lets = [f"let {name}_{part} = {function}({expression})"
            for name, expression in probes.items()
            for part, function in (("re", "real"), ("im", "imag"))]
    vectors = " ".join(f"{name}_re {name}_im" for name in probes)
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                      f"ac lin 1 {frequency:.6g} {frequency:.6g}", *lets,
                      f"wrdata {data} {vectors}", "quit", ".endc"])


# ----------------------------------------------------------------------------
#  Parts of the core
# ----------------------------------------------------------------------------

# The core's inner nets keep their names through extraction, while its
# devices are renumbered and may be split by finger. Parts are therefore
# found by model and nets, never by instance name.

def varactor(elements, side):
    """Varactor device of one side, every finger of it."""
    return netlist.find(elements, "sg13_lv_pmos", ("vctrl", f"gate_{side}", "vctrl", "vctrl"),
                        f"varactor of side {side}")


def branch(elements):
    """Both varactor branches, every element on their gate nets."""
    for side in ("p", "n"):
        gate = f"gate_{side}"
        netlist.find(elements, "cap_cmim", (f"tank_{side}", gate), f"coupling capacitor {side}")
        netlist.find(elements, "rppd", (gate, "vbias", None), f"gate resistor {side}")
        varactor(elements, side)
    return netlist.touching(elements, ("gate_p", "gate_n"))


def varactor_and_branch(elements, suffix, label, vbias, common):
    """(lines, {tag: admittance}) of side p's varactor driven at its gate and
    of both branches driven across the tank, at control node ctl_LABEL, with
    the bias node nbias and tags device_SUFFIX and branch_SUFFIX."""
    lines, probes = [], {}
    tag = f"device_{suffix}"
    source, probes[tag] = gate_drive(tag, vbias)
    lines.append(source)
    lines += netlist.copy(varactor(elements, "p"),
                          {"gate_p": f"g_{tag}", "vctrl": f"ctl_{label}"}, tag)
    tag = f"branch_{suffix}"
    sources, probes[tag] = tank_drive(tag, common)
    lines += sources
    lines += netlist.copy(branch(elements),
                          {"tank_p": f"tp_{tag}", "tank_n": f"tn_{tag}",
                           "gate_p": f"gp_{tag}", "gate_n": f"gn_{tag}",
                           "vbias": "nbias", "vctrl": f"ctl_{label}", "vss": "0"}, tag)
    return lines, probes


def bank_unit(elements, unit):
    """Both halves of bank unit, every element on its switch nodes."""
    nodes = (f"bank{unit}_p", f"bank{unit}_n")
    for side, node in zip(("p", "n"), nodes):
        netlist.find(elements, "cap_cmim", (f"tank_{side}", node), f"Cm of unit {unit} {side}")
        netlist.find(elements, "rppd", (node, f"bandb{unit}", None),
                     f"bias resistor of unit {unit} {side}")
    netlist.find(elements, "sg13_lv_nmos", (nodes[0], f"sw{unit}", nodes[1], None),
                 f"switch of unit {unit}")
    return netlist.touching(elements, nodes)
