* jolt_tempo top level
.subckt jolt_tempo vdd vss vccd trim0 trim1 trim2 trim3 trim4 trim5 clk clk_1v8
xref vdd vss vbp vbc tempo_ref
xtrim vdd vss vbp vbc trim0 trim1 trim2 trim3 trim4 trim5 iout tempo_trim
xring vdd vss vbp vbc iout osc vring nbias pbias tempo_ring
xschmitt vdd vss vring nbias pbias osc clk tempo_schmitt
xout18 vdd vss vccd clk clk_1v8 tempo_out18

* WIRE LOADS
cvbp vbp vss 20f
cvbc vbc vss 20f
ciout iout vss 15f
cosc osc vss 10f
cvring vring vss 15f
cnbias nbias vss 10f
cpbias pbias vss 10f
.ends jolt_tempo
