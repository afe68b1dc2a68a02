# Whole-deck run halted on the feedback edge

## 1 Failure

The loop bench's transistor run at ff_cold stopped 38 ps after the first feedback edge with a time step
of 3.3e-24 s ("Timestep too small", trouble reported at ref_in), and the power bench at tt stopped in the
same way 5.3 ns into its run (trouble at the core's band switch sw0). Both decks hold the extracted pump
and core. In the CI run on 361e4d2 these two failures left lock_corners, lock_count, lock_sign,
lock_start_error, model_agreement and power without a value.

## 2 Cause

Both decks start the reference on the first rising feedback edge. The control script halted the run
with `stop when v(fb_ck) > vdd/2`, that is halfway up an edge of about 30 ps, and resumed it from there.
Reruns of the ff_cold transistor deck to 7 ns (1.5 CPU-minutes each) separated the cause.

| Change to the deck | Result |
|---|---|
| none | step collapse at 4.546 ns |
| bench hold opened 100 ps later, or train 27 ps later | step collapse at 4.545 to 4.547 ns |
| no train and no hold release after the halt | step collapse at 4.547 ns |
| sparse solver in place of KLU, gear in place of trapezoidal, schematic pump | step collapse at 4.508 to 4.514 ns |
| shunts after the start at 1 GOhm in place of 1 TOhm | step collapse at 4.508 ns |
| no halt on the edge (halt at 4.6 ns) | reached 7 ns |
| halt once fb_ck passes 0.95 vdd, falling halt at 0.05 vdd | reached 7 ns |

The collapse follows the halt in the middle of the edge, whatever is changed after it.

## 3 Fix

The loop and power benches share one start sequence (start_on_feedback in the loop bench's decks). It
halts once the feedback has passed 0.95 vdd, reads the edge's crossing of vdd/2 from the saved wave
for its log line, and starts the reference 10 ps after the halt, about 45 ps later than before at ff_cold.
The falling halt, where the detector is cleared, moved to 0.05 vdd. The power bench also takes the loop
bench's clearing, which waits for the feedback to fall before it clears a dn left set. At tt the power
bench then ran through (13.37 mW, schematic of every block but the extracted core and pump, before the
halt moved to 0.95 vdd).

## 4 Collapse after other halts

The halt at 0.95 vdd did not end it. At ss_hot the transistor run's step collapsed 10 ps after that halt
(trouble at the bias block's vbn), where the feedback edge is slower. Reruns of the ss_hot deck to 19 ns went
through with the halt at 0.8 and 0.99 vdd, and stopped again with it at 0.65 vdd, that time at a plain halt at
19 ns. A collapse can therefore follow any resume, and its place moves with the time points. The loop bench
runs a transistor run whose step collapsed once more with its step limit 1.13 times shorter, which moves every
time point, and stops at a second collapse. The four corners of the loop bench on this design needed no
second run.
