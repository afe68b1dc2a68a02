# ============================================================================
#  loopgain.py  pump current and R1 of the loop's proportional path
# ============================================================================

import numpy as np

from namlc import corner, fit, measure, osc

# The sweep starts a decade below the model bench's, so R1 ten times too
# large still puts the zero inside it.
START_HZ = 1e3
STOP_HZ  = corner.FILTER_STOP_HZ

# ----------------------------------------------------------------------------
#  Filter about vmid
# ----------------------------------------------------------------------------

def filter_deck(header, netlist, vdd):
    """The loop filter with hold low, driven at cp_out about vmid.

    vmid comes from a bias block of its own, which also sets the filter's
    vmid port. An ideal capacitor of the core's size loads vctrl, so the
    sweep reaches a few times the third pole, as fit.filter_values needs.
    """
    lines = [corner._head("loop gain bench, loop filter about vmid", header, netlist),
             f"vsup vdd 0 {vdd}",
             f"vhi  high 0 {vdd}",
             *corner._bias("", "0"),
             *corner._loads(corner.BIAS_PORTS),
             "",
             "ecp  cp_dc 0 vmid 0 1",
             "vcp  cp cp_dc dc 0 ac 1",
             "xlf  cp vctrl vmid 0 high vdd 0 loopfilter",
             f"cvco vctrl 0 {osc.CORE_VCTRL_F:.4g}",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "op",
             "wrdata filter_op.txt v(vmid) v(cp)",
             f"ac dec 6 {START_HZ:.6g} {STOP_HZ:.6g}",
             "wrdata filter_ac.txt real(i(vcp)) imag(i(vcp)) real(v(xlf.c1)) imag(v(xlf.c1))"
             " real(v(vctrl)) imag(v(vctrl))",
             "quit",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def read_filter(result):
    """vmid and the filter's R1, C1, C2, R3 and C3 from a run of filter_deck."""
    _, op = result.data[0]
    sweep, ac = result.data[1]
    vmid = measure._vector(op[0], "vmid")
    if vmid.size != 1:
        raise ValueError("the operating point holds more than one vmid")
    admittance = -(ac[0] + 1j * ac[1])
    values = fit.filter_values(sweep, admittance, ac[2] + 1j * ac[3], ac[4] + 1j * ac[5])
    return float(vmid[0]), values


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def figures(vmid, vdd, volts, source, sink, r1):
    """Pump current at vmid (mean of source and sink, as the model's loop
    analysis takes it), R1, and their product, also as a share of vdd."""
    volts, source, sink = fit.pump_table(volts, source, sink, vdd)
    if not 0.25 * vdd <= vmid <= 0.75 * vdd:
        raise ValueError(f"vmid {vmid!r} V lies outside the middle half of the supply")
    if not np.isfinite(r1) or r1 <= 0:
        raise ValueError(f"R1 must be positive and finite, not {r1!r}")
    up = float(np.interp(vmid, volts, source))
    down = float(np.interp(vmid, volts, sink))
    if up <= 0 or down <= 0:
        raise ValueError("the pump current at vmid is not positive")
    icp = 0.5 * (up + down)
    return {"vmid_v": vmid,
            "icp_source_ua": up * 1e6,
            "icp_sink_ua": down * 1e6,
            "r1_kohm": r1 / 1e3,
            "icp_r1_mv": icp * r1 * 1e3,
            "icp_r1_vdd_pct": 100 * icp * r1 / vdd}
