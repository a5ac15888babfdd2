* tempo_ref, extracted by Magic
.subckt tempo_ref vdd vss vbp vbc
X0 vbpc vbc p0 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=8
X1 vg vbc p1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=8
Cw0 vbpc vdd 4.984e-14
Cw1 vbpc vss 2.078e-14
Cw2 vbpc vg 1.486e-14
Cw3 sense vbpc 1.21e-14
Cw4 vg vss 7.069e-14
.ends tempo_ref

.subckt tempo_trim vdd vss vbp vbc trim0 trim1 trim2 trim3 trim4 trim5 iout
cwire iout vss 1f
.ends tempo_trim
