* Three inverting transconductance stages, each pole at 1/(2 pi 1MEG 1p) = 159.15 kHz and a
* loop gain of 4 at DC. The 1MEG at the gate loads the third stage, whose gm and C are doubled.
.subckt three_pole drive gate sign=1
rgate gate 0 1meg
g1 n1 0 gate 0 1.587401u
r1 n1 0 1meg
c1 n1 0 1p
g2 n2 0 n1 0 1.587401u
r2 n2 0 1meg
c2 n2 0 1p
g3 drive 0 n2 0 {3.174802u * sign}
r3 drive 0 1meg
c3 drive 0 2p
.ends three_pole
