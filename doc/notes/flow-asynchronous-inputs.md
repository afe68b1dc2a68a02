# Asynchronous inputs in the flow's constraints

With only `set_max_delay -from` on the five asynchronous inputs (spi_sck, spi_csn, spi_mosi, out_of_window,
rst_n), OpenSTA's `check_setup` reported the ports as missing an input delay and the first stages of the four data
synchronisers as unconstrained endpoints. Each input now gets a zero input delay on clk_logic to start its paths,
the 2 ns bound replaces the setup check and `set_false_path -hold` removes the hold check. rst_n also clears the
window domain's reset synchroniser, and the asynchronous clock groups cut that path from a clk_logic start, so
rst_n gets a second zero delay on clk_window (`-add_delay`) and keeps its bound into both domains.
