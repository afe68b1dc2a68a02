# OpenVAF analysis("static") and ceil

The behavioural oscillator first set its phase state with `analysis("static")` at the operating point.
ngspice reported a singular matrix at the internal phase node, fell through gmin and source stepping and
spent about 8 s on the operating point of a one-device deck, and the initial phase was ignored. The
compiled model does not see the static analysis through this function. The state is now held at its
initial value while `$abstime` is zero, which is the operating point, and integrated from then on.

OpenVAF also crashes on `ceil` (missing LLVM intrinsic), so the time to the next rising crossing is
taken from `atan2` of the phase.
