jolt-tempo trim pins through tempo_trimup: codes 0, 63 and 0 written at ten 1, fuse codes at ten 0
* powerup=1 ramps vdd from 0 over ramp with vccd held at 0 until rise18, moves the write
* schedule past the end of the run and holds ten and c0..c5 at 0.
.param powerup=0 ramp=1u rise18=1u
.param start={powerup * 1}
.param high18={vccd * (1 - powerup)}
.param low={1 - powerup}

* SUPPLIES
vsupply supply 0 pwl(0 {vdd * low} {ramp} {vdd})
rsupply supply vdd 1
vsupply18 supply18 0 pwl(0 {high18} {rise18} {high18} {rise18 + 10u} {vccd})
rsupply18 supply18 vccd 1
vtrimup vdd trimup_vdd 0

* DEVICE UNDER TEST
xtrimup trimup_vdd 0 vccd ten c0 c1 c2 c3 c4 c5 pin0 pin1 pin2 pin3 pin4 pin5 trim0 trim1 trim2 trim3 trim4 trim5 tempo_trimup

* NEXT STAGE
* tempo_trim biased by tempo_ref, iout into the ring's bias diode
xref vdd 0 vbp vbc tempo_ref
xtrim vdd 0 vbp vbc trim0 trim1 trim2 trim3 trim4 trim5 iout tempo_trim
vsense iout ibias 0
xnbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
cvbp vbp 0 20f
cvbc vbc 0 20f
ciout iout 0 15f

* SEARCH SIDE, VCCD LEVELS
* Phases of 10 us: ten 0 1 1 1 0 and c 21 0 63 0 42, so the trim pins must read 42 0 63 0 21.
vten tendrive 0 pwl(0 0 {start + 10u} 0 {start + 10.01u} {high18} {start + 40u} {high18} {start + 40.01u} 0)
rten tendrive ten 1k
vc0 c0drive 0 pwl(0 {high18} {start + 10u} {high18} {start + 10.01u} 0 {start + 20u} 0 {start + 20.01u} {high18} {start + 30u} {high18} {start + 30.01u} 0)
vc1 c1drive 0 pwl(0 0 {start + 20u} 0 {start + 20.01u} {high18} {start + 30u} {high18} {start + 30.01u} 0 {start + 40u} 0 {start + 40.01u} {high18})
vc2 c2drive 0 pwl(0 {high18} {start + 10u} {high18} {start + 10.01u} 0 {start + 20u} 0 {start + 20.01u} {high18} {start + 30u} {high18} {start + 30.01u} 0)
vc3 c3drive 0 pwl(0 0 {start + 20u} 0 {start + 20.01u} {high18} {start + 30u} {high18} {start + 30.01u} 0 {start + 40u} 0 {start + 40.01u} {high18})
vc4 c4drive 0 pwl(0 {high18} {start + 10u} {high18} {start + 10.01u} 0 {start + 20u} 0 {start + 20.01u} {high18} {start + 30u} {high18} {start + 30.01u} 0)
vc5 c5drive 0 pwl(0 0 {start + 20u} 0 {start + 20.01u} {high18} {start + 30u} {high18} {start + 30.01u} 0 {start + 40u} 0 {start + 40.01u} {high18})
rc0 c0drive c0 1k
rc1 c1drive c1 1k
rc2 c2drive c2 1k
rc3 c3drive c3 1k
rc4 c4drive c4 1k
rc5 c5drive c5 1k

* FUSE CODE, VDD LEVELS
* pins 42 63 0 63 21. At power-up they follow the supply ramp at code 42.
vpin0 pin0drive 0 pwl(0 0 {start + 10u} 0 {start + 10.01u} {vdd} {start + 20u} {vdd} {start + 20.01u} 0 {start + 30u} 0 {start + 30.01u} {vdd})
vpin1 pin1drive 0 pwl(0 {vdd * low} {ramp} {vdd} {start + 20u} {vdd} {start + 20.01u} 0 {start + 30u} 0 {start + 30.01u} {vdd} {start + 40u} {vdd} {start + 40.01u} 0)
vpin2 pin2drive 0 pwl(0 0 {start + 10u} 0 {start + 10.01u} {vdd} {start + 20u} {vdd} {start + 20.01u} 0 {start + 30u} 0 {start + 30.01u} {vdd})
vpin3 pin3drive 0 pwl(0 {vdd * low} {ramp} {vdd} {start + 20u} {vdd} {start + 20.01u} 0 {start + 30u} 0 {start + 30.01u} {vdd} {start + 40u} {vdd} {start + 40.01u} 0)
vpin4 pin4drive 0 pwl(0 0 {start + 10u} 0 {start + 10.01u} {vdd} {start + 20u} {vdd} {start + 20.01u} 0 {start + 30u} 0 {start + 30.01u} {vdd})
vpin5 pin5drive 0 pwl(0 {vdd * low} {ramp} {vdd} {start + 20u} {vdd} {start + 20.01u} 0 {start + 30u} 0 {start + 30.01u} {vdd} {start + 40u} {vdd} {start + 40.01u} 0)
rpin0 pin0drive pin0 1k
rpin1 pin1drive pin1 1k
rpin2 pin2drive pin2 1k
rpin3 pin3drive pin3 1k
rpin4 pin4drive pin4 1k
rpin5 pin5drive pin5 1k

