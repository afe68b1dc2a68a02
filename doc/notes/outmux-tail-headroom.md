# Outmux tail headroom at ss_hot

At ss_hot the outmux output swung only 0.26 V a side at 3.84 GHz and the second cml2cmos could not
make a full-swing clock from it. The outmux tail node sat at 0.094 V, so the tail was in triode and
carried about 0.5 mA of the intended 0.8 mA. The divider outputs have a common mode of about 0.83 V
at ss_hot, which left too little room for the input pair, the steering switch and the tail in series.

Each pair now has its own tail, and the select signal switches the tail gate between ib and vss, so
the steering switch is gone from the stack. The tail runs at 0.5 mA into 800 Ohm loads, which gives
0.39 V a side at ss_hot. The switched-off pair coupled its input into the output through its
gate-drain overlap and moved every other /2 edge by about 3 ps, so each input also drives an overlap
device on the opposite output.
