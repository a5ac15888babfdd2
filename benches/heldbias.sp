* HELD BIAS
* vbp and vbc are made as in tempo_ref, from the same diode units, but fed by currents that do
* not move with temperature, so one unit of the trim mirror or the rail feed carries hold_ua/40.
* hold_ua has no default and must be given as a parameter.
ihold vbp vss {0.5u * hold_ua}
xholdmirror holdmid vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xholdcascode vbp vbc holdmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
icascode vbc vss {0.25u * hold_ua}
xholdbias0 holdbias vbc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xholdbias1 vbc vbc holdbias vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
