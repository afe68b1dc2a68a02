# Operating point of the whole transistor deck

The operating point of pll_core failed dynamic gmin stepping, true gmin stepping and source stepping, and
ngspice then spent over 13 CPU-minutes in its transient operating point without finishing. The dynamic
nodes of the TSPC dividers have no DC path, and a divider's feedback loop has no stable DC state, so the
matrix is near singular. The transistor run of the loop bench sets `.option rshunt=1e8`, which adds 10 nS
from every node to ground. With the block versions of the first runs 1e9 was enough (2.4 s by dynamic gmin
stepping); after later block changes only 1e8 converged, by source stepping in about 30 s. The shunt leaks
6 nA from vctrl, which offsets the locked phase by about 0.3 ps.
