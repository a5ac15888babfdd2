* NEXT STAGE AS LOAD
* The trim mirror at code 32 and the ring's rail feed, from the same kit units as tempo_trim and
* tempo_ring, so that vbp and vbc carry their gates and the read-out sees the trim mirror's own
* cascoded copy. Parallel units are one kit instance with m and mult.
xloadmirror loadmid vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80 mult=80
xloadcascode iout vbc loadmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80 mult=80
xdumpmirror dumpmid vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=31 mult=31
xdumpcascode dump vbc dumpmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=31 mult=31
xdumpswitch 0 0 dump vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5
vsense iout ibias 0
xnbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xfeed feed vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=120 mult=120
xfeedcas vring vbc feed vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=120 mult=120
xshuntp shunt shunt vring vring sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshuntn shunt shunt 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cvbp vbp 0 20f
cvbc vbc 0 20f
