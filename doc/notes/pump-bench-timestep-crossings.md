# Pump bench stops at three crossings

The pump bench, run with two mismatch samples at each crossing, stopped with "timestep too small" in ngspice at
ss_cold (both samples, at 11.3 ns, node vleak#branch), at ss_bcs (second sample, at 3.4 ns, vleak#branch) and at
ff_hot (first sample, at 6.6 ns, xbias.vbn, after a warning of the kit's resistor model in the core's rppd). It ran
at ff_wcs (static phase error 8.4 and 17.0 ps, reference spur -96.0 dBc). Both ref_spur and static_phase_error were
therefore unmeasured at three crossings. ss_cold has since become a signoff corner, where the ten samples ran on a
later version of the bench.

## 1 Cause at ff_hot

Ten samples at ff_hot on the design before the change to the detector's dnb stage stopped in four cases (samples 1,
4, 6 and 9), each exactly at 3.375 ns plus a whole number of reference cycles, in the first or a later run of the five. That
instant is a breakpoint of the bench's feedback gate source, where it starts to rise again after the ramp has
wrapped. Nothing moves in the circuit then (the bias nodes were constant to five digits over the 250 ps before), and
raising the Newton iteration limit did not help. Just before the stop ngspice reported a singular matrix at the
internal node of the kit's rppd model in one core resistor (x353, the 40u/0.5u bias resistor from bank0_p to bandb0),
which sits at the supply when band 0 is off. The node named with the stop, xbias.vbn, is only the first that failed
the convergence test. The same run passed with Gear integration, without KLU, with the default truncation tolerance,
or with the gate's breakpoint moved by 20 ps, so the failure is a numerical one in the bench's session and not an
instability of the circuit. The stop at ss_bcs, at 3.4 ns, lay at the same
breakpoint.

## 2 Fix

The pump bench now sets rshunt=1e12, a 1 TOhm conductance from every node to ground, which keeps the matrix regular
at that resistor node. It carries 1 pA a volt, some 10^-6 of the charge of a cycle. Sample 1 at ff_hot, rerun alone
with the shunt, passed its first run.

## 3 Results

With the shunt and the present detector and pump, every run of the crossings completed. The table gives the
figures of `signoff sim benches/crossings.toml pump --corner C --samples 2` (schematic detector and pump, extracted
core).

| Crossing | Samples measured | Worst static phase error | Highest reference spur |
|---|---|---|---|
| ff_hot | 2 of 2 | 30.3 ps | -99.9 dBc |
| ss_bcs | 2 of 2 | 18.0 ps | -95.9 dBc |
| ff_wcs | 2 of 2 | 20.6 ps | -107.4 dBc |

Ten samples at ff_hot (`--samples 10`), of which four had stopped before, all measured, with offsets from -35.9 to
-17.1 ps and the highest spur at -98.5 dBc. The top of the window sets every one of them, so ff_hot keeps the least
margin of all corners and crossings (see the note on the follower offset).
