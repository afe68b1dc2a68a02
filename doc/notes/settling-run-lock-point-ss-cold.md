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

## 3 State

lock_corners at ss_cold stays open. Fine time points through the detector's edges over the last 40 cycles
only, after a coarse acquisition, are the next thing to try, since the lock point then moves by a few
picoseconds at most. The loop took about 90 cycles to creep the last 7 ps in the run above (cycles 100 to
190), so such a window would have to start some 100 cycles before the end.
