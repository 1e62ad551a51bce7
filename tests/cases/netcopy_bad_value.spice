* rc, with a wiring resistor whose value is not a number
.subckt rc IN OUT VSS
Rw0 IN IN__p1 3o0
X0 IN__p1 OUT devres r=1k
Cw0 OUT VSS 1p
.ends rc
