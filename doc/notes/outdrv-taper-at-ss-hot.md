# Output driver taper at ss_hot

A four-stage driver with a taper of about 3 carried a 50 % clock at 3.84 GHz into 100 fF at
tt, but at ss_hot its result depended strongly on the input edge. A small change of the first
stage's PMOS to NMOS ratio turned a 132/128 ps output into 212/48 ps, and a 105 ps low pulse
from the post-divider was swallowed. At ss_hot a stage with a fan-out of 3 has edges close to
the 130 ps half period, so each stage starts from a level that depends on the previous cycle.
The driver now has six stages at a taper of 2, which gives 123/137 ps at ss_hot and
130/130 ps at tt from a 50 % input, at about 1 mW at 1.92 GHz.

The six-stage driver later proved too sensitive at ss_hot, because a chain at a fan-out of 2 widens
duty errors there (see the note on duty error growth in CMOS chains). It was replaced by ten stages
at a taper of 1.39.
