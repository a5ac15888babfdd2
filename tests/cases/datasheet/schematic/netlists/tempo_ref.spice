* tempo_ref, schematic
.subckt tempo_ref vdd vss vbp vbc
.ends
