# vmid sagged under the varactor replica once hold fell

With hold low, vmid rested on the middle tap of the window divider, 16 sections of 20 kOhm, so it had 80 kOhm of
source impedance. The varactor replica of the oscillator core draws its current from vmid, 0.36 to 0.66 uA rather
than the 0.25 uA that its W/L ratio suggests, because the 10 um replica sink and the 0.5 um tail diode do not scale
as drawn. Hand-run operating points of the bias block, the core, the loop filter and the window comparator put vmid
at 0.562, 0.538 and 0.583 V (tt, ss_hot, ff_cold) with hold low, against 0.602, 0.571 and 0.631 V from the hold
buffer. The varactor gates are biased from the replica, so every band moved by about 40 MHz between the band search
and the locked loop.

The divider sections are now rppd w=2u l=7.6u, about 1 kOhm each, so vmid sees 4 kOhm and the replica moves it by
under 3 mV. This costs about 0.1 mW. The mirror load of the hold buffer was widened from 8 um to 10 um at the same
time, which brings the buffer's systematic offset from +1 to +1.8 mV down to within 0.7 mV at every corner, so the
two errors no longer add. A low-current mode of the hold buffer that stays on while hold is low was considered and
not used, because it would put the amplifier's noise, tens of nV/√Hz out to several MHz, onto the varactor bias
above the loop bandwidth.

The bias bench now attaches the core to ib_vco and vmid for its operating points. Its figures on the schematic are
given below, with the bias block's own power.

| Corner | vmid, hold high (V) | vmid, hold low (V) | vmid_hold_delta_mv | Power, hold low (uW) | Power, hold high (uW) |
|---|---|---|---|---|---|
| tt | 0.6007 | 0.5979 | 2.79 | 320 | 560 |
| ss_hot | 0.5695 | 0.5683 | 1.23 | 316 | 580 |
| ff_cold | 0.6305 | 0.6275 | 2.96 | 349 | 588 |

The hold settling of C1 did not get worse: 0.41 us from 0 V and 0.41 to 0.44 us from vdd.
