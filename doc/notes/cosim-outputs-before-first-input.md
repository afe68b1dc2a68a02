# d_cosim outputs before the first input event

The Verilator shim of d_cosim evaluates the design only when an input changes, and reports an output only when it
differs from the value last reported, which starts at zero. Until the first input edge every output of
pll_ctrl_cosim reads 0, so hold was low and band was 000 for the first 2 ns of the test deck, although both are set
by reset. A bench that needs the reset values from time zero must give the logic an input edge at once, for example
by starting clk_logic or rst_n at the first time step.
