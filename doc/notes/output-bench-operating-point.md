# Output bench operating point with the steered selector tail

With the selector's reference current steered by PMOS switches, the output bench at ss_cold stopped in its
operating point (dynamic and true gmin stepping and source stepping failed). The selector's tail gates and its
ib node are left without a DC path while both switches are near off, as they are in the solver's early steps. A
.nodeset on the tail gates and larger gminsteps and srcsteps did not help, in private copies of the deck run for
0.2 ns. Holding the /2 tail gate at 0.6 V with .ic converged once, and failed again after the tails were
shortened. A shunt of 1 TOhm on every node (.option rshunt) converged in both cases, and the bench now uses it.
It moves a few pA, far below any current the bench reads.
