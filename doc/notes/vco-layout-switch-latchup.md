# Band switches beyond the latch-up distance of a substrate tie

With substrate ties only under the tail rows and under the band inverters, the kit's deck flagged LU.b in the upper
switch rows of band unit 2, in the middle of the 32 µm tall bank (the rule allows 20 µm from any N+ diffusion to a
pSD tie). The bank holds N+ diffusion only in its switch rows, which stand between the capacitors on the axis.

A ptap1 strip of 15 µm now lies between units 1 and 2, with a Metal2 line to the vss trunks at both edges, and the
deck finds no LU.b. The strip adds 1.2 µm to the height of the bank.
