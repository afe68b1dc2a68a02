# Oscillator drift over temperature follows the bias current

The band bench found band 4 at vmid 150 to 175 MHz lower at 125 C than at -40 C with the bias block's ib_vco,
which leaves the band reserve near -100 MHz. The core current moves from about 1.5 mA cold to 2.3 mA hot with
that bias. With an ideal 20 uA into ib at tt the same core held 1.9 mA at both temperatures and drifted by only
25 MHz (higher when hot), so the replica bias of the varactors tracks temperature and the drift comes from the
core current. The frequency falls by roughly 230 MHz per mA of core current, because the swing changes the
average capacitance of the pair and of the varactors.

ib_vco is now taken 85 % from the pump reference (vdd/2 over rppd, nearly flat in temperature) and 15 % from the
beta multiplier, whose rising share cancels the core's own upward drift. Band 4 then moves by 10.5, 4.0 and 0.1 MHz
at tt, ss_hot and ff_cold. The note on the band reserve holds the figures.
