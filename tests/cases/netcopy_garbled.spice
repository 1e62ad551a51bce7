* rc, with a wiring resistor that lost its value
.subckt rc IN OUT VSS
Rw0 IN IN__p1 300
Rw1 IN__p1 IN__p2
X0 IN__p2 OUT devres r=1k
Cw0 OUT VSS 1p
.ends rc
