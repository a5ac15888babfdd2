* tempo_ref, extracted by Magic
.subckt tempo_ref vdd vss vbp vbc
.ends
