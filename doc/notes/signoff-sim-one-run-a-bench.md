# One signoff sim of a bench at a time

Two `signoff sim` calls of the same bench at two corners, started together, stop the second with "another run is
using build/signoff/...". Each bench has one run folder. Different benches can run together, so the TSPC benches
are run one corner after another, two benches at a time.
