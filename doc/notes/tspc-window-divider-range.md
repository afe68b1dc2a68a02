# Input range of the window divide-by-2

The window clock is the oscillator divided by 192, 35.4 to 43.8 MHz, and it is the output of the window
divide-by-2, not its input. The divide-by-2 is clocked by the window divide-by-4 at 70.8 to 87.5 MHz. The
tspc_div2 bench takes 35.4 MHz as its low end all the same, so the dynamic nodes are held for twice as long as
in use. At ff, 1.14 V and 125 C the cell still divides at 2 MHz and fails at 0.5 MHz.
