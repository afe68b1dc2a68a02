# Pump current mismatch at ss_hot after the switch change

After the switches went to 1u NMOS and 4u PMOS, pump_mismatch_corners (at most 5 %) fails at ss_hot. With ten
samples the schematic reads 3.8 to 7.0 % (six outside) and the drawn pump 3.9 to 6.7 % (six outside), so the
layout is not the cause. Every worst point lies at the bottom of the window (0.345 V), where the down current
falls: in the drawn pump's sample 6 it reads 58.5 uA at 0.345 V against 60.8 uA at mid-window, while the up
current stays at 62.6 uA. tt, ff_cold and ss_cold read at most 3.4, 3.6 and 4.2 % on the drawn pump.

The likely cause is the smaller NMOS switch, whose drop at 125 C takes headroom from the cascode xm76 and the
sink mirror when cp_out is low. This was not confirmed by a run with the wider switch, and no fix is made yet
(pump_unit, signoff/chargepump.toml, this branch).
