jolt-tempo reference start-up from zero under a supply ramp
.param ramp_us=10
.csparam ramp = {ramp_us}
.csparam vrun = {vdd}

vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

xref vdd 0 vbp vbc tempo_ref
xtrim vdd 0 vbp vbc trim0 trim1 trim2 trim3 trim4 trim5 iout tempo_trim
vsense iout ibias 0
xring vdd 0 vbp vbc ibias osc vring nbias pbias tempo_ring

* TRIM DRIVE AT CODE 24
* Code 24 is 80 units, twice the reference branch, so iout / 2 reads the reference current.
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 vdd trim3 1k
rtrim4 vdd trim4 1k
rtrim5 0 trim5 1k

.control
set num_threads=1
save i(vsense)

* The run ends 120 us after the ramp, so a reference that never settles reads as
* 120 us, well past the limit.
let tail_us = 120
let stop_us = ramp + tail_us
let stop_s = stop_us * 1e-6
let step_s = stop_s / 4000
let from_s = stop_s - 10e-6
set stop_s = "$&stop_s"
set step_s = "$&step_s"
set from_s = "$&from_s"
tran $step_s $stop_s uic
if $sim_status ne 0
  echo refstart: transient failed
  quit 1
end

* FINAL VALUE
let iref = i(vsense) / 2
meas tran iend avg i(vsense) from=$from_s to=$stop_s
let ifinal = iend / 2

* SETTLING
* Walk back from the end to the last point outside 1% of the final value.
let last = length(iref) - 1
let k = last
let tout = 0
while k ge 0
  if abs(iref[k] - ifinal) gt 0.01 * abs(ifinal)
    let tout = time[k]
    break
  end
  let k = k - 1
end
let settle_us = tout * 1e6 - ramp
if settle_us lt 0
  let settle_us = 0
end

* LANDING
* From the later of the ramp's end and the first point at 90% of the final value, the
* largest error against the final value, and when that window opens.
let ramp_s = ramp * 1e-6
let k = 0
let kland = -1
while k le last
  if time[k] ge ramp_s
    if iref[k] ge 0.9 * ifinal
      let kland = k
      break
    end
  end
  let k = k + 1
end
let landing_pct = 100
let land_us = tail_us
if kland ge 0
  let window = abs(iref[kland,last] / ifinal - 1)
  let landing_pct = vecmax(window) * 100
  let land_us = time[kland] * 1e6 - ramp
end

* A reference that rests at zero, or on the upper crossing, settles just as well, so
* a final current more than 20% from 1 uA is given the whole tail as its settling time.
if abs(ifinal * 1e6 - 1) gt 0.2
  echo refstart: final reference current $&ifinal A is not within 20% of 1 uA
  let settle_us = tail_us
end
let ifinal_ua = ifinal * 1e6
echo settle_us = $&settle_us
echo ifinal_ua = $&ifinal_ua
echo landing_pct = $&landing_pct
echo land_us = $&land_us
.endc

.end
