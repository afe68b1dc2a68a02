# Power of the control logic

OpenSTA puts the synthesised logic at 0.99 mW on the kit's typical library (power bench at tt, clk_logic at
80 MHz, clk_window at 40 MHz, 0.1 transitions a logic cycle on the inputs and 0.2 on every other net). The block
budget holds 0.3 mW for it. The same script with every data activity at zero still gives 0.75 mW, so the data
activity is not the cause. Each of the 184 sg13g2_dfrbpq_1 flip-flops takes about 25 fJ from its clock pin on
each clock edge, 51 fJ a cycle or 4.1 uW at 80 MHz, whether or not its data moves.

The supply row has over 20 mW of margin, so the logic is left unchanged. Should the budget be needed, the
registers that hold still in lock (the SPI registers and the search results) can be clock gated with the kit's
sg13g2_lgcp_1.
