# Post-divider state at the operating point

## 1 Failure

The output bench starts from the operating point with out_en low, yet clk_out moved before the
first enable. The retiming latches of the clock gate (hold, gate and gateb) and the
synchronising flops are bistable, so the operating point could put them in any state, including
one that disagrees with its own input. At ss_hot the gate latch was holding (ckc high) with the
gate open while holdb already asked for it closed, so ckx passed straight to clk_out, which
started high and fell when the clock first went low (0.67 ns). At ff_cold the hold latch was
holding the open level while run was low, and the select latches held the /8 setting, so one ck8
pulse reached clk_out (1.30 to 1.56 ns) before the pipeline closed the gate. A supply ramp
leaves the same latches in an unknown state, so the product had the same fault.

## 2 Fix

Only the closed state now survives without a clock. The gate, gateb and hold latches keep the
closed level always and the open level only while their own input still asks for it, and each
carries a leak of about 0.1 µA towards the closed level. The latches of the three synchronising
flops keep only a low level, and a held high drains through a leak of about 50 nA. The leaks are
mirrored from one 0.15/10 µm PMOS (0.3 to 0.9 µA over the corners), so they add about 2 µA to
the block. In normal operation every open level is either held by its keeper or refreshed within
half a clock cycle (520 ps at /8), so the droop is a few tens of millivolts.

Dropping the open-level keeper of the gate latches altogether was tried first. The gate then
floated during the high phase and ckx coupled into it through the pass gate, which moved the /2
pulses at ss_hot by up to 4 ps.

## 3 Hold latch at tt

The flops' new latches moved run 11 ps earlier at tt, which exposed a narrow setup margin at the
hold latch. Run rises with a 150 ps edge from 33 ps into the latch's 123 ps transparent phase,
so holdb is still halfway when the latch closes. With the keeper of 0.3 µm holdb stayed near
0.5 V through the low phase and half opened the gate, and the first pulse after the enable came
out 117 ps wide (ratio 0.899). The hold latch now has a keeper of 1.2 µm, which pulls holdb back
up during the low phase while the gate stays below 0.11 V, so the gate opens cleanly one cycle
later.

Run follows the rise of ckc ahead of its ck8 edge by 213 ps at ff_cold, 294 ps at tt and 427 ps
at ss_hot. The spread is most of a /2 period, so some corner will always land near the closing
edge of the hold latch. That margin has no row and stands as a weak spot in the pending list.

## 4 Results

The output bench gives these figures (`signoff sim signoff/namlc.toml output`, schematic).

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---:|---:|---:|---:|---:|---:|
| startup_edges | 0 | 0 | 2 | 0 | 2 | 0 |
| narrowest_pulse_ratio | 0.980 | 0.977 | 0.818 | 0.814 | 0.978 | 0.977 |
| count_error | 0 | 0 | 0 | 0 | 0 | 0 |
| swing_min_pct | 109.4 | 109.4 | 105.5 | 104.8 | 109.1 | 109.1 |

The figures before the fix for startup_edges were taken with the same measurement from the
waveforms of the earlier runs. At ss_hot the narrowest pulse is now the first one after the
first enable (106.0 ps against 108.7 ps before), because the larger keeper loads holdb. With the
clock standing and every open state forced at the start, a transient of the post-divider alone
(outside the benches, schematic) closed the gate within 0.30 µs at ss_hot, 0.16 µs at tt and
0.08 µs at ff_cold. A clock that already runs while the supply ramps, before the leaks have
acted, was not simulated.
