# Band switches beyond the latch-up distance of a substrate tie

LU.b allows 20 µm from any part of an N+ diffusion outside the wells to a pSD tie. The bank holds N+ diffusion only
in its switch rows, which stand between the capacitors on the axis, and band unit 2's rows are 29 µm tall.

Cause: the ties above and below unit 2, the ptap1 strip between units 1 and 2 and the band inverters' tie, lie
42 µm apart, so the middle of unit 2's rows lay 20.66 µm from the nearest of them. The kit's deck does not flag
this: its LU.b marks an N+ shape only when no part of the shape comes within reach of a tie, and each N+ shape
there has a part within reach. A distance taken from each part of the diffusion flagged it at (0, -79.15).

Fix: a ptap1 column of 0.6 µm stands 0.8 µm beside unit 2's rows on each side, joined on Metal1 to the strip, and
every part of their diffusion lies within 6.3 µm of it. The column ends 0.5 µm below the strip's diffusion, so
that the two pSD shapes stand 0.44 µm apart (pSD.b asks 0.31 µm). It adds 0.4 fF from each unit-2 plate to vss
(extraction of the core, `make extracted`).

On the core as built, each part of an N+ diffusion outside the wells lies at most 17.05 µm from a ptap, the pair's
NMOS rows below the vdd well setting that figure, and each part of a P+ diffusion in a well at most 16.31 µm from a
well tap; the charge pump reads 7.17 µm for both. These figures come from sizing the ties of the built GDS in
KLayout and taking what is left of the diffusion, a script run by hand and not kept in the tree. Signoff's drc runs
the kit's deck, whose LU.b is the shape-wise test above.
