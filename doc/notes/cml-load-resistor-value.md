# rppd load sized from the sheet resistance alone

The first load resistors of cml_div2 were 2 um wide and 1.3 um long, taken as 375 Ohm from a sheet resistance
guess. They measure 203 Ohm at tt. The hold pair's loop gain stayed below one, so the latch did not regenerate and
the divider failed below about 5 GHz while it still toggled near its self-resonance.

A 2 um wide rppd measures about 129 Ohm per um of length plus 35 Ohm for the two heads at tt (203 Ohm at 1.3 um,
423 Ohm at 3 um). The load length is now computed from that fit in the subcircuit, and every new resistor value is
checked with an operating point before use.
