# Coupling onto cp_out in the first pump layout

The first extraction of the drawn pump gave cp_out 126 fF of wiring, of which 35 fF went to dum, 33 fF to the
follower node b1 and 19 fF to the switch drive dn. The channel tracks were ordered by net name, which put cp_out
between b1, cpn, dn and dum, and the switches stood at the left end of their rows, so the cp_out tracks ran the
whole width of the cell to the trunks at the right.

The switches and the follower's input devices now stand at the right end of their rows, next to the pins, and
the rows are flush against that edge. cp_out is the top track of each channel with the row's own rail under
it, and its trunk stands between the rows and the pins, apart from the others at the left. The extraction then
gives 22.6 fF on cp_out, 10.9 fF of it to vss, and at most 0.4 fF to any switch drive (this branch).
