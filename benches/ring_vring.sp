* ring with vring forced: tempo_ring and tempo_schmitt fed by tempo_trim at code 32, vring held at vring_force

* SUPPLIES
* The ring and the Schmitt trigger have their own sources so that their current can be read.
* Every supply starts at 3.0 V and steps to vdd in 5 us, because at 5 V the operating point can
* land on the core's upper state, which no power-up reaches.
vdd vdd 0 pwl(0 3 5u {vdd})
vddring vddring 0 pwl(0 3 5u {vdd})
vddschmitt vddschmitt 0 pwl(0 3 5u {vdd})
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

* RAIL FORCING
* vring_force has no default and must be given as a parameter, so a run without it fails.
vforce force 0 {vring_force}
rforce force vring 1k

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

.control
set num_threads=1
save v(vdd) v(clk) v(osc) v(vring) i(vddring) i(vddschmitt) i(viout)
tran 40n 70u
meas tran vsup avg v(vdd) from=10u
let half = vsup / 2

* PERIOD
meas tran clk_first when v(clk)=half rise=1 from=15u
meas tran clk_last when v(clk)=half rise=9 from=15u
meas tran clk_fall when v(clk)=half fall=1 from=clk_first
let period_us = (clk_last - clk_first) / 8 * 1e6
let duty_pct = (clk_fall - clk_first) / (period_us * 1e-6) * 100

* CURRENTS AND RAIL
meas tran ring_avg avg i(vddring) from=clk_first to=clk_last
meas tran schmitt_avg avg i(vddschmitt) from=clk_first to=clk_last
meas tran ibias_avg avg i(viout) from=clk_first to=clk_last
meas tran vring_avg avg v(vring) from=clk_first to=clk_last
let idd_ring_ua = -ring_avg * 1e6
let idd_schmitt_ua = -schmitt_avg * 1e6
let idd_ua = idd_ring_ua + idd_schmitt_ua
let ibias_ua = ibias_avg * 1e6
let vring_v = vring_avg

print period_us duty_pct
print idd_ua idd_ring_ua idd_schmitt_ua ibias_ua vring_v
.endc
.end
