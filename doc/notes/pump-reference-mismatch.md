# Pump current units too small for matching

The pump's source and sink currents came from 5u/1u NMOS units (the reference diode and the unit that feeds the
PMOS reference) and 12u/1u PMOS units. With mismatch, the source and sink of one sample differed by 3 % (one sigma),
and by up to 6 %. The difference flows into the dummy-node follower while both pumps are idle, which moves dum off
cp_out, and it flows into the filter during the reset overlap. On the pump bench ten samples at ss_hot reached a
static phase error of 46.4 ps, against 22.7 ps without mismatch.

Every unit that sets the two currents is now 10u/2u (NMOS) or 24u/2u (PMOS), four times the area at the same W/L,
which halves the spread. The worst of ten samples at ss_hot fell to 38.3 ps with this change alone.
