# Drawing of the pump's dummy-node amplifier

The two dummy-node followers were replaced in the schematic by a two-stage amplifier (xm90 to xm105, xr3, xc4,
xc3), and the switches shrank to 1u NMOS and 4u PMOS. The drawn pump keeps the amplifier in three rows of its own
at the top: the vdd-well PMOS devices with the 96u output device, the PMOS input pair, and the NMOS devices with
the nulling resistor xr3. The PMOS pair (xm96, xm97) has its bulk on its tail tp, so its row has an n-well and an
ntap strip of its own tied to tp. The Miller capacitor xc4 (28 x 28 um) lies over the trunks with the other three,
which widened the trunk area to its plate. The input devices stand at the right ends of their rows, next to the
pins.

The first extraction gave cp_out 37.9 fF of wiring, 9.0 fF of it to tp and 4.5 fF to na, whose trunk stood
beside the cp_out trunk. A free pitch beside the cp_out trunk and a free track between tp and cp_out in the pair's
channel brought it to 34.0 fF (16.0 fF to vss, 7.7 fF to tp), against 22.6 fF with the followers. The drive nets
read 1.8 fF (dn), 2.3 fF (dnb), 2.7 fF (up) and 2.4 fF (upb). DRC and LVS are clean (signoff, this branch).
