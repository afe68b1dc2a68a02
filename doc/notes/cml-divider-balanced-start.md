# CML dividers hold their balanced start in a testbench

The output bench first showed both CML divide-by-2 stages with outputs a few tens of
millivolts apart, following the 7.68 GHz drive without dividing. The divider is exactly
symmetric and the drive is exactly balanced, so the operating point with both outputs equal
is a solution that the transient never leaves. The bench now sets `.ic` on each divider's
output pair, 0.4 V apart, which starts the stages in a latched state. Any bench that drives a
CML divider with a balanced ideal source needs the same.
