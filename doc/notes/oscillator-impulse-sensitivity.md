# Impulse sensitivity of the core from charge kicks

The model bench kicks the core 20 times in each of two runs at the band's lock point, with 3 fC moved from tank_n
to tank_p in 3 ps, the second run with the opposite sign. The difference of the two runs' rising crossings cancels
the drift that both share (the tail and the tank's common mode still settle for some nanoseconds), and it keeps
only the part of each shift that is odd in the charge. After a kick the phase keeps moving for five to six cycles
while the amplitude recovers, and that recovery converts up to half of the final shift, so each shift is read just
before the next kick, seven cycles on.

A first version read the kick's phase from the run with the negative kicks. Its own earlier kicks had moved that
run by up to a few milliradians, so the phases of a synthetic test came out up to 9 mrad off. The phase is now read
from the mean of the two runs, which the kicks leave where an unkicked run would be.

Three findings follow from the runs at tt:
- 100 steps a cycle gives the ISF's rms within 0.3 % and its mean within 0.5 fs a kick of 200 steps a cycle, at
  half the CPU time. The model bench at tt on the extracted core then gave a jitter of 0.4283 ps with 100 steps and
  0.4278 ps with 50, the figure of merit within 0.01 dB and the 1 MHz level within 0.11 dB, so the kicked runs use
  50 steps, which cut the noise budget's CPU time by a quarter.
- The amplitude's recovery turns into phase, so the ISF peaks about 45 degrees away from the zero crossing of
  tank_p - tank_n. The cross-coupled devices, which conduct near the peaks, then see a sensitivity whose mean over
  their conduction is far from zero. The PMOS pair's flicker then sets the oscillator's flicker corner near
  1.4 MHz at tt, and the PMOS pair alone gives about -105.5 dBc/Hz at 1 MHz of the tank's -104.9 in band 4.
- The coil's series resistance alone gives -118.9 dBc/Hz at 1 MHz at tt. Leeson's 2kT/P with the coil's Q of 11
  gives -119.9 dBc/Hz, and an ISF rms of 0.83 instead of 0.71 raises that by 1.4 dB, so the two agree within
  0.4 dB.
