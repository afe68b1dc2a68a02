# Oscillator drift over temperature follows the bias current

The band bench found band 4 at vmid 150 to 175 MHz lower at 125 C than at -40 C with the bias block's ib_vco,
which leaves the band reserve near -100 MHz. The core current moves from about 1.5 mA cold to 2.3 mA hot with
that bias. With an ideal 20 uA into ib at tt the same core held 1.9 mA at both temperatures and drifted by only
25 MHz (higher when hot), so the replica bias of the varactors tracks temperature and the drift comes from the
core current. The frequency falls by roughly 230 MHz per mA of core current, because the swing changes the
average capacitance of the pair and of the varactors.

This is not mended yet. A core current that holds within about 10 % over temperature (a flatter ib_vco, or an
amplitude loop on the tail) would bring the drift to about 40 MHz.
