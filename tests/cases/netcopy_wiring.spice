* rc, with wiring resistors on IN, mid and OUT
.subckt rc IN OUT VSS
Rw0 IN IN__p1 300
Rw1 IN__p1 IN__p2 200
X0 IN__p2 mid__a1 devres r=500
Rw2 mid__a1 mid__a2 500
X1 mid__a2 OUT__p1 devres r=500
Rw3 OUT__p1 OUT 1000
Cw0 OUT OUT__p1 2f
Cw1 OUT__p1 VSS 1p
Cw2 net_float VSS 1f
Rfloat0 net_float 0 1e15
.ends rc
