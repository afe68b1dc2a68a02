# TSPC divide-by-2 output duty

The first tspc_div2 gave 44 % (ss_hot) to 47 % (ff_cold) output duty at a 2.1 GHz input. The flip-flop output
falls one stage after the clock edge, through the clocked NMOS, but rises two stages after it, once the
precharged node has discharged. About 55 ps of the 476 ps output half period was lost at ss_hot.

The first inverter of the output buffer is now skewed (0.6 um PMOS, 0.8 um NMOS) so that it falls faster than it
rises. The duty is 50.0 to 50.2 % at 1.7 and 2.1 GHz at tt, ss_hot and ff_cold. tspc_div4 and tspc_div6 use the
same buffer.
