* rc, with a single wiring resistor
.subckt rc IN OUT VSS
Rw0 IN IN__p1 1k
X0 IN__p1 OUT devres r=1k
Cw0 OUT VSS 1p
.ends rc
