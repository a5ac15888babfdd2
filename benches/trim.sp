jolt-tempo trim range, iout at codes 0, 32 and 63 into the ring
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0

vsupply vdd 0 {vdd}

xref vdd 0 vbp vbc tempo_ref
xtrim vdd 0 vbp vbc trim0 trim1 trim2 trim3 trim4 trim5 iout tempo_trim
vsense iout ibias 0
xring vdd 0 vbp vbc ibias osc vring nbias pbias tempo_ring

* TRIM DRIVE
vtrim0 drive0 0 {bit0*vdd}
vtrim1 drive1 0 {bit1*vdd}
vtrim2 drive2 0 {bit2*vdd}
vtrim3 drive3 0 {bit3*vdd}
vtrim4 drive4 0 {bit4*vdd}
vtrim5 drive5 0 {bit5*vdd}
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k
rtrim5 drive5 trim5 1k

.control
set num_threads=1

* Without this ngspice falls back to a transient operating point when Newton, gmin and
* source stepping fail, and reports success with whatever the transient reached.
optran 1 1 1 0 0 0

* CODE 32
alterparam bit5=1
reset
op
if $sim_status ne 0
  echo trim: no operating point at code 32
  quit 1
end
let current = i(vsense)
set iout32 = "$&current"

* CODE 0
alterparam bit5=0
reset
op
if $sim_status ne 0
  echo trim: no operating point at code 0
  quit 1
end
let current = i(vsense)
set iout0 = "$&current"

* CODE 63
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
alterparam bit5=1
reset
op
if $sim_status ne 0
  echo trim: no operating point at code 63
  quit 1
end
let current = i(vsense)
set iout63 = "$&current"

* RESULTS
* A reference resting at zero leaves only leakage, and one on its upper state keeps the
* ratios too, so either can pass for a range. Code 32 must lie within a factor of 4 of its
* nominal 2.27 uA, and the codes must be in order.
let i0 = $iout0
let i32 = $iout32
let i63 = $iout63
if i32 lt 0.5e-6
  echo trim: iout at code 32 is $iout32 A
  quit 1
end
if i32 gt 8e-6
  echo trim: iout at code 32 is $iout32 A, the core sits on its upper state
  quit 1
end
if i0 ge i32
  echo trim: code 0 gives no less current than code 32
  quit 1
end
if i63 le i32
  echo trim: code 63 gives no more current than code 32
  quit 1
end
let up = (i63 / i32 - 1) * 100
let down = (1 - i0 / i32) * 100
let range_pct = up
if down lt up
  let range_pct = down
end
let iout_ua = i32 * 1e6
let iout_code0_ua = i0 * 1e6
let iout_code63_ua = i63 * 1e6
echo range_pct = $&range_pct
echo iout_ua = $&iout_ua
echo iout_code0_ua = $&iout_code0_ua
echo iout_code63_ua = $&iout_code63_ua
.endc

.end
