# Buried layer of the replica's well tap too close to the varactor tap

The kit's ntap1 cell draws nBuLay 0.24 µm around its diffusion, so every well tap brings buried-layer rules with it.
The replica PMOS of the varactor bias sits in its own well on vmid, and its tap lay 2.3 µm below the varactors' tap
on vctrl. The deck reported NBL.c (3.2 µm of p-well between buried layers of different nets) and NBL.d (2.2 µm
from a buried layer to a well of another net), although the wells themselves kept the 1.8 µm of NW.b1.

The bias row was moved 1.7 µm further down, which leaves 4.0 µm between the two buried layers. Every ntap1 in the
core is 1 µm tall, since a narrower one fails NBL.a on its own.
