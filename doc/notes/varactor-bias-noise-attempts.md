# Varactor bias noise, attempts

## 1 Design

The varactor gates sit on vbias through the gate resistors xrg_p and xrg_n, so any noise on the mean of the two gates
moves the varactor capacitance exactly as vctrl does, at the full oscillator gain. On the kit's RF form this source
gave 245 fs at tt and 272 fs at ss_hot of the model bench's jitter, and it pulled the oscillator's figure of merit at
1 MHz 6.4 to 8.2 dB below that of the tank's own sources.

Three parts made that noise. The replica xmr, a single 0.36 um by 0.18 um PMOS, gave most of it as flicker noise,
which the node's own pole near 100 kHz passed into the band that the loop does not remove (0.1 to 1 MHz). The sink xms
and the ib mirror added white and flicker current. The gate resistors add 4kT R each, and once vbias is held firmly
by a large capacitor, their noise reaches the mean of the gates almost whole.

The network now has the devices listed below. The replica keeps the single device's channel, so the C-V step stays at
vmid, while its 42 fingers lower its flicker noise. xrf and xcbias low-pass the replica and the sink. The gate resistors
are shorter, which lowers their own noise at the cost of some branch Q.

| Device | Before | Now |
|---|---|---|
| Replica xmr | 1 device, w=0.36u l=0.18u | xmr1 to xmr6 in series, each w=2.52u l=0.18u ng=7 |
| Replica node | vbias | vrep (xmr1 to xmr6 and xms) |
| Filter resistor xrf | none | rppd w=0.5u l=197u, 100 kOhm, vrep to vbias |
| Bias capacitor xcbias | 72 x 50 um, 5.4 pF | 100 x 133 um, 20 pF |
| Gate resistors xrg_p, xrg_n | rppd w=0.5u l=6u, 3.19 kOhm | rppd w=0.5u l=2u, 1.16 kOhm |

The replica current stays at 0.25 uA, so vmid carries the same load. Seven fingers rather than six keep vbias within
4 mV of the single device at every corner (operating point of core and replica at tt, ss_hot, ff_cold and ss_cold),
where single longer devices (0.42 by 0.5 um, 0.65 by 1 um) set to the same vbias at tt moved by 16 to 19 mV at
ss_cold. The drawn area grows by about 9,900 um², almost all of it in xcbias.

## 2 Reading the source at the gates

The budget used to read .noise at vbias. The gate resistors' noise is developed between vbias and the gates, so that
reading leaves out most of it once vbias is stiff. The budget now reads the mean of v(xcore.gate_p) and
v(xcore.gate_n) through a bench-only controlled source. On the former network the two readings differ by 0.3 %, but on
the network of attempt 2 a reading at vbias gives 2.15 nV/√Hz at 1 MHz against 3.26 nV/√Hz at the gates, and
41.6 fs against 60.2 fs (private .noise deck of the extracted core at tt, jitter through the nominal loop).

## 3 Attempts

Every attempt was simulated on the extracted core with the devices of the schematic added by hand in place of the
drawn ones (xmr, xcbias, xrg_p, xrg_n, and xms where its node changed). The table gives the sizes of each.

| Attempt | Replica | xrf | xcbias | xrg |
|---|---|---|---|---|
| 0, design before | 1 x 0.36/0.18 um | none | 5.4 pF | 3.19 kOhm |
| 1 | 6 in series x 7 fingers of 0.36/0.18 um | none | 15 pF | 2.17 kOhm |
| 2 | as attempt 1 | 100 kOhm | 20 pF | 1.16 kOhm |
| 3 | as attempt 1 | 100 kOhm | 20 pF | 3.19 kOhm |

The model bench gave the figures below at tt (worst band, which is band 0 in every run). The figure of merit is given
as the range over the eight bands.

