# PFD reset pulse too long

The first reset path (NAND, three inverters at l=0.2u and two output inverters) gave a 406 ps up/dn pulse at tt, against the 100 to 150 ps aimed for. The delay sits mostly outside the chain: the precharged node drives five gates plus the keeper, and the reset line drives eight 2 um switch gates.

The chain is now two minimum-length inverters, which gives about 255 ps at tt and 360 ps at ss_hot. Shortening it further needs a lighter load on the precharged node and on the reset line.

The delay chain is now gone. The nand drives rstb directly and a 2u/1u inverter (upi, dni) is the only reset-path
load on each precharged node, so the path is qu, upi, the nand and the precharge of qu. The switch overlap at the
pump fell from about 257 ps to about 175 ps at tt in a single-path run.
