# Band plan on the extracted core

Extraction lowered every band and narrowed the plan. With the 1 nH coil the vco_bands bench on the extracted
core gave the coverage below, against 7.084 to 8.064, 7.124 to 8.214 and 7.016 to 7.870 GHz on the schematic, so
band_cover_high failed at ff_cold. The capacitance that Magic finds between the drain and source strips of each
bank switch bridges the open switch and cut the band step by about 30 %. The added fixed capacitance cut the band
width by about 10 %.

The table gives the vco_bands bench on the extracted core (namlc configuration) before and after the coil was
brought to 0.958 nH, with its series resistance scaled to keep a Q of 11. The 0.958 nH rows come from the CI run
recorded in the README, on the extraction with the resistor bodies folded onto their nets.

| Coil | Corner | cover_low_ghz | cover_high_ghz | overlap_min_pct | reserve_mhz |
|---|---|---|---|---|---|
| 1 nH | tt | 7.019 | 7.772 | 81.8 | 61.6 |
| 1 nH | ss_hot | 7.020 | 7.840 | 78.0 | 52.8 |
| 1 nH | ff_cold | 6.990 | 7.662 | 84.6 | 65.2 |
| 0.958 nH | tt | 7.174 | 7.939 | 81.9 | 66.4 |
| 0.958 nH | ss_hot | 7.174 | 8.005 | 77.9 | 57.0 |
| 0.958 nH | ff_cold | 7.147 | 7.830 | 84.7 | 70.2 |

The coverage now passes by 146 MHz at the low end and 150 MHz at the high end at the worst corners, against 196
and 190 MHz on the schematic, while the overlap and the reserve keep at least the schematic's margins. Wider
coverage needs larger band steps, and the reserve, which loses half of every extra step, stands at 57.0 MHz at
ss_hot against 55.9 MHz on the schematic. Only a wider varactor range restores both, and the varactor is open on
its own account (its loss on the kit's RF model), so the coverage margin is listed in signoff/pending.
