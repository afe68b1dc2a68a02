# Settling run's lock point at ss_cold

At ss_cold the settling run holds its phase steadily away from the static offset that the static run gives,
so settle_error_ps misses its 5 ps limit although the loop has settled. On the release design the run held
22.0 ps against a static offset of 27.0 ps (error 5.10 ps). With the detector's wider dnb pull-up the static
offset fell to 16.2 ps and the settling run held 9.2 ps (error 7.61 ps), flat within 0.2 ps from cycle 190
to 230. With the follower's wider loads and the bias block's vdd/2 reference as well, the offset read 17.1 ps
and the error 8.05 ps (loop bench, signoff sim at ss_cold, schematic).

## 1 Which offset is right

The static run was repeated by hand at ss_cold with other step limits (schematic, five copies, offset read in
the fifth cycle). Its reading has converged at 10 ps, and it stays within 1.2 ps over 250 ns of pulsing, most
of it from cp_out drifting open loop, so the static run is right and the settling run's lock point is not.

| Deck | Step limit | Release detector (ps) | Wider dnb pull-up (ps) |
|---|---|---|---|
| static run | 5 ps | 27.1 | |
| static run | 10 ps | 27.0 | 16.2 |
| static run | 20 ps | 24.2 | |
| static run | 50 ps | 8.4 | |
| static run, trtol 1 | 50 ps | 25.7 | |
| static run | 200 ps | 8.3 | 18.0 |
| static run with the oscillator model's time points | 200 ps | | 14.2 |
| static run with the oscillator model's time points | 10 ps | | 16.4 |
| as above, with a time point every 10 ps over 640 ps after each reference edge | 200 ps | | 16.9 |

The detector's net charge a cycle at ss_cold depends on where the time points fall through its edges, by up
to 19 ps of offset with the release detector and 2 to 4 ps with the wider pull-up. The settling run runs at a
200 ps step limit with the oscillator model's points, which is where the readings spread most.

## 2 Attempt

The settling run was given the same fine points as the last row (sixteen pulse sources at the reference
period, each marking four points 10 ps apart). It cost about 2 CPU-s a reference cycle, three times as much
as before, and at 220 cycles its mean was still moving by 0.9 ps in 20 cycles, so it was stopped and the time
points were taken out again. A settling run read from a static offset of its own time points is no cure
either, because the oscillator model's points fall differently in the two decks (14.2 ps open loop against
9.2 ps closed).

## 3 Fine tail

The settling run now keeps its coarse acquisition at the 200 ps step limit and switches to fine time points
once it has settled. Sixteen pulse sources each mark four points 10 ps apart, together one point every 10 ps
over the 640 ps from each reference source edge. A pulse source that is altered during a run only places new
points from its next pending point on, so the markers run from the start every 20th cycle, a quarter period
after the edge where the detector is quiet, and the switch moves them onto the edges at every cycle. The
settling test then starts again on windows that lie wholly in the fine part, and the run still stops by count.
The bench fails if the last 20 cycles did not all run on fine points.

A first version placed the coarse bursts on the edges. At ss_cold its coarse run then held a spread near 2 ps
against the test's 1 ps and would not have settled, so the bursts were moved to the quiet quarter.

The figures below come from the loop bench (signoff sim, schematic, design with the follower's wider loads).
The coarse-only and fine-tail runs at a corner used the same netlists.

| Corner | Coarse settled (cycles) | Fine cycles | Run ended (cycles) | settle_offset_ps | settle_mean_ps | settle_error_ps | settle_cpu_s | cpu_s |
|---|---|---|---|---|---|---|---|---|
| ss_cold, coarse only | 210 | 0 | 230 | 17.08 | -8.05 | 8.05 | 174 | 1088 |
| ss_cold, fine tail | 240 | 110 | 370 | 17.08 | -0.80 | 0.93 | 361 | 1204 |
| tt, coarse only | 410 | 0 | 430 | -5.51 | 0.87 | 0.95 | 317 | 1174 |
| tt, fine tail | 400 | 80 | 500 | -5.51 | 1.69 | 1.74 | 417 | 1277 |
| ss_hot, fine tail | 350 | 110 | 480 | 3.41 | 0.66 | 0.73 | 440 | 1291 |

At ss_cold the fine tail moved the lock point by about 9 ps onto the static offset, and the loop took 90 fine
cycles to settle there. The fine cycles cost about 1.5 CPU-s each against 0.75 CPU-s for the coarse ones.

## 4 State

lock_corners meets its limit at ss_cold and tt with the fine tail. The settling run costs about 100 to 190
CPU-s more a corner than before. At tt the fine tail moved the lock point by 0.8 ps.
