# Varactor rows too far from their well tie

The first drawing of the short-channel varactor (ten rows of 20 fingers of 1 um a side) failed DRC on LU.a, with four
markers at the top rows. The rule allows at most 20 um from any P+ diffusion in an NWell to an nSD tie, and the rows
reached about 25 um above the single ntap1 strip drawn below them.

A second ntap1 strip, 1 um wide, now runs above the top row, with its Metal1 joined to the top bar and to both vctrl
straps, and the NWell is extended over it. With twelve rows every finger lies within about 15 um of a tie, and DRC
and LVS pass.
