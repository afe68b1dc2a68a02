# Run cost and time steps on the kit's RF form

## 1 Cost

The kit's RF form runs a non-quasi-static PSP with gate, bulk and junction resistances, so every RF instance brings
its own internal nodes. With 24 RF instances in the merged core, the core-alone band bench took 81 to 109 CPU-s at
tt against 22 to 29 CPU-s on the quasi-static form, and the loop bench at tt took 1632 CPU-s against about 1100 in
the CI run before (loop bench, old layout with the RF form, extracted core).

Most instances were end fingers. A row's first and last fingers carry their own junction areas and perimeters, so the
finger merge kept them apart, and the 14 fingers of the NMOS pair came out as six instances a side. The junction model
is linear in area and perimeter, so the merge now joins them to their row with the mean geometry, which keeps the
sums. A zero geometry asks the kit to compute its own value, so such fingers join only fingers with zeros in the same
places. The merged core went from 42 instances (24 on the RF form) to 26 (10 on the RF form).

A band-0 run of the core alone at the window's low end (tt, 5.5 ns) gave 8.13146 GHz with the old merge and
8.13125 GHz with the new one, in 11.3 and 5.7 CPU-s.

## 2 Time step

The pump bench reads the oscillator gain from two short open-loop runs at 25 trapezoidal steps a cycle. On the RF form
both stopped on a time step too small about 80 ps after the start, in every sample at tt, while the band bench's runs
at 50 steps a cycle did not. The same deck passed at 50 steps (trap) and at 25 steps with gear. The pump bench now
takes 50 steps a cycle, as the band bench does.

## 3 Operating point of the pump deck

The pump bench holds the core with its tank ends tied, as a load on vmid and vctrl. On the RF form the deck's
operating point failed dynamic and true gmin stepping in both samples at tt and then needed source stepping, which
failed in one sample, and the transient operating point stopped on a time step too small at vmid. The quasi-static
form converged by gmin stepping in the same deck. A nodeset at mid-rail on vmid, vctrl and the tied tank let gmin
stepping find the point at tt. At ss_cold it did not: one of the deck's operating points still failed source
stepping and fell back on the transient operating point, which ignores .ic, and another stopped at the core's tail.
With 10 GOhm on every node in place of 1 TOhm every operating point at ss_cold converged by gmin stepping. The shunts
carry about 60 pA at mid-rail, from the filter's nodes and not through the pump's measured branch, which moves the
filter by far less than a millivolt over the run.

## 4 Shunts of the whole deck

The loop and power benches start the whole deck from an operating point found with 330 nS from every node to ground,
and dropped the shunts at the first time point. On the RF form the power deck at tt then stopped on a time step too
small at 5.3 ns, at ib_vco and in the bias block. With the shunts set to 1 TOhm instead of removed, and with gear in
place of trap, the same deck ran to its end. The shunts now fall to 1 TOhm in both benches, which leaks under 1 pA
from a filter node.

## 5 CPU budget

The RF form roughly doubles the cost of every run that holds the core. A 10 ns stretch of the loop bench's whole
deck at tt took 129 CPU-s with the core on the RF form, 91 CPU-s with only the varactors on it and 71 CPU-s on the
quasi-static form (one run each, on a loaded machine). The bench figures at tt on the drawn core were 1685 CPU-s for
the loop bench against about 1100 before, 408 for the model bench against about 220, 292 for vco_bands against 146,
44 a sample for the pump bench against 20, and 586 for the power bench against 295. Summed over the four corners and
the faults, that puts CI near 250 CPU-minutes against the budget of 190.

Three ways to cut it were tried. Joining the end fingers (section 1) took the merged core from 24 RF instances to
10 and halved the core-alone band bench. Joining the varactors' two geometry groups, whose drain, source and bulk
share one net, would remove only one more instance, so it was not made. Running the bank switches on the quasi-static form saved nothing
measurable and moved band 0 by 75 MHz, because the RF form changes the off switch's capacitance, so the switches stay
on the RF form. Most of the cost lies in the varactors and pairs themselves, whose non-quasi-static model is the
kit's own.
