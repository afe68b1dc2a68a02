# Settling of the open-loop oscillator runs

An open-loop run starts the core from its DC operating point with a small kick on the tank. Three nodes then settle
more slowly than a run of 5 to 10 ns lasts.

| Node | Cause | Time constant | Effect on band 4 at tt |
|---|---|---|---|
| Tail mirror gate and tail node | the core current moves to its oscillating value | about 7 ns | frequency rises by about 15 MHz over the first 25 ns |
| Control node | the varactors' charge moves vctrl by about 10 mV against R3 | a few ns | part of the same rise |
| Varactor bias (vbias) | the growing swing pushes 25 to 50 mV onto xcbias and the gates, and the 0.4 to 0.7 uA replica removes it | about 300 ns | frequency about 20 MHz high at 10 ns |

In a 400 ns run of band 4 at tt (with the former 80 kOhm vmid divider, 25 steps a cycle), vbias had fallen from
0.207 V at 20 ns to 0.178 V at the end, against 0.157 V at the operating point, and the frequency was still falling
by 0.4 MHz every 10 ns. In hand-run copies of the oscillator deck on the schematic, holding vbias at its operating
point through a bench source leaves only the first two, and those runs settle to within 1 MHz in 25 ns. At the
window's trip points they gave 7.6945 and 7.3223 GHz at 28 to 30 ns, against 7.6774 and 7.3091 GHz from the free
5.5 ns runs of the vco_bands bench, so the bench reads 13 to 17 MHz low there and its band width 4 MHz low.

Two measurement errors followed from this. First, the three-window extrapolation of the open-loop runs decides
from the ratio of its steps whether to extrapolate, and at ff_cold with 1.5 ns windows that ratio lay near its limit
of 0.8, so 2 of 26 runs were extrapolated by +33 and +37 MHz while the rest were not. The band plan now reads every
run over one fixed window. Second, the drift from -40 to 125 C came out at 0.5 to 2.6 MHz from free runs, because the
bias kick decays at a rate that depends on temperature. With vbias held at its operating point at each temperature,
runs of 30 ns gave the figures below, lower when hot, and runs read at 10 to 12 ns agree with them within 2 MHz. The
bench's two drift runs now hold vbias and stop at 12 ns.

| Corner | Free runs (MHz) | vbias held, 28 to 30 ns (MHz) |
|---|---|---|
| tt | 2.6 | 10.5 |
| ss_hot | 1.4 | 11.8 |
| ff_cold | 0.5 | 7.6 |

The open-loop runs of the model fit read 8 to 10 ns with the same extrapolation, so they carry the same kick.
