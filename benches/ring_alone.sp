* ring alone: tempo_ring and tempo_schmitt fed by tempo_trim at code 32

.include $ROOT/benches/ring_setup.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(clk) v(osc) v(vring) i(vddring) i(vddschmitt) i(viout)
tran 40n 70u

* WAVEFORMS
* The period, the duty and the averages over whole periods are taken from this table, because
* meas when ... from= returned an edge before its own window in one run.
wrdata ring.txt v(vdd) v(clk) v(vring) i(vddring) i(vddschmitt) i(viout)
.endc
.end
