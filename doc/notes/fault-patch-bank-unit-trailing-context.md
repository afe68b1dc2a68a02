# Bank fault patch out of step with the resistor table

The layout hunk of tests/faults/bank_unit_swapped.patch changes the unit 1 capacitor in the CAP table and carried
the heading line of the RES table as trailing context. When the RES table gained its comment on bent resistors,
that line no longer followed the CAP table, and `git apply --check` refused the patch ("patch failed:
layout/vco_core.py:36"). The hold capacitor's own line, which changed with the bias filter, also stood in the same
hunk.

Both fault patches of the core were written again against the present schematic and layout script. They apply
with `git apply --check`, and each is judged by a run of the core's configuration.
