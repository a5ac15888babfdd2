.subckt tempo_ref vdd vss vbp vbc

* CORE BRANCH 0
xmp0 p0 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 400 um2: more area slows the loop past the start-up limit
xmpc0 vbpc vbc p0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L of 8 um: the 2 um pfet bin shows strong impact ionisation at ff
xmnc0 vbpc vnc m0d vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the supply step off m0
xm0a m0d vg m0s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ W/L 8.3/60, strong inversion gave the least curvature
xm0b m0s1 vg m0s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xm0c m0s2 vg s0 vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xr0a s0 r0n1 vss sky130_fd_pr__res_high_po w=1.41 l=19.165 $ sixteen long segments, mostly body (TC1 0.514e-3): the body-rich side of dR
xr0b r0n1 r0n2 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0c r0n2 r0n3 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0d r0n3 r0n4 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0e r0n4 r0n5 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0f r0n5 r0n6 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0g r0n6 r0n7 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0h r0n7 r0n8 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0i r0n8 r0n9 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0j r0n9 r0n10 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0k r0n10 r0n11 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0l r0n11 r0n12 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0m r0n12 r0n13 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0n r0n13 r0n14 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0o r0n14 r0n15 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
xr0p r0n15 e0 vss sky130_fd_pr__res_high_po w=1.41 l=19.165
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
xm1a m1d vg m1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=12.63 l=20 ad=3.663 as=3.663 pd=25.84 ps=25.84 $ M = 12.63/8.3 sets 1 uA with dR
xm1b m1s1 vg m1s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=12.63 l=20 ad=3.663 as=3.663 pd=25.84 ps=25.84
xm1c m1s2 vg s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=12.63 l=20 ad=3.663 as=3.663 pd=25.84 ps=25.84
xr1a s1 r1n1 vss sky130_fd_pr__res_high_po w=1.41 l=0.51 $ 200 short segments, 56% head with no TC, so dR = 184 heads less 36.8 kOhm of body has a TC near -5000 ppm/C; 0.51 um is the shortest body that Magic's rules take
xr1b r1n1 r1n2 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1c r1n2 r1n3 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1d r1n3 r1n4 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1e r1n4 r1n5 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1f r1n5 r1n6 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1g r1n6 r1n7 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1h r1n7 r1n8 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1i r1n8 r1n9 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1j r1n9 r1n10 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1k r1n10 r1n11 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1l r1n11 r1n12 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1m r1n12 r1n13 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1n r1n13 r1n14 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1o r1n14 r1n15 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1p r1n15 r1n16 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1q r1n16 r1n17 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1r r1n17 r1n18 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1s r1n18 r1n19 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1t r1n19 r1n20 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1u r1n20 r1n21 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1v r1n21 r1n22 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1w r1n22 r1n23 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1x r1n23 r1n24 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1y r1n24 r1n25 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1z r1n25 r1n26 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1aa r1n26 r1n27 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ab r1n27 r1n28 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ac r1n28 r1n29 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ad r1n29 r1n30 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ae r1n30 r1n31 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1af r1n31 r1n32 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ag r1n32 r1n33 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ah r1n33 r1n34 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ai r1n34 r1n35 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1aj r1n35 r1n36 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ak r1n36 r1n37 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1al r1n37 r1n38 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1am r1n38 r1n39 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1an r1n39 r1n40 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ao r1n40 r1n41 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ap r1n41 r1n42 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1aq r1n42 r1n43 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ar r1n43 r1n44 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1as r1n44 r1n45 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1at r1n45 r1n46 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1au r1n46 r1n47 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1av r1n47 r1n48 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1aw r1n48 r1n49 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ax r1n49 r1n50 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ay r1n50 r1n51 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1az r1n51 r1n52 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ba r1n52 r1n53 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bb r1n53 r1n54 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bc r1n54 r1n55 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bd r1n55 r1n56 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1be r1n56 r1n57 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bf r1n57 r1n58 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bg r1n58 r1n59 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bh r1n59 r1n60 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bi r1n60 r1n61 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bj r1n61 r1n62 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bk r1n62 r1n63 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bl r1n63 r1n64 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bm r1n64 r1n65 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bn r1n65 r1n66 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bo r1n66 r1n67 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bp r1n67 r1n68 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bq r1n68 r1n69 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1br r1n69 r1n70 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bs r1n70 r1n71 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bt r1n71 r1n72 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bu r1n72 r1n73 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bv r1n73 r1n74 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bw r1n74 r1n75 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bx r1n75 r1n76 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1by r1n76 r1n77 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1bz r1n77 r1n78 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ca r1n78 r1n79 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cb r1n79 r1n80 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cc r1n80 r1n81 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cd r1n81 r1n82 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ce r1n82 r1n83 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cf r1n83 r1n84 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cg r1n84 r1n85 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ch r1n85 r1n86 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ci r1n86 r1n87 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cj r1n87 r1n88 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ck r1n88 r1n89 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cl r1n89 r1n90 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cm r1n90 r1n91 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cn r1n91 r1n92 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1co r1n92 r1n93 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cp r1n93 r1n94 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cq r1n94 r1n95 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cr r1n95 r1n96 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cs r1n96 r1n97 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ct r1n97 r1n98 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cu r1n98 r1n99 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cv r1n99 r1n100 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cw r1n100 r1n101 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cx r1n101 r1n102 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cy r1n102 r1n103 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1cz r1n103 r1n104 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1da r1n104 r1n105 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1db r1n105 r1n106 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dc r1n106 r1n107 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dd r1n107 r1n108 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1de r1n108 r1n109 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1df r1n109 r1n110 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dg r1n110 r1n111 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dh r1n111 r1n112 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1di r1n112 r1n113 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dj r1n113 r1n114 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dk r1n114 r1n115 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dl r1n115 r1n116 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dm r1n116 r1n117 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dn r1n117 r1n118 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1do r1n118 r1n119 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dp r1n119 r1n120 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dq r1n120 r1n121 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dr r1n121 r1n122 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ds r1n122 r1n123 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dt r1n123 r1n124 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1du r1n124 r1n125 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dv r1n125 r1n126 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dw r1n126 r1n127 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dx r1n127 r1n128 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dy r1n128 r1n129 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1dz r1n129 r1n130 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ea r1n130 r1n131 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1eb r1n131 r1n132 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ec r1n132 r1n133 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ed r1n133 r1n134 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ee r1n134 r1n135 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ef r1n135 r1n136 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1eg r1n136 r1n137 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1eh r1n137 r1n138 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ei r1n138 r1n139 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ej r1n139 r1n140 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ek r1n140 r1n141 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1el r1n141 r1n142 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1em r1n142 r1n143 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1en r1n143 r1n144 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1eo r1n144 r1n145 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ep r1n145 r1n146 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1eq r1n146 r1n147 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1er r1n147 r1n148 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1es r1n148 r1n149 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1et r1n149 r1n150 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1eu r1n150 r1n151 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ev r1n151 r1n152 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ew r1n152 r1n153 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ex r1n153 r1n154 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ey r1n154 r1n155 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ez r1n155 r1n156 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fa r1n156 r1n157 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fb r1n157 r1n158 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fc r1n158 r1n159 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fd r1n159 r1n160 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fe r1n160 r1n161 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ff r1n161 r1n162 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fg r1n162 r1n163 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fh r1n163 r1n164 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fi r1n164 r1n165 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fj r1n165 r1n166 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fk r1n166 r1n167 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fl r1n167 r1n168 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fm r1n168 r1n169 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fn r1n169 r1n170 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fo r1n170 r1n171 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fp r1n171 r1n172 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fq r1n172 r1n173 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fr r1n173 r1n174 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fs r1n174 r1n175 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ft r1n175 r1n176 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fu r1n176 r1n177 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fv r1n177 r1n178 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fw r1n178 r1n179 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fx r1n179 r1n180 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fy r1n180 r1n181 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1fz r1n181 r1n182 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ga r1n182 r1n183 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gb r1n183 r1n184 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gc r1n184 r1n185 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gd r1n185 r1n186 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1ge r1n186 r1n187 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gf r1n187 r1n188 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gg r1n188 r1n189 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gh r1n189 r1n190 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gi r1n190 r1n191 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gj r1n191 r1n192 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gk r1n192 r1n193 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gl r1n193 r1n194 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gm r1n194 r1n195 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gn r1n195 r1n196 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1go r1n196 r1n197 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gp r1n197 r1n198 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gq r1n198 r1n199 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xr1gr r1n199 e1 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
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
xmns2a vbc nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives vbc directly: a cascode with its gate on vnc had no VDS left at slow, 3.0 V, -40 C
xmns2b vbc nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb0 mpbm vbc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ W/L 1.2/40 leaves 0.45 V across mp0 and mp1
xmpb1 vbc vbc mpbm vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmpn vnc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vnc follows the core current, so it is up whenever the core is; no cascode, which had no room under vnc at slow
xmnb0 vnc vnc nb0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same density as mnc0
xmnb1 nb0 nb0 nb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/40 holds m0d and m1d near 1.35 V
xmnb2 nb1 nb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* kick is pulled up unless mps finds current in the p side of the core, so the core cannot rest at zero
xmla0 su1 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate on vss, 16 in series: 54 to 364 nA at the corners (make ref-loop) whether or not the core runs, far below what mks sinks once it does
xmla1 su2 vss su1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla2 su3 vss su2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla3 su4 vss su3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla4 su5 vss su4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla5 su6 vss su5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla6 su7 vss su6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla7 su8 vss su7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla8 su9 vss su8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla9 su10 vss su9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla10 su11 vss su10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla11 su12 vss su11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla12 su13 vss su12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla13 su14 vss su13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla14 su15 vss su14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla15 kick vss su15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmps sense vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a tenth of mp0: senses what the p side carries, not the vg that mkg drives
xmsd sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small gates on sense, so it follows mps within a microsecond
xmks kick sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 9.5 times msd's, so kick falls fast once mps conducts
xmlb0 kickb kick vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one L20: kickb rises within a few hundred ns, so the injection stops before the loop runs far past its working point at -40 C
xmlbn kickb kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlc kick2 kickb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ full rails on the kick gates
xmlcn kick2 kickb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkga kg1 kickb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two L12 in series: more overshoots at -40 C, less lets go too early at 125 C
xmkgb vg kickb kg1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk1 vbc kick2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk2 vnc kickb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends tempo_ref
