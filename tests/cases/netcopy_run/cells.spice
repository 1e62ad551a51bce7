* The cells of bench rc
* rc, written for the netcopy tests
.subckt rc IN OUT VSS
R1 IN OUT 1k
C1 OUT VSS 1p
.ends rc
