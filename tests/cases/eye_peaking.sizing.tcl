# High-peaking TIA sizing for the eye comparison: design/tia.sizing.tcl at commit fb9a18c with C8 at l 5 and R8 at l 5
# Both values are on the solve's grid, C8 at its top. The engine predicts 7.81 dB of peaking at ff_cold without wiring
# (tables of commit cad46ab and later; 7.87 dB with the earlier tables).
# Input stage
set tia(Q1)  {nx 3}
set tia(M1)  {nf 20 wf 2 l 0.7}
set tia(M1R) {nf 2 wf 2 l 0.7}

# Collector node and gain stage
set tia(M3)  {nf 25 wf 1 l 0.25}
set tia(M4D) {nf 2 wf 1 l 0.13}
set tia(M4)  {nf 5 wf 1 l 0.13}

# Fold node and output stage
set tia(M5)  {nf 26 wf 1.5 l 0.3}
set tia(M7)  {nf 24 wf 2 l 0.13}
set tia(M8)  {nf 7 wf 2 l 0.2}
set tia(R8)  {w 1 l 5}
set tia(C8)  {nf 1 wf 2 l 5}

# Bias legs
set tia(MB)  {nf 1 wf 2 l 0.7}
set tia(MP0) {nf 1 wf 1 l 0.25}
set tia(MN7) {nf 1 wf 2 l 0.7}
set tia(MC)  {nf 1 wf 2 l 0.13}
set tia(R7)  {w 0.5 l 34}
set tia(MBB) {nf 1 wf 2 l 0.7}
set tia(RB)  {w 0.5 l 5}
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
