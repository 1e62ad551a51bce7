* rc, without wiring resistors
.subckt rc IN OUT VSS
X0 IN OUT devres r=1k
Cw0 OUT VSS 1p
.ends rc
