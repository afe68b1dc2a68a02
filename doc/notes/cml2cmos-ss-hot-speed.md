# cml2cmos at 4.2 GHz and ss_hot

The first cml2cmos used a differential pair with a PMOS mirror load and four inverters. At ss_hot with a 4.2 GHz
input its output stayed low. The mirror side of the amplifier rose much more slowly than it fell, and the inverter
chain at 1.14 V and 125 C could not reach full swing in a half period of 119 ps. A five-stage ring of 1 um / 2 um
inverters runs at 26 ps a stage at tt and above 30 ps at ss_hot.

The amplifier now has resistive loads, so both edges are alike, and its output is AC-coupled onto a slicer whose
bias comes from a replica of the slicer, followed by one driver. This works at tt and ff_cold at 4.2 GHz and at
every corner at 2.1 GHz. At ss_hot the 4.2 GHz case still fails: the amplifier gives 0.57 V of swing from the
0.46 V input, the slicer does not switch fully and cycles are lost (c2c_4g2_every_cycle = 0). This is open.

## Fix

The slicer and driver had fingers of 2 to 3 um, and the kit's model adds a gate resistance that grows with
finger width (see the note on narrow fingers). With every switching device in fingers of 0.5 um and the sizes
unchanged, the 4.2 GHz case switched fully at ss_hot, but the duty cycle was 53.8 % there and 53.5 % at tt. The
slicer's output n1 did not reach the rails and was not centred on the driver's trip point, so the driver cut it
off-centre. With an ideal input of 0.38 V peak-to-peak at a common mode of 0.95 V the duty cycle at ss_hot grew to
57.7 % and the output low to 0.06 V.

Slicers on both phases with a pair of cross-coupled inverters between their outputs were tried next, to pull the
two edges together. With 0.5 um / 1 um inverters the pair latched at ss_hot and the output stayed high, so this
was dropped.

The slicer is now held at its trip point by a 20 kOhm rppd from its own output instead of by the replica, which
is removed. The mean of n1 then equals the slicer's trip point, which is also the driver's, so the driver cuts
n1 at its middle. The resulting figures from the cml2cmos block bench are listed below (4g2 is the converter on the
4.2 GHz tap into 10 fF, 2g1 the one on the 2.1 GHz tap into 6 fF).

| Corner | 4g2 duty | 4g2 high / low | 4g2 power | 2g1 duty | 2g1 high / low | 2g1 power | every cycle |
|---|---|---|---|---|---|---|---|
| tt | 50.0 % | 1.233 / -0.025 V | 0.85 mW | 49.5 % | 1.242 / -0.030 V | 0.73 mW | both |
| ss_hot | 50.7 % | 1.136 / 0.005 V | 0.69 mW | 50.0 % | 1.179 / -0.031 V | 0.63 mW | both |
| ff_cold | 50.9 % | 1.293 / -0.025 V | 1.04 mW | 49.2 % | 1.296 / -0.025 V | 0.85 mW | both |

In ten runs with an ideal differential sine at the input (1.7 and 4.2 GHz, 0.38 to 0.46 V peak-to-peak, common
mode 0.82 to 0.95 V, spread over the three corners) the duty cycle stayed within 48 to 50 %, read in steps of 2 %.
At ss_hot and 4.2 GHz it still switched every cycle with 0.30 V peak-to-peak, with levels of 1.08 V and 0.07 V.
These sine runs were made with a private deck outside the project and are not part of any bench. With no input
clock the slicer and driver sit at their trip point by construction and draw a through current, which was not
simulated.
