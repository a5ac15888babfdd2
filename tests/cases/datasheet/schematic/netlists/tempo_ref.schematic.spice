* tempo_ref
.subckt tempo_ref vdd vss vbp vbc
.ends
