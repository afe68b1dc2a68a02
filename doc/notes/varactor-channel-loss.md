# Varactor loss hidden by the quasi-static model

The varactors (inversion-mode PMOS, L = 0.5 um, 33 fingers of 2 um) are simulated on the
kit's default transistor model, which is quasi-static and has no gate resistance, so nothing
lies in series with the gate capacitance. The varactor bench at tt on the schematic reads
Qv of 2100 to 7100 over the window from that model. On the kit's RF model (rfmode=1), which
adds the non-quasi-static channel and the gate resistance, the same device gives Qv of 1.3
to 3.6, and Cv of 74 to 431 fF in place of 117 to 387 fF. With its coupling capacitor and
gate resistor the branch has a Q of 1.8 to 3.2. A hand estimate of the channel alone
(inversion sheet resistance near 50 kOhm, L/12W over 33 fingers, about 30 Ohm in series)
gives a Q near 2 at vmid, so the loss is physical and not a quirk of the RF model.

At vmid the two branches then load the tank with about 600 Ohm, close to the coil's own
540 Ohm across the tank. The core-alone deck of the band bench was run once at tt (bands 0
and 7, vctrl 0.6 V, from a script that is not kept) with the RF model on both varactors.
The frequency rose by 350 to 500 MHz, and the peak differential swing fell from 1.09 and
1.05 V to 0.91 and 0.88 V.

The RF model's Q also depends on how the fingers are grouped into instances, because its
gate resistance grows with the finger count of one instance. In one-off AC runs of the
device alone at tt and vmid, one instance of 33 fingers gave Q 1.29 and 33 single-finger
instances gave 3.12. The extracted netlist will move the RF figures by the way it writes the
fingers.

The fix is not made. Shorter channels alone do not help on the RF model: at equal gate area,
L = 0.13 um gave Q 2.9 at vmid with a tuning ratio of 1.4 in place of 5.8. The band plan
and every oscillator bench still run the varactors on the quasi-static model, so their
frequencies and swing are optimistic by about the shift above. Which model the core's
varactors use, and a band plan re-centred on it, remain open.
