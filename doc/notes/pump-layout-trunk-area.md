# Metal4 trunks of the drawn pump below the minimum area

The first DRC run of the drawn charge pump found four shapes under the kit's Metal4 minimum area of 0.144 µm²
(M4.d). They were the trunks of nets that reach a single channel track and the edge, such as the trim inputs,
which the script drew as a 0.30 µm square over their one Via3.

layout/chargepump.py now draws every trunk at least 0.6 µm long, and the rule is clean.
