* Schmitt trigger trip points and trigger-node edges, in the ring-alone circuit
.include $ROOT/benches/ring_setup.sp

* TRIP POINTS
* The input level is read when the trigger node crosses vring/2, and the edges are 10 to 90%
* of vring on the trigger node.
.control
set num_threads=1
save v(osc) v(vring) v(xschmitt.trigger) v(xschmitt.held) v(vdd)
tran 10n 60u
meas tran vr avg v(vring) from=30u to=60u
let half = vr / 2
let lo = vr * 0.1
let hi = vr * 0.9
meas tran t_up when v(xschmitt.trigger)=half fall=2 from=30u
meas tran t_dn when v(xschmitt.trigger)=half rise=2 from=30u
meas tran in_up find v(osc) at=t_up
meas tran in_dn find v(osc) at=t_dn
let up_pct = in_up / vr * 100
let dn_pct = in_dn / vr * 100
meas tran tf1 when v(xschmitt.trigger)=hi fall=2 from=30u
meas tran tf2 when v(xschmitt.trigger)=lo fall=2 from=30u
meas tran tr1 when v(xschmitt.trigger)=lo rise=2 from=30u
meas tran tr2 when v(xschmitt.trigger)=hi rise=2 from=30u
let fall_ns = (tf2 - tf1) * 1e9
let rise_ns = (tr2 - tr1) * 1e9
print vr up_pct dn_pct fall_ns rise_ns
.endc
.end
