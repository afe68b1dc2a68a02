# Post-divider flops at the full output rate

The first post-divider synchronised its enable with three static master-slave flops clocked
by the selected clock. At tt with the /2 tap (3.84 GHz), each flop took about two clock cycles
to pass a change, so the gate opened 3.4 ns after out_en and closed 1.5 ns after it, and the
last flop's output moved at random points of the cycle, where it could reach the clock gate
as it closed. A static flop needs about eight gate delays, more than the 260 ps period.

The synchronising flops now run on ck8, which is half the rate of ck or slower. Their output
reaches the gate through two clocked-inverter latches on the selected clock, one transparent
while it is high and one while it is low, so the gate changes only in the low phase and each
latch is one gate delay from the clock edge.
