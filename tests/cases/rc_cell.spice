* RC stand-in cell for deck tests
.subckt rc_cell A Y
r1 A Y 1k
c1 Y 0 1p
.ends
