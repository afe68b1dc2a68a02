# cml_div2 second stage at ss, 125 C with low rppd

At the crossing ss_bcs (ss devices, 1.14 V, 125 C, resistors, capacitors and bipolars at bcs) the cml_div2 block
bench showed the second stage (scale 0.67) dead at 6.8, 7.5 and 8.4 GHz (div2_ok = 0) and in all four power-up
states. Its outputs sat at 0.97 V with 66 mV of differential swing at 7.5 GHz, while the first stage divided with
0.40 V. The same stage works at ss_hot, which differs only in the passives (wcs).

The load resistors are rppd, 500 Ohm / scale. At bcs they are lower, so the swing and the loop gain of the hold pair
(its gm times the load) fall together. The second stage is clocked by the first stage's 0.4 V swing rather than by
the tank, so its clock sinks are driven less hard and its current is lower. At ss, 125 C the hold pair's loop gain
then drops below one, the latch no longer regenerates and both outputs follow the clock in a balanced state. In a
copy of the bench's 7.5 GHz deck, rppd at wcs alone brought the second stage back (0.36 V), and cap_cmim at wcs alone
did not (26 mV).

## Fix

The hold pair of the latch is widened from 8 um to 12 um (six 2 um fingers, as before). This raises the hold loop's
gain at the same current, adds no load to the tank and leaves the output common mode where the output selector
needs it. A 15 % larger load resistor also worked (0.34 V) but lowered the outputs' common mode by 35 mV at ss_hot,
where the selector has the least headroom, and more clock-sink width loads the tank.

The cml_div2 block bench after the change is listed below (second stage at 7.5 GHz, 0.6 V tank swing).

| Corner | div2 at 6.8 / 7.5 / 8.4 GHz | swing1 at 7.5 GHz | swing2 at 7.5 GHz | power-up states | range |
|---|---|---|---|---|---|
| tt | all divide | 0.720 V | 0.594 V | 4 of 4 | 5 to 11 GHz |
| ss_hot | all divide | 0.553 V | 0.434 V | 4 of 4 | 5 to 11 GHz |
| ff_cold | all divide | 0.815 V | 0.667 V | 4 of 4 | 5 to 11 GHz |
| ss_bcs | all divide | 0.502 V | 0.303 V | 4 of 4 | 5 to 11 GHz |

Before the change the second stage swung 0.554, 0.421 and 0.629 V at tt, ss_hot and ff_cold. The first stage's
current at tt grew from 2.94 to 3.05 mA. The figures are from the schematic netlists, runs of cml_div2 (block bench)
on the commit that widened the pair.

The output bench, which holds both stages, the output selector and the converters, still meets its rows at the
three corners after the change (schematic, runs of output on the same commit). The narrowest fabric-clock pulse
over the half-period reads 0.980, 0.812 and 0.979 at tt, ss_hot and ff_cold, the count error 0 and the smallest
swing 109.4, 104.8 and 109.1 % of vdd.
