# Varactor bias moved by the tank common mode

With the 1.7 pF coupling capacitors of the short-channel varactor, the loop bench at tt failed lock_sign (−1) and
model_agreement (207.7 % against 20 %). Its transistor run started 14.6 MHz off the lock frequency and drifted by
18.0 ps over the four reference cycles before the step, against 1.4 ps before.

The bench starts the tank at a common mode chosen to cancel the shift of the varactor bias that the swing causes,
taking a third of a tank common-mode step to reach vbias. For a slow step the two gates and vbias share the charge,
so the share is 2 Cc over 2 Cc + 2 Cv + Cbias. With 540 fF couplers and 1.35 pF on vbias that was 0.36. With 1.68 pF
couplers it rose to about 0.6, and the bench's runs read it as 0.55 (a bias shift of +68.9 mV in the probe runs and
−46.5 mV once the start was corrected), so every correction overshot.

The fix is in the circuit. xcbias is now 5.4 pF (72 x 50 um), which brings the share back to about a third. The loop
bench at tt then met every row, with a pre-step drift of 1.30 ps and model_agreement at 2.8 %. The larger capacitor
also slows the replica's return of the bias after start-up by about three times, and it lowered the jitter estimate
of the model bench from 0.421 to 0.338 ps at tt.
