# Two layouts built at once

A whole CI run confined to two cores (`taskset -c 0,1`, clean clone of c5605f8) ended with SIGNOFF FAIL for vco_core:
the build of the fault bank_unit_swapped (`make layout extracted` on the patched copy) stopped in KLayout's start-up
with "FileNotFoundError: /tmp/via_stack_code_pre.py", raised in the kit's cell library, and signoff counts a fault
whose build fails as an error. The 8-core runs before it had passed the same fault.

Cause: when KLayout loads the kit's cell library, the library writes each preprocessed module to a fixed name in the
temporary folder (`tempfile.gettempdir()`), imports it and removes it. Two KLayout processes that start together share
the file, and one can remove it before the other reads it. The core's two faults build their layouts side by side, and
a second CI run on the same machine built its own at the same time. Six KLayout start-ups at once on this machine, each
loading the library with a one-line script: 2 of the 6 failed in the first of three rounds, none in the other two.

Fix: the Makefile gives every KLayout run a temporary folder of its own (`TMPDIR` from `mktemp -d`, removed after the
run, the run's status kept). Six start-ups at once that way gave no failure in three rounds.
