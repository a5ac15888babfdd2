* ring alone: tempo_ring and tempo_schmitt fed by tempo_trim at code 32

.include $ROOT/benches/ring_setup.sp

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
