# Oscillator runs of the model fit

The model bench needs every band across the control window at each corner, and the open-loop transistor run of
the oscillator costs about 1.1 CPU-s a nanosecond at tt. Twenty-four runs of 10 ns would take most of the bench's
4 CPU-minutes, and a free run of that length reads the frequency 15 to 25 MHz off in a way that depends on the point,
because three nodes are still settling.

| Node | Time constant | Effect on a free run |
|---|---|---|
| Varactor bias (vbias), kicked up 40 to 50 mV by the growing swing | about 300 ns | about 40 MHz high at 20 ns |
| Tail and tank common mode, moving to their oscillating values | about 7 ns | 8 to 15 MHz low at 10 ns |
| Control node, kicked by the varactor charge through R3 | 3 to 5 ns, slowest near vmid | a few MHz at 5 ns |

The bench therefore holds vbias at its operating point with a source, and runs band 4 at vmid for 20 ns. The other
runs last 6.5 ns and start from that run's tail voltage and tank common mode, with the deck's usual kick about them,
and are read from 5 to 6.5 ns. There are fourteen short runs: every band at vmid, band 4 at the window's trip points
and halfway to them, and bands 0 and 7 where they reach the lock range (the high and the low trip point). A three-window
extrapolation was tried for the short runs and dropped, because the settling at ss_hot and ff_cold was not
geometric and the fit refused or overshot.

Every band's curve comes from a tank model. The bank and the varactors load one tank, so 1/f² of every band moves by
the same amount with vctrl - vmid. That shift is a cubic through band 4's five points, and each band adds its own
1/f² at vmid. A cubic in vctrl - vmid is then fitted to each band for the Verilog-A model, within 0.6 MHz.

| Figure (MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Short run of band 4 at vmid less the 20 ns run | +8.2 | +9.4 | +5.7 |
| Bands 0 and 7 at the trip points, tank model less run (worst) | 1.8 | 2.8 | 1.4 |

In hand-run 30 ns runs at the three corners the short runs read 0 to 8 MHz high, most at vmid, so the gain near
vmid comes out about 2 % high, which errs towards a wider loop. With vbias held at its operating point the frequency
is estimated to sit about 10 MHz below the value to which a free run decays over some 300 ns (from the 400 ns run
in the note on settling of the open-loop oscillator runs), so the model's bands are about that much lower than the
locked loop's.

## Check against settled runs at ss_hot

When the model's step response missed the transistors' at ss_hot by 26 %, the model's band 5 was checked against
settled transistor runs near its lock voltage. Each run held vbias at the fit's operating point (0.1950 V), started
from the long run's tail and common mode, and lasted 30 ns, and its three windows from 24 to 30 ns agreed within
0.1 MHz. The table below gives the last window.

| vctrl (V) | 0.52 | 0.53 | 0.54 | 0.55 | 0.56 |
|---|---|---|---|---|---|
| Transistors, vbias held (GHz) | 7.5171 | 7.5077 | 7.4983 | 7.4890 | 7.4796 |
| Model (GHz) | 7.5238 | 7.5145 | 7.5052 | 7.4958 | 7.4864 |

The gain from 0.53 to 0.55 V is -936 MHz/V in both, so the tank model and the cubic hold the slope near vmid to
0.1 %. The model's band lies 6.7 to 6.8 MHz above the settled runs, as the short runs read high near vmid, and it
therefore locks about 7 mV higher (0.546 V against 0.538 V). That moves the gain at lock by under 0.5 %. The miss
came from the detector's part of the fit instead (see the note on the detector gain near lock), and the oscillator
runs were left as they are.
