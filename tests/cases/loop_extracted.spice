* tempo_ref, the devices and wiring on vg of an extracted netlist
.subckt tempo_ref vdd vss vbp vbc
X0 vss vss e0 sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 vbpc vbc p0 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=8
X2 vg vbc p1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=8
X3 vg vnc m1d vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X4 vg kickb kg1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=12
X5 m1s2 vg s1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.6627 pd=25.84 as=3.6627 ps=25.84 w=12.63 l=20
X6 m1s1 vg m1s2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.6627 pd=25.84 as=3.6627 ps=25.84 w=12.63 l=20
X7 m1d vg m1s1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.6627 pd=25.84 as=3.6627 ps=25.84 w=12.63 l=20
X8 m0s1 vg m0s2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.407 pd=17.18 as=2.407 ps=17.18 w=8.3 l=20
X9 m0d vg m0s1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.407 pd=17.18 as=2.407 ps=17.18 w=8.3 l=20
X10 m0s2 vg s0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.407 pd=17.18 as=2.407 ps=17.18 w=8.3 l=20
X11 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.407 pd=17.18 as=37.4448 ps=272.16 w=8.3 l=20
X12 net_152_105_20_35 net_152_105_15_08 vss sky130_fd_pr__res_high_po_1p41 l=0.51
Cw0 vg vss 7.069e-14
Cw1 vbpc vg 1.486e-14
Cw2 vg vnc 2.428e-14
.ends tempo_ref
