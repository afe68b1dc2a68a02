# Bank switch rows beyond the height of their capacitors

The larger switches of the band plan are drawn in rows of 21 fingers of 2 µm, two rows for unit 0, four for unit 1
and eight for unit 2. Units 1 and 2 then became taller than their capacitors, with 14.1 and 28.2 µm of rows beside
plates 13.2 and 15.2 µm tall. Each drain and source bar reached its plate through a straight Metal5 tab, so the tabs
of the outer rows passed above and below the plate and ended in the open.

The first LVS of the drawing found 20 kinds of NMOS against 14 in the schematic and 32 nets against 26. Six bars were
floating, the outer drain bars of unit 1 and the two outer bars at each end of unit 2. DRC reported M5.b at two
places where a tab ended 0.06 µm beyond the corner of a plate.

A Metal5 line now runs along the inner edge of each plate and spans the tabs of every row of its unit. DRC and LVS
are clean after it.
