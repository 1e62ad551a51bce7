# TIA sizing for the accuracy test, nominal point
# The values of the first hand sizing, which is also the start point of
# the worst-corner solve, held equal to that start by tests/reference.test.
# The emitter and layout tests draw it as well. At tt and 0 uA its M5 and
# M7 sit under their saturation voltage. MOS sizes are finger count (nf), finger
# width (wf, um) and length (l, um); the npn is its emitter count (nx);
# rppd sizes are width and length of the body (um).

# Input stage
set tia(Q1)  {nx 2}
set tia(M1)  {nf 18 wf 2 l 0.7}
set tia(M1R) {nf 2 wf 2 l 0.7}

# Collector node and gain stage
set tia(M3)  {nf 22 wf 1 l 0.3}
set tia(M4D) {nf 2 wf 1 l 0.13}
set tia(M4)  {nf 5 wf 1 l 0.13}

# Fold node and output stage
set tia(M5)  {nf 20 wf 1.5 l 0.25}
set tia(M7)  {nf 16 wf 2 l 0.13}
set tia(M8)  {nf 5 wf 2 l 0.13}
set tia(R8)  {w 1 l 3.6}
set tia(C8)  {nf 1 wf 2 l 1.5}

# Bias legs
set tia(MB)  {nf 1 wf 2 l 0.7}
set tia(MP0) {nf 1 wf 1 l 0.3}
set tia(MN7) {nf 1 wf 2 l 0.7}
set tia(MC)  {nf 1 wf 2 l 0.13}
set tia(R7)  {w 0.5 l 34}
set tia(MBB) {nf 1 wf 2 l 0.7}
set tia(RB)  {w 0.5 l 8}
set tia(CB)  {nf 4 wf 5 l 5}

# Mirror-gate filters
set tia(RF1) {nf 1 wf 0.3 l 48}
set tia(CF1) {nf 5 wf 10 l 5}
set tia(RF3) {nf 1 wf 0.3 l 48}
set tia(CF3) {nf 5 wf 10 l 5}
set tia(RF5) {nf 1 wf 0.3 l 48}
set tia(CF5) {nf 5 wf 10 l 5}
set tia(RF7) {nf 1 wf 0.3 l 55}
set tia(CF7) {nf 5 wf 10 l 7}
