# Array reset in Icarus

The search latched each step's code and count in unpacked arrays reset with `'{default: '0}`, which Verilator and
Yosys accept and Icarus 13 rejects as a malformed statement. The arrays are now packed (`logic [2:0][7:0]`), which
every tool reads, so the reset test and the tests run in Icarus on the same source.
