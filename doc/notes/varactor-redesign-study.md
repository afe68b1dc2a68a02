# Varactor redesign for the kit's RF model

## 1 Result

No inversion-mode PMOS of the kit meets a Qv of 15 at vmid and keeps the tuning range, and the
SVaricap is out. The one device found that does is an inversion-mode NMOS with its bulk on the
substrate, L = 0.18 um, in single fingers of 1 um with its gate on the tank side. On the RF model
it gives a Qv of 15.5 to 18.7 at vmid (16.7 to 20.0 finger by finger) and 28 to 79 at the window
ends over tt, ss_hot and ff_cold.
It turns the oscillator gain positive, so the loop's polarity and the replica's current source
must change with it. It has not been run in the core, so it is a candidate and not a fix.

## 2 Candidate netlist

The lines below are a side of the candidate, as simulated in the study (80 fingers a side,
repeated as single-finger instances). The replica is a diode from vbias down to vmid, so it needs
a current from vdd in place of the present sink xms.

```
xmv_p_0  vctrl gate_p vctrl vss sg13_lv_nmos w=1u l=0.18u ng=1   $ one of 80, bulk on substrate
xmv_n_0  vctrl gate_n vctrl vss sg13_lv_nmos w=1u l=0.18u ng=1   $ one of 80
xmr      vbias vbias  vmid  vss sg13_lv_nmos w=1u l=0.18u ng=1   $ one finger, 2.5 uA from vdd
```

To give the branch 100 to 225 fF from the finger-by-finger figures of section 4, the device must
grow to about 103 fingers a side and the coupling capacitor to about 1.13 pF (cap_cmim about
27.5 um square). These two sizes are a hand calculation from the series formula and were not run.

## 3 Inversion-mode PMOS

The PMOS candidates were run with the present branch (540 fF, 3 kOhm) at tt by the study script,
each with its replica at the same L and the width scaled to keep the replica's current per square:

    SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD of the varactor bench's tt run,
    python3 benches/varactor_study.py --varactor COUNT,W,L,NG --replica W,L

The form "RF" is the schematic with rfmode=1. The form "RF by finger" writes each finger as its
own ng=1 instance with pre_layout=0 and rfmode=1, which is how the extracted netlist will carry
a drawn device (section 6). The table gives the device alone at the window ends and vmid (model,
schematic, tt, 7.5 GHz).

| L (um) | fingers a side       | RF Cv low/vmid/high (fF) | RF Qv low/vmid/high | RF by finger Cv low/high (fF) | RF by finger Qv low/vmid/high |
|--------|----------------------|--------------------------|---------------------|-------------------------------|-------------------------------|
| 0.5    | 1 x 33 of 2 um (now) | 74 / 228 / 431           | 3.6 / 1.3 / 1.3     | 133 / 421                     | 10.4 / 2.6 / 3.0              |
| 0.35   | 33 x 2 of 1 um       | 160 / 281 / 423          | 9.2 / 3.1 / 5.2     | 127 / 363                     | 16.6 / 3.1 / 5.6              |
| 0.25   | 40 x 2 of 1 um       | 170 / 294 / 385          | 16.6 / 4.9 / 10.7   | 128 / 310                     | 31.1 / 5.3 / 12.6             |
| 0.18   | 30 x 4 of 1 um       | 195 / 291 / 344          | 26.9 / 14.1 / 28.3  | 164 / 316                     | 69.2 / 14.0 / 34.2            |
| 0.13   | 40 x 4 of 1 um       | 232 / 280 / 309          | 86 / 59 / 78        | 189 / 271                     | 234 / 74 / 136                |

The Qv at vmid is set by the weakly inverted channel and grows roughly as 1/L^2, while the
overlap capacitance, fixed per width, takes over the capacitance as L shrinks. The two meet
badly: the branch needs a device ratio (high over low Cv) of at least 2.25 even with an infinite
coupling capacitor, and L = 0.18 um, the longest with Qv near 15, gives 1.8 (RF) to 1.9 (RF by
finger). Splitting into instances of few fingers removes the gate resistance (at L = 0.5 um the
Qv at the low end rises from 3.6 to 10.4), but not the channel's loss at vmid.

## 4 Grounded-bulk NMOS

With the bulk on the substrate and the source and drain on vctrl, the body effect steepens the
C-V step, and electrons shorten the channel's time constant. The run was made per corner by

    python3 benches/varactor_nmos_study.py

on the corner's header from the varactor bench, with vmid at vdd/2 and the replica fed by an
ideal 2.5 uA. The table gives the device alone (model, schematic, 7.5 GHz), with the vctrl window
at vmid -/+ 3/16 vdd.

