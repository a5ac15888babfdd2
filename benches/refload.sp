* NEXT STAGE AS LOAD
* The trim mirror and the ring's rail feed, from the same kit units as tempo_trim and tempo_ring,
* so that vbp and vbc carry their gates and the read-out sees the trim mirror's own cascoded copy.
* The read-out takes 80 units, twice the reference branch. The trim's other 76 gates on vbp (49
* units and the 27 members of its thirds) and 55 cascodes on vbc go to the dump. Parallel units
* are one kit instance with m and mult.
xloadmirror loadmid vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80 mult=80
xloadcascode iout vbc loadmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80 mult=80
xdumpmirror dumpmid vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=76 mult=76
xdumpcascode dump vbc dumpmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=55 mult=55
xdumpswitch 0 0 dump vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5
vsense iout ibias 0
xnbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xfeed vring vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xshuntp shunt shunt vring vring sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshuntn shunt shunt 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cvbp vbp 0 20f
cvbc vbc 0 20f
