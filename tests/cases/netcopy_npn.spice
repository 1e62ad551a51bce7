* rc, through an npn whose wires carry no resistance
.subckt rc IN OUT VSS
XQ1 OUT__c B IN VSS npn13g2 nx=2
Rw0 OUT__c OUT 0.001
Cw0 OUT VSS 1p
Rw1 B B__p 10
Cw1 B__p VSS 1f
.ends rc
