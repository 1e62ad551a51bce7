* rc, with an npn line that lost its substrate node
.subckt rc IN OUT VSS
XQ1 OUT B IN npn13g2 nx=2
Rw0 B B__p 10
Cw0 OUT VSS 1p
.ends rc
