# Via1 overlap where the C3 feed met the vctrl line

The vctrl feed to each C3 plate was first drawn as a bar of Metal1 to TopMetal1 from 0.6 to 4.0 µm below the
varactor rows, so that its Metal1 joined the bank's well tap. DRC then reported M2.c1, V1.a and V1.b at (±5.56,
−184.81). The Metal2 line that joins the two banks' inner vctrl straps lies in the same band, with its own Via1
cuts at the strap, and the bar's Via1 array was laid over them, which gave merged cuts of the wrong size and cuts
closer than 0.22 µm.

The bar's via stack now starts below that line, and only its Metal1 reaches up to the tap. DRC is clean and LVS
matches with the bar in that form.
