# Band coverage at ss, 125 C with bcs passives

At the crossing ss_bcs (ss devices, 1.14 V, 125 C, resistors, capacitors and bipolars at bcs) the eight bands of the
extracted core cover 7.400 to 8.110 GHz, so band_cover_low misses 7.32 GHz by 80 MHz (vco_bands, extracted core with
schematic bias, window and divider). Band 7 runs from 7.691 GHz at the window's low trip point to 7.400 GHz at its
high one. At ss_hot, which differs only in the passives (wcs), the coverage starts at 7.174 GHz. The bcs passives raise every
band, which the lower cap_cmim of bcs would explain (resistors and capacitors were not run apart). The high end
keeps 430 MHz of margin while the low end has none.

The model bench at the same crossing cannot lock with the 305 MHz reference (7.32 GHz) and reads the run's length,
16.0 us, as its lock time (lock_time missed; 9.4 and 9.5 us at 312.5 and 320 MHz). The band overlap (82 %) and the
band reserve (63.9 MHz) hold.

## Fix

None here, because the core is not changed in this work. A downward shift of the band plan by about 100 MHz would
cover ss_bcs and still leave the high end above 7.68 GHz at every corner and crossing run (lowest 7.796 GHz at
ff_wcs), to be checked against the coverage margin at ff_cold (7.830 GHz).
