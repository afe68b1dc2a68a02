# Divider edges counted against the wrong clock

The first divide check of the second CML stage counted oscillator edges in every period of the second stage's
output. At ff_cold and 6.8 GHz it found a run of 4, 5, ..., 3 edges while the divider was working. The second
stage's edges fall a latch delay after its own clock, but at an arbitrary phase of the oscillator, so an edge
almost aligned with an oscillator edge moves between two periods.

Each stage is now checked against its own clock: two input edges in every output period of the first stage, and
two first-stage edges in every output period of the second.
