* rc, with two npn lines
.subckt rc IN OUT VSS
XQ1 OUT B IN VSS npn13g2 nx=2
XQ2 OUT B IN VSS npn13g2 nx=2
Rw0 B B__p 10
Cw0 OUT VSS 1p
.ends rc
