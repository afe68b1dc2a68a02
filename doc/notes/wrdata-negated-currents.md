# wrdata drops vectors given as negated currents

`wrdata file -i(v1) -i(v2) -i(v3)` after a DC sweep wrote only the first vector, without a warning. Writing the
branch currents unnegated (`wrdata file i(v1) i(v2) i(v3)`) gives every column. The benches write plain
vectors and change the sign in Python.
