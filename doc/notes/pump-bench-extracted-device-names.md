# Pump bench probes on the extracted pump

With the extracted pump in the namlc configuration, the pump bench stopped on its first point with "no such
vector @n.xcp.xm76.nsg13_lv_nmos[ids]". The bench reads the sink and source cascode currents by the schematic's
device names, and the extracted netlist names its devices by Magic's numbers (X20 for the sink cascode, after
the finger merge).

The bench now finds each cascode by its nets (cn, vcn, mn and cpn, vcp, mp) with spice.subcircuit_instance and
probes that instance, which works on the schematic and the extraction alike. A merged instance (m=6) reports
the current of all its fingers, the same as i(vd) in a test deck.
