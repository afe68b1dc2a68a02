# TSPC divide-by-3 needs one non-inverting path

The nine-transistor TSPC flip-flop passes the function of its input latch to its output, so with a NOR, NAND or
inverter in each input latch both next-state functions are inverting. Any such pair of flip-flops maps 00 to 11
and 11 to 00, so a divide-by-3 built that way divides by 2 from either state. The divide-by-3 in tspc_div6 takes
the data of its second flip-flop through a static inverter, which gives the one non-inverting path.

The first version, a <= nor(a, b) and b <= a, put three PMOS in series in the NOR latch and divided correctly up
to about 3.4 GHz at ss_hot. The cell now runs on the inverted states, p <= nand(p, q) and q <= p, with two PMOS in
series, and divides up to at least 3.7 GHz at ss_hot. The state (p, q) = 00 lies outside the cycle and leaves it
on the next clock edge.