.control
set num_threads=1

* Without this ngspice falls back to a transient operating point when Newton, gmin and
* source stepping fail, and reports success with whatever the transient reached.
optran 1 1 1 0 0 0

* WRITES
option method=gear
tran 10n 50u 0 100n
if $sim_status ne 0
  echo trimup: write transient failed
  quit 1
end

* Each phase is read 1 us before its end, and its static current averaged over the 4 us before.
compose expected values 42 0 63 0 21
let wrong_bits = 0
let static_vdd = 0
let static_vccd = 0
foreach phase 0 1 2 3 4
  let moment = ($phase + 1) * 10u - 1u
  let from = moment - 4u
  let code = expected[$phase]
  meas tran vdd_level find v(vdd) at=$&moment
  let read = 0
  foreach bit 0 1 2 3 4 5
    let wanted = floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))
    meas tran trim_level find v(trim$bit) at=$&moment
    let wrong_bits = wrong_bits + (abs(trim_level - wanted * vdd_level) gt 0.1 * vdd_level)
    let read = read + (trim_level gt vdd_level / 2) * 2^$bit
  end
  echo trimup: phase $phase expects code $&code and the trim pins read $&read
  meas tran trimup_vdd_current avg i(vtrimup) from=$&from to=$&moment
  meas tran trimup_vccd_current avg i(vsupply18) from=$&from to=$&moment
  let static_vdd = static_vdd + (abs(trimup_vdd_current) gt static_vdd) * (abs(trimup_vdd_current) - static_vdd)
  let static_vccd = static_vccd + (abs(trimup_vccd_current) gt static_vccd) * (abs(trimup_vccd_current) - static_vccd)
end
meas tran iout_code0 avg i(vsense) from=15u to=19u
meas tran iout_code63 avg i(vsense) from=25u to=29u
meas tran iout_code0_again avg i(vsense) from=35u to=39u
let static_vdd_na = static_vdd * 1e9
let static_vccd_na = static_vccd * 1e9
let static_na = static_vdd_na + (static_vccd_na gt static_vdd_na) * (static_vccd_na - static_vdd_na)
let iout_code0_ua = iout_code0 * 1e6
let iout_code63_ua = iout_code63 * 1e6
let iout_code0_again_ua = iout_code0_again * 1e6
echo wrong_bits = $&wrong_bits
echo static_na = $&static_na
echo static_vdd_na = $&static_vdd_na
echo static_vccd_na = $&static_vccd_na
echo iout_code0_ua = $&iout_code0_ua
echo iout_code63_ua = $&iout_code63_ua
echo iout_code0_again_ua = $&iout_code0_again_ua

* POWER-UP WITHOUT VCCD
* vdd ramps from 0 with vccd, ten and c0..c5 at 0 and the fuse code at 42, then vccd rises
* over 10 us. enable must stay low from the end of the ramp and every pin must read 42.
* Each transient makes a plot of its own, so the counts are carried in variables.
set powerup_wrong_bits = 0
set powerup_enable = 0
foreach ramp 10u 1m
  let rise = $ramp + 20u
  let before = rise - 5u
  let stop = rise + 30u
  set rise = "$&rise"
  set before = "$&before"
  set stop = "$&stop"
  alterparam powerup=1
  alterparam ramp=$ramp
  alterparam rise18=$rise
  reset
  option method=gear
  tran 10n $stop 0 1u
  if $sim_status ne 0
    echo trimup: power-up transient with a $ramp ramp failed
    quit 1
  end
  let wrong = $powerup_wrong_bits
  let enable = $powerup_enable
  meas tran enable_peak max v(xtrimup.enable) from=$ramp to=$stop
  meas tran vdd_level find v(vdd) at=$stop
  let share = enable_peak / vdd_level
  let enable = enable + (share gt enable) * (share - enable)
  foreach moment $before $stop
    meas tran vdd_level find v(vdd) at=$moment
    meas tran vccd_level find v(vccd) at=$moment
    let read = 0
    foreach bit 0 1 2 3 4 5
      let wanted = floor(42 / 2^$bit) - 2 * floor(42 / 2^($bit + 1))
      meas tran trim_level find v(trim$bit) at=$moment
      let wrong = wrong + (abs(trim_level - wanted * vdd_level) gt 0.1 * vdd_level)
      let read = read + (trim_level gt vdd_level / 2) * 2^$bit
    end
    echo trimup: $ramp ramp with vccd at $&vccd_level V and the trim pins read $&read
  end
  set powerup_wrong_bits = "$&wrong"
  set powerup_enable = "$&enable"
end
let powerup_enable_pct = $powerup_enable * 100
echo powerup_wrong_bits = $powerup_wrong_bits
echo powerup_enable_pct = $&powerup_enable_pct
.endc

.end
