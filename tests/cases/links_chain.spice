* two res_high_po chains in the shape of the extracted core, for design.links
.subckt tempo_ref vdd vss vbp vbc
X0 vss vss e0 sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 s0 net_a vss sky130_fd_pr__res_high_po_1p41 l=19.165
X2 e0 net_a vss sky130_fd_pr__res_high_po_1p41 l=19.165
X3 net_c net_b vss sky130_fd_pr__res_high_po_1p41 l=0.51
X4 s1 net_b vss sky130_fd_pr__res_high_po_1p41 l=0.51
X5 net_c e1 vss sky130_fd_pr__res_high_po_1p41 l=0.51
X6 vss net_d vss sky130_fd_pr__res_high_po_1p41 l=0.51
X7 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Cw0 net_b vss 1e-15
.ends