| corner  | vbias (V) | form          | Cv low/vmid/high (fF) | Qv low/vmid/high |
|---------|-----------|---------------|-----------------------|------------------|
| tt      | 1.079     | quasi-static  | 197 / 149 / 109       | 119 / 158 / 214  |
| tt      |           | RF            | 285 / 197 / 128       | 30.8 / 17.7 / 66.5 |
| tt      |           | RF by finger  | 218 / 144 / 85        | 36.8 / 19.0 / 78.8 |
| ss_hot  | 1.039     | quasi-static  | 184 / 140 / 106       | 127 / 168 / 221  |
| ss_hot  |           | RF            | 264 / 182 / 123       | 28.4 / 18.7 / 65.1 |
| ss_hot  |           | RF by finger  | 201 / 132 / 82        | 33.3 / 20.0 / 75.8 |
| ff_cold | 1.098     | quasi-static  | 209 / 162 / 113       | 112 / 145 / 208  |
| ff_cold |           | RF            | 305 / 220 / 133       | 31.5 / 15.5 / 65.8 |
| ff_cold |           | RF by finger  | 235 / 163 / 89        | 38.0 / 16.7 / 78.7 |

Cv at vmid lies within 12 fF of the middle of the two ends at every corner, so the replica keeps
the step at vmid. With 0.25 uA in the replica the step fell 0.1 V low (Cv at vmid 96 fF between
206 and 85 fF at tt). The device ratio is 2.1 to 2.6 on the RF model, enough for the branch of section 2. On the
quasi-static model it is only 1.8, so a band plan on that model would understate the tuning.

Swapping the NMOS so that its gate is on vctrl and its source and drain on the tank side keeps
the gain negative and the present sink, but the junctions add loss and fixed capacitance. In
single fingers at tt (L = 0.18 um, 80 fingers, tank side at 0.12 V) it gave a ratio of 2.2 with a
Qv of 13.5 in the step, and at L = 0.15 um a ratio of 1.9 with a Qv of 17.

## 5 SVaricap

The kit's sg13_hv_svaricap (w = 9.74 um, l = 0.8 um, Nx = 10, gates driven differentially, well
on a DC level) has a Qv of 25 to 50 at tt, but its thick oxide spreads the C-V step over more than
2 V. From 191 to 414 fF over a gate-to-well voltage of -1.2 to 1.2 V, it moves only from about
259 to 345 fF over the 0.45 V window, a third of the tuning needed. A transient of the same
device (0.3 V sine at 7.5 GHz, 2 ns, ss header) ran at 27 C and stopped at 60 C and 125 C with a
time step too small in its well diode (dsubw). It is ruled out on both counts.

## 6 LVS and extraction of rfmode

The RF model is not a separate device in the kit. Its ngspice subcircuits take rfmode=1 and switch
to the non-quasi-static PSP model with gate resistance. The findings below are from the kit's
setup files and from signoff's manual and code.

| step | finding |
|------|---------|
| netgen setup (ihp-sg13g2_setup.tcl) | rfmode and pre_layout are deleted properties of sg13_lv_pmos and sg13_lv_nmos, so they are never compared |
| signoff lvs | compares a MOS by model, L and summed W after merging parallel devices; a schematic device with rfmode=1 matches a drawn sg13_lv_pmos or sg13_lv_nmos PCell |
| Magic extraction | the kit's Magic notes state that rfmode is not handled, and Magic writes no rfmode |
| KLayout LVS deck | extracts RF devices only under the rfnmos or rfpmos marker layer, as the base model with rfmode=1; not used by signoff |
| signoff extracted netlist | writes pre_layout=0 on every MOS, and rfmode=1 on each MOS whose gate net carries an rfmode=1 device in the schematic |

The extracted netlist therefore keeps rfmode=1 on the varactors when the schematic asks for it,
keyed by gate net. Any other transistor drawn on that gate net will get the RF model too, and a
replica on another net will not. The signoff manual states that such devices are simulated finger
by finger, with up to 20 % more gate capacitance and less gate resistance, which is the reason for
the "RF by finger" form above. No layout was drawn and extracted to confirm this on a real cell.

## 7 Not run

- The band bench's core-alone deck with the candidate (bands 0, 4 and 7, vmid and window ends, on
  both models). The candidate needs a current source from vdd for its replica, and its positive
  gain needs the loop's polarity reversed, so its frequency and swing in the core are unknown.
- The candidate's branch with the 1.13 pF coupling capacitor and about 103 fingers, at any corner.
- The NMOS candidate on the core's own bias (vmid from the bias block, replica current from ib).
- The 3 kOhm gate resistor alone limits the branch Q at the low end to about 22 (quasi-static,
  tt) and will cap the branch Q of any device; a larger resistor slows the bias settling.
