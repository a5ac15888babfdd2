* ring alone: supplies, trim code 32 and the cells under test

* SUPPLIES
* The ring and the Schmitt trigger have their own sources so that their current can be read.
vdd vdd 0 {vdd}
vddring vddring 0 {vdd}
vddschmitt vddschmitt 0 {vdd}
vss vss 0 0

* TRIM CODE 32
vtrim0 code0 0 0
vtrim1 code1 0 0
vtrim2 code2 0 0
vtrim3 code3 0 0
vtrim4 code4 0 0
vtrim5 code5 0 {vdd}
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k
rtrim3 code3 trim3 1k
rtrim4 code4 trim4 1k
rtrim5 code5 trim5 1k

* DEVICE UNDER TEST
xref vdd vss vbp vbc tempo_ref
xtrim vdd vss vbp vbc trim0 trim1 trim2 trim3 trim4 trim5 iout tempo_trim
viout iout ibias 0
xring vddring vss vbp vbc ibias osc vring nbias pbias tempo_ring
xschmitt vddschmitt vss vring nbias pbias osc clk tempo_schmitt
cload clk vss 100f

* WIRE LOADS
cvbp vbp vss 20f
cvbc vbc vss 20f
ciout iout vss 15f
cosc osc vss 10f
cvring vring vss 15f
cnbias nbias vss 10f
cpbias pbias vss 10f

* Start from an operating point with stage1 held low, so the ring leaves its balanced state at once.
.ic v(xring.stage1)=0
