* divider whose upper resistor has a first-order temperature coefficient
.subckt divider top middle
rupper top middle 1k tc1=0.01
rlower middle 0 1k
.ends divider
