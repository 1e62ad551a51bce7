# TIA sizing for the accuracy test, low-current point
# The hand sizing with its signal branches at about 0.7 times the current.
# The mirrors M1, M3 and M5 have about 0.7 times the fingers, and M4D and
# M4 about 0.7 times the width, in fingers of 1.4 and 1.2 um, since the
# tables span finger widths of 1 to 2 um. M7 and M8 are wider than in the hand
# sizing, because the hand sizing leaves M5 and M7 under their saturation
# voltage at 0 uA.
# The bias legs and the mirror-gate filters are those of the hand sizing.

# Input stage
set tia(Q1)  {nx 2}
set tia(M1)  {nf 13 wf 2 l 0.7}
set tia(M1R) {nf 2 wf 2 l 0.7}

# Collector node and gain stage
set tia(M3)  {nf 15 wf 1 l 0.3}
set tia(M4D) {nf 1 wf 1.4 l 0.13}
set tia(M4)  {nf 3 wf 1.2 l 0.13}

# Fold node and output stage
set tia(M5)  {nf 14 wf 1.5 l 0.25}
set tia(M7)  {nf 22 wf 2 l 0.13}
set tia(M8)  {nf 8 wf 2 l 0.13}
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
