# Tail node drawn in two halves and mirror diode without a source

The first LVS of the drawn core found 15 kinds of NMOS against 14 in the schematic, once parallel devices were merged. The tail
node had come out as two nets: the drain bars of the left and right tail rows stop short of the axis, where the
mirror diode sits in the upper row, so nothing joined the halves, and each half of the cross-coupled NMOS pair had
a tail of its own. The diode's source bar, 0.3 µm wide around its one source strip, did not reach the shared source
bar of the tail rows either, so the diode had a floating source.

The drain bars of the lower tail row, which have nothing between them on the axis, now run through, and the shared
source bar runs under the diode. The tail node then carries the current of both halves through the lower bars and
the Metal2 straps between the rows.
