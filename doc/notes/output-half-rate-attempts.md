# Output path at the /2 setting at ss_hot

At ss_hot the /2 fabric clock (3.84 GHz) was dead in the output bench: count error 15, swing 0 %,
and the narrowest pulse ratio of 0.975 came from the /4 and /8 windows only. The figures below are
from the output bench (the bench's own deck, run from private scratch copies of the circuits unless
the signoff tool is named).

## 1. Where the clock died

Internal nodes were probed at ss_hot in the first /2 window.

| Node | Level or widths | Reading |
|---|---|---|
| outmux tail | 0.094 V | tail in triode, about 0.5 mA instead of 0.8 mA |
| outmux output | 0.87 to 1.13 V a side | 0.26 V swing, flat tops |
| postdiv ck | 0.14 to 1.00 V | converter short of full swing |
| postdiv ck_g | 0.0 to 0.91 V | clock select NAND short of full swing |
| postdiv ckc / ckcb | 0.40 to 1.18 V / -0.05 to 0.50 V | latch clocks dead |
| postdiv gate | at most 0.48 V | clock gate never opens |

The converter is DC-coupled at its input pair, so the outmux common mode and swing reach it
directly. The divider outputs sit only about 0.83 V above vss at ss_hot, so the outmux input pair,
its steering switch and its tail did not fit. With the tail gates switched instead of the tail
current (one device less in the stack), 0.5 mA and 800 Ohm loads, the outmux swing grew to 0.39 V a
side, ck reached 0.04 to 1.10 V and the gate opened. The driver then lost cycles (9 of 15.5 rising
edges), because the CMOS part of the path widened the duty error at every stage.

The high and low widths along the path at ss_hot with that outmux were as follows (a 50 % clock has
130.2 ps each).

| Node | High (ps) | Low (ps) |
|---|---|---|
| outmux output, differential | 130.3 | 130.1 |
| converter slicer n1 | 136.0 | 124.2 |
| ck | 133.6 | 126.6 |
| ck_g (inverted) | 114.5 | 145.6 |
| ckx | 147.9 | 112.0 |
| out (outdrv input) | 141.5 | 118.4 |

A 1.8 um larger PMOS in the ck select NAND, together with a 1 um larger pass-gate PMOS, turned out
from 141.5 ps high into 95.5 ps high. A chain of equal inverters at ss_hot and 3.84 GHz driven with
a 120/140 ps clock kept the duty error at a fan-out of 1, but at a fan-out of 2 it grew by about 1.5
times a stage and the clock died after four stages, while at tt a fan-out of 2 kept it. The
six-stage driver at a taper of 2 turned a 120/140 ps input into pulses of 97 ps, and ten stages at a
taper of 1.39 into 112 ps.

## 2. Attempts

Attempt 1 used the outmux described above plus neutralizing overlap devices (the switched-off pair's
input coupled into the other output), a ten-stage driver at a taper of 1.39 centred at ss_hot with a
0.9 um first PMOS, a 4.2 um PMOS in the ck select NAND and a hold latch with 2.4 um devices. The
steady /2 clock was about 125/135 ps at clk_out, but the first pulse after the gate opened was
61.6 ps.

| Corner | Pulse ratio | Count error | Swing (%) |
|---|---|---|---|
| ss_hot | 0.473 | 0 | 106.9 |
| tt | 0.937 | 0 | 109.3 |

ff_cold was not run for attempt 1. The first pulse was short at out already (108 ps), because the
hold latch left holdb at 0.25 to 0.34 V when it closed, so the gate latch rose slowly and the clamp
and pass gate were only partly switched when the first edge of ckx arrived. The driver then
shortened it further.

Attempt 2 (the present circuits) has the hold latch at 4 um, the gateb latch with a 4 um NMOS, a
weaker clamp (0.3 um, 0.26 um long) and the driver's first PMOS at 0.8 um, which stretches high
pulses slightly at ss_hot. The first pulse at out became 116 ps and at clk_out 109 ps, and the
steady clock at clk_out about 141/120 ps. The signoff tool gave these figures.

| Corner | Pulse ratio | Narrowest pulse at | Count error | Swing (%) | Supply at /2 (mA) |
|---|---|---|---|---|---|
| tt | 0.980 | 14.545 ns | 0 | 109.4 | 8.17 |
| ss_hot | 0.818 | 53.641 ns | 0 | 105.5 | 7.30 |
| ff_cold | 0.978 | 52.446 ns | 0 | 109.1 | 8.84 |

## 3. Open points

The margin at ss_hot is small. The narrowest pulse there is the first one after the gate reopens at
/2 (53.6 ns), and the CMOS path from ck to clk_out still widens duty errors at that corner, so its
balance rests on the PMOS sizes of the select NAND and the driver's first stage. Mismatch and supply
noise were not simulated. The supply current at /2 is 7.30 mA at ss_hot, where the /2 clock did not
run before, and 8.84 mA at ff_cold.

The cml2cmos block bench (the converter itself is unchanged) was rerun at tt, ss_hot and ff_cold and
still switches every cycle at 2.1 and 4.2 GHz. The cml_div2 block bench, which loads the dividers
with outmux, was rerun at tt only and all its pass flags held. The closed loop was not run with
these circuits.
