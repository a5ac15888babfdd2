* a cascode bias with a two-device diode on the port vbc and a one-device diode on vnc
.subckt diodes vdd vss vbc iout
xsink vbc nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20
xupper vbc vbc mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=20 $ diode, drain end
xlower mid vbc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=20 $ diode, supply end
xcascode iout vbc tap vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 m=3
xmirror tap vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 m=3
xfeed vnc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20
xdiode vnc vnc nb0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2
xtail nb0 nb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20
xgate nrep vnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
cw vbc vnc 1f
.ends diodes
