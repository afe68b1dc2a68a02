# vlnggen library name and exit status

`ngspice vlnggen` names the shared library after the first source whose name ends in `.v`. The logic and its
d_cosim adaptor are `.sv` files, so the library came out as a hidden file named `.so` in the build folder. The
command also exits 0 when Verilator stops on an error, and ngspice takes long options such as `--top-module` as its
own and drops them.

`make cosim` builds in an empty build/cosim, passes only source files (the adaptor is the one top module), checks
that `.so` exists and renames it to pll_ctrl_cosim.so. A source that does not compile stops make with the Verilator
log.
