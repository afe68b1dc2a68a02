# Bank fault patch out of step with the schematic

The fault bank_unit_swapped is planted with tests/faults/bank_unit_swapped.patch. Its schematic hunk carried the line
of the switch xms1 as context, written before the switches were given rfmode=1. From that change on, `git apply
--check` refused the patch ("patch failed: circuits/vco_core.sp:68"), so the fault could not be planted and its row
could not be judged.

The patch was written again against the present schematic and layout script, with the unit 1 capacitor entered as
14 x 12 µm, the size of unit 2, in both. It applies, the patched layout passes DRC and LVS, and a run of the core's
configuration (signoff/vco_core.toml, extracted layout) catches it on core_overlap, with −59.4 % at ss_hot and all
four corners below the 25 % limit. A change to the lines around a fault's hunks needs the patch to be checked with
`git apply --check` in the same commit.
