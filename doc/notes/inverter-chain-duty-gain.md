# Duty error growth in CMOS chains at 3.84 GHz and ss_hot

At ss_hot a chain of inverters at a fan-out of 2 does not settle within the 130 ps half period of
the /2 clock, so each stage widens a duty error by about 1.5 times. A 120/140 ps clock died after
four such stages, and an error of 3 ps at ck became 11 ps at the driver input through the two
select NANDs and the pass gate. At a fan-out of 1 the error stayed nearly constant, and at tt a
fan-out of 2 kept it.

The output driver now has ten stages at a taper of 1.39. The PMOS of the ck select NAND and of the
driver's first stage are set so that the clock is centred at ss_hot. At tt and ff_cold the chain
gain is close to 1, so those sizes change the duty cycle there by only a few ps.
