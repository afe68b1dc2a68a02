# Varactor bias noise sets most of the jitter

The noise budget of the model bench found the varactor gate bias to be the largest source of jitter at every
corner it was run at: 345 fs of 0.44 ps at tt (62 % of the mean square) and 414 fs of 0.53 ps at ss_hot. The
gates of the varactors sit on the replica node vbias through 3 kOhm, so any noise on vbias moves the varactor
capacitance exactly as vctrl does, with the full oscillator gain of 550 to 1000 MHz/V. The replica is a 1 um PMOS
at 0.25 uA fed by a 0.5 um by 10 um NMOS, so the node has about 130 kOhm of source impedance behind 1.35 pF and
both small devices add flicker. .noise at the locked bias gives about 310 nV/rtHz at 10 kHz, 107 nV/rtHz at
100 kHz and 27 nV/rtHz at 1 MHz on vbias. Inside the loop bandwidth the loop removes most of it, but around
0.3 to 1 MHz it stands 10 to 15 dB above every other source (doc/plots/phase_noise.png).

The row and its stretch still hold, so the circuit is not changed yet. A larger replica device at the same current
density, or a larger capacitor on vbias behind a resistor, would lower this source. Either change moves the
varactor bias settling after start-up (doc/notes/vco-varactor-bias-settling.md), which the band benches hold
today, so it needs its own round of the band and loop benches.

The charge kicks that give the impulse sensitivity cannot see this path, because the noise reaches the tank as a
slow change of capacitance, not as charge. The budget reads it from .noise on the mean of the two gates, which
holds the gate resistors' own noise as well, and applies the band's own oscillator gain.
