# Ideal wire loads in the pump's schematic

The first LVS run of the drawn charge pump stopped before comparing anything, because the schematic held three
ideal capacitors that no layout can draw: cw_cn (3 fF on cn), cw_cpn (3 fF on cpn) and cw_out (10 fF on cp_out).
They stood for the wiring while the pump existed only as a schematic.

They were removed from circuits/chargepump.sp. Every bench that holds the pump now simulates its extracted
netlist, which carries the drawn wiring instead: 8.4 fF on cn, 13.5 fF on cpn and 22.6 fF on cp_out (Magic,
capacitance only, this branch).
