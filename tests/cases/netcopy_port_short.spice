* rc, with a wiring resistor between two ports
.subckt rc IN OUT VSS
Rw0 IN IN__p1 300
Rw1 IN__p1 OUT 200
X0 IN OUT devres r=1k
Cw0 OUT VSS 1p
.ends rc
