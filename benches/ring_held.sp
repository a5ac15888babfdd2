* ring with the reference current held: tempo_trim, tempo_ring and tempo_schmitt on fixed bias

* SUPPLIES
vdd vdd 0 {vdd}
vddring vddring 0 {vdd}
vddschmitt vddschmitt 0 {vdd}
vss vss 0 0

.include $ROOT/benches/heldbias.sp

* TRIM CODE 32
rtrim0 vss trim0 1k
rtrim1 vss trim1 1k
rtrim2 vss trim2 1k
rtrim3 vss trim3 1k
rtrim4 vss trim4 1k
rtrim5 vdd trim5 1k

* DEVICE UNDER TEST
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

.ic v(xring.stage1)=0

.control
set num_threads=1
save v(vdd) v(clk) v(vring) i(viout)
tran 40n 60u
meas tran vsup avg v(vdd) from=10u
let half = vsup / 2
meas tran clk_first when v(clk)=half rise=1 from=15u
meas tran clk_last when v(clk)=half rise=9 from=15u
let period_us = (clk_last - clk_first) / 8 * 1e6
meas tran ibias_avg avg i(viout) from=clk_first to=clk_last
meas tran vring_avg avg v(vring) from=clk_first to=clk_last
let ibias_ua = ibias_avg * 1e6
let vring_v = vring_avg
print period_us ibias_ua vring_v
.endc
.end
