.subckt tempo_ref vdd vss vbp vbc

* CORE BRANCH 0
xmp0 p0 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 400 um2: more area slows the loop past the start-up limit
xmpc0 vbpc vbc p0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L of 8 um: the 2 um pfet bin shows strong impact ionisation at ff
xmnc0 vbpc vnc m0d vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the supply step off m0
xm0a m0d vg m0s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ W/L 8.3/60, strong inversion gave the least curvature
xm0b m0s1 vg m0s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xm0c m0s2 vg s0 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xr0a s0 e0 vss sky130_fd_pr__res_high_po w=1.41 l=18.00 $ one 18 um segment
xq0a vss vss e0 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units against q1
xq0b vss vss e0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0c vss vss e0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0d vss vss e0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0e vss vss e0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0f vss vss e0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0g vss vss e0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq0h vss vss e0 sky130_fd_pr__pnp_05v5_W3p40L3p40

* CORE BRANCH 1
xmp1 p1 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc1 vg vbc p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnc1 vg vnc m1d vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1a m1d vg m1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=13.64 l=20 ad=3.956 as=3.956 pd=27.861 ps=27.861 $ M = 13.64/8.3 sets 1 uA with dR
xm1b m1s1 vg m1s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=13.64 l=20 ad=3.956 as=3.956 pd=27.861 ps=27.861
xm1c m1s2 vg s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=13.64 l=20 ad=3.956 as=3.956 pd=27.861 ps=27.861
xr1a s1 r1n1 vss sky130_fd_pr__res_high_po w=1.41 l=18.00 $ four segments, dR of three
xr1b r1n1 r1n2 vss sky130_fd_pr__res_high_po w=1.41 l=18.00
xr1c r1n2 r1n3 vss sky130_fd_pr__res_high_po w=1.41 l=18.00
xr1d r1n3 e1 vss sky130_fd_pr__res_high_po w=1.41 l=18.00
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* REPLICA
xmp2 p2 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of mp0, keeps trim and ring gates off the core loop
xmpc2 nrep vbc p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnda nrep nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica diode, four W4 L20 units
xmndb nrep nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndc nrep nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndd nrep nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* EXPORTED MIRROR GATE
* vbp is the diode of twenty trim units fed 0.5 uA from the replica
xmns1a ns1 nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns1b ns1 nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns1c ns1 nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns1d ns1 nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnsc1 vbp vnc ns1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, vbp moves with vdd
xmpu0 pu0 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit as the trim mirror, 25 nA each
xmpuc0 vbp vbc pu0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu1 pu1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc1 vbp vbc pu1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu2 pu2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc2 vbp vbc pu2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu3 pu3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc3 vbp vbc pu3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu4 pu4 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc4 vbp vbc pu4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu5 pu5 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc5 vbp vbc pu5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu6 pu6 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc6 vbp vbc pu6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu7 pu7 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc7 vbp vbc pu7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu8 pu8 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc8 vbp vbc pu8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu9 pu9 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc9 vbp vbc pu9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu10 pu10 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc10 vbp vbc pu10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu11 pu11 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc11 vbp vbc pu11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu12 pu12 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc12 vbp vbc pu12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu13 pu13 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc13 vbp vbc pu13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu14 pu14 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc14 vbp vbc pu14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu15 pu15 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc15 vbp vbc pu15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu16 pu16 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc16 vbp vbc pu16 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu17 pu17 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc17 vbp vbc pu17 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu18 pu18 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc18 vbp vbc pu18 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu19 pu19 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpuc19 vbp vbc pu19 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE BIAS
xmns2a ns2 nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns2b ns2 nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnsc2 vbc vnc ns2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpb0 mpbm vbc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ W/L 1.2/40 leaves 0.45 V across mp0 and mp1
xmpb1 vbc vbc mpbm vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmpn pn vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vnc follows the core current, so it is up whenever the core is
xmpnc vnc vbc pn vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnb0 vnc vnc nb0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same density as mnc0
xmnb1 nb0 nb0 nb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/40 holds m0d and m1d near 1.35 V
xmnb2 nb1 nb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* kick is pulled up unless branch current flows in mks, so the core cannot rest at zero
xmla0 su1 vbc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate on vbc: strong at zero current, about 40 nA once running
xmla1 su2 vbc su1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla2 su3 vbc su2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla3 kick vbc su3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmks kick vg ks vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L of m1 over its own pnp, senses branch current
xqks vss vss ks sky130_fd_pr__pnp_05v5_W3p40L3p40
xmlb0 sb1 kick vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlb1 sb2 kick sb1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlb2 sb3 kick sb2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlb3 kickb kick sb3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlbn kickb kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlc kick2 kickb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ full rails on the kick gates
xmlcn kick2 kickb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcka vdd kick sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds kick high on a fast ramp
xckb kickb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ small, so kick2 falls soon after the core runs and the core overshoots less
xmkg vg kickb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ charges vg while kick is high, the core then pulls vbpc down itself
xmk1 vbc kick2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk2 vnc kickb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends tempo_ref