| Figure (model bench, tt) | Attempt 0 | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Jitter (ps) | 0.357 | 0.273 | 0.269 | 0.273 |
| Varactor bias (fs) | 245 | 85.0 | 59.9 | 86.7 |
| R1 (fs) | 149 | 151 | 153 | 150 |
| Pump and detector (fs) | 118 | 119 | 121 | 118 |
| Reference (fs) | 108 | 108 | 108 | 108 |
| R3 (fs) | 96.9 | 97.6 | 99.4 | 96.8 |
| Core PMOS pair (fs) | 85.0 | 81.4 | 79.0 | 84.5 |
| FoM at 1 MHz, whole (dBc/Hz) | 172.9 to 173.7 | 178.8 to 179.3 | 180.1 to 180.4 | 179.1 to 179.4 |
| FoM at 1 MHz, tank (dBc/Hz) | 181.0 to 181.1 | 181.4 to 181.5 | 181.4 to 181.5 | 181.1 to 181.2 |
| Phase margin, least (deg) | 50.46 | 49.90 | 49.32 | 50.03 |
| Bandwidth, largest (MHz) | 5.20 | 5.24 | 5.36 | 5.18 |
| Oscillator gain, largest (MHz/V) | 1033 | 1047 | 1079 | 1034 |
| Band 0 at vmid (GHz) | 7.3311 | 7.3343 | 7.3410 | 7.3317 |
| Tank swing at the kicked band (V) | 0.889 | 0.881 | 0.860 | 0.889 |
| CPU (s) | 422 | 480 | 452 | 398 |

The same bench gave the figures below at ss_hot.

| Figure (model bench, ss_hot) | Attempt 0 | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Jitter (ps) | 0.421 | 0.341 | 0.337 | 0.342 |
| Varactor bias (fs) | 272 | 106 | 78.6 | 116 |
| R1 (fs) | 198 | 200 | 204 | 198 |
| Pump and detector (fs) | 159 | 160 | 163 | 159 |
| R3 (fs) | 131 | 132 | 135 | 131 |
| Reference (fs) | 107 | 107 | 108 | 107 |
| FoM at 1 MHz, whole (dBc/Hz) | 175.0 to 175.9 | 179.7 to 180.1 | 181.1 to 181.3 | 179.5 to 179.9 |
| FoM at 1 MHz, tank (dBc/Hz) | 182.4 to 182.8 | 182.6 to 183.0 | 182.7 to 183.1 | 182.4 to 182.7 |
| Phase margin, least (deg) | 48.35 | 47.82 | 47.13 | 48.06 |
| Bandwidth, largest (MHz) | 4.86 | 4.91 | 5.04 | 4.85 |
| Oscillator gain, largest (MHz/V) | 1100 | 1118 | 1159 | 1100 |
| CPU (s) | 314 | 360 | 311 | 316 |

At ss_cold the bench was run on attempts 0 and 2 only. The jitter fell from 0.360 to 0.319 ps and the varactor bias
from 211 to 71.7 fs, and the whole oscillator's figure of merit rose from 175.8 to 177.2 to 181.2 to 181.4. The tank's
own figure fell from 186.3 to 187.2 to 182.4 to 182.9. With it the fitted impulse sensitivity's mean moved from
−1.3 % to −9.4 % of its rms, which raises the upconverted flicker of the core and its bias. The fit of attempt 0 left
a residual of 18 %, and whether the smaller swing or the scatter of the fit moved the mean was not separated. The largest oscillator gain rose from 1341 to 1479 MHz/V and the least phase margin fell from 46.3
to 44.1 degrees.

The varactor and bias benches gave the rows below.

| Figure | 0, tt | 0, ss_hot | 1, tt | 1, ss_hot | 2, tt | 2, ss_hot |
|---|---|---|---|---|---|---|
| varactor_q, branch Q on the RF form, least | 18.46 | 17.52 | 17.23 | 16.31 | 14.62 | 13.85 |
| vmid_hold_step (mV) | 2.588 | 1.006 | 2.591 | 1.024 | 2.591 | 1.024 |

At ss_cold the varactor bench reads a least branch Q of 16.00 before and 13.21 with attempt 2. Neither bench was run
on attempt 3, whose gate resistors and replica are those of attempts 0 and 2.

Attempt 1 cut the replica's part by a factor of five, and the gate resistors then set about half of what was left.
Attempt 2 adds the filter and shortens the gate resistors, and it is kept. It brings the whole oscillator's figure of
merit to 180.1 at tt, 181.1 at ss_hot and 181.2 at ss_cold. Its cost is the area of xcbias, branch Q, and a tank swing
3 % smaller (0.860 V against 0.889 V at tt). The smaller swing averages the varactor's C-V step over less voltage,
which raises every band by 6 to 10 MHz and the largest oscillator gain by 4.5 % at tt and 10 % at ss_cold. That gain
rise took the least phase margin at tt from 50.46 to 49.32 degrees, against a limit of 50.

