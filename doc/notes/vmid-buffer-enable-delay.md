# Late start of the vmid hold buffer

With a 20 uA amplifier tail and a 1 pF Miller capacitor, vmid stayed near 0 V for about 35 ns after
hold rose, because the buffer's output gate had to slew from vdd down to the PMOS threshold before
any current reached C1. C1 then took 0.45 us to come within 5 mV of vmid through 1.4 kOhm. The tail
is now 40 uA and the Miller capacitor 0.38 pF with a 1 kOhm rppd in series, which brings the
settling to 0.42 us at every corner with 58 to 67 degrees of loop phase margin at the quiescent point.