Attempt 3 is attempt 2 with the former gate resistors, to separate their part. The oscillator gain, the band
frequencies and the phase margin then return to within 0.5 degrees of attempt 0, so the shorter gate resistors alone
move them, while the whole oscillator's figure of merit falls to 179.1 at tt and 179.5 at ss_hot.

## 4 Start-up and the loop bench

The tank's common mode rises by about 140 mV from the operating point once the core oscillates, and a share of that
step reaches the gates through the couplers, then leaks away through the replica. A larger xcbias takes a smaller
share but leaks it away more slowly, and xrf slows it further. The table gives the mean excess of the gate mean over
the first search window (0.6 to 3.2 us), from a private transient of the core on the bias block with its tank held and
stepped by 140 mV.

| Mean excess, 0.6 to 3.2 us (mV) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Attempt 0 | 12.1 | 18.8 | 7.3 | 11.2 |
| Attempt 1 | 11.0 | 14.3 | 8.0 | 10.6 |
| Attempt 2 | 13.5 | 14.9 | 11.9 | 13.8 |

The worst corner falls from 18.8 to 14.9 mV. Note that attempt 0 already left 12.1 mV at tt, about 7 to 12 MHz at
the gains of the lock spans, against the 2.0 MHz of mean excess measured with the former 1.35 pF capacitor, because
its 5.4 pF slowed the return.

The loop bench starts its runs on a tank common mode that cancels the bias shift, for which it needs the share of a
common-mode step that reaches vbias. Open-loop runs of band 4 at tt on the extracted core, started 0.14 V apart, gave
the shares below over the bench's probe (6 to 10 ns), fit (6 to 12 ns) and lock (12 to 24 ns) windows.

| Share of a common-mode step at vbias | Probe | Fit | Lock |
|---|---|---|---|
| Attempt 0 | 0.268 | 0.277 | 0.321 |
| Attempt 1 | 0.137 | 0.142 | 0.164 |
| Attempt 2 | 0.123 | 0.125 | 0.135 |

The bench's constant is now 0.13. The loop bench at tt with attempt 2 then met every row: lock_tt 1.55 ps, lock_sign
+1, model_agreement 1.90 %, with a bias shift of 18.1 mV in the probes, 0.5 mV in the fit runs and 0.10 mV at lock, and
a pre-step drift of 0.35 ps (1396 CPU-s).

## 5 With the re-planned core and loop

Attempts 0 to 3 ran on the former core (1 um varactor fingers, 3 kOhm R3 in the filter). The network of attempt 2 was
then drawn into the re-planned core, whose R3 is 1 kOhm with C3 beside the varactors and whose R1 is 4.64 kOhm. The
model bench gave the figures below on that core (extracted core of the band plan with the bias network, the C3 plates
and the replica stack added by hand before they were drawn).

| Figure (model bench) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Jitter, worst band (ps) | 0.245 | 0.296 | 0.218 | 0.266 |
| Varactor bias (fs) | 61.6 | 77.5 | 51.9 | 67.4 |
| R1 (fs) | 145 | 188 | 116 | 162 |
| Pump and detector (fs) | 103 | 135 | 82.3 | 137 |
| R3 (fs) | 68.8 | 89.1 | 55.1 | 77.1 |
| FoM at 1 MHz, whole (dBc/Hz) | 181.3 to 181.7 | 182.2 to 182.7 | 179.5 to 180.0 | 184.4 to 185.1 |
| Phase margin, least (deg) | 59.8 | 59.9 | 57.8 | 58.8 |

The jitter target of 0.30 ps holds at every corner, with 4 fs to spare at ss_hot. The figure of merit reaches 180 on
every band at tt, ss_hot and ss_cold, and misses it at ff_cold by up to 0.5 dB on bands 0 to 6. There the tank's own
sources set it (core PMOS pair 91 fs), with the core drawing the most current of the four corners. The varactor bench
reads a least branch Q of 11.54, 11.12 and 10.84 at tt, ss_hot and ss_cold on the drawn core, against a limit of 10,
which is the price of the shorter gate resistors.

## 6 Not run

The start-up excess and the shares come from private decks, not from a bench. The loop bench was run at tt on the
network of attempt 2 only.
