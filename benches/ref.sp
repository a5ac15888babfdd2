jolt-tempo reference current, drift and line regulation
.csparam vrun = {vdd}

vsupply vdd 0 {vdd}
xref vdd 0 vbp vbc tempo_ref
.include $ROOT/benches/refload.sp

.control
set num_threads=1
optran 1 1 1 0 0 0

* RUN POINT
op
if $sim_status ne 0
  echo ref: no operating point at the run point
  quit 1
end
let iref = i(vsense) / 2
let iref_ua = iref * 1e6
if iref lt 0.1e-6
  echo ref: reference current is $&iref A, only leakage
  quit 1
end
if iref gt 2e-6
  echo ref: reference current is $&iref A, above the working state
  quit 1
end
echo iref_ua = $&iref_ua

* LINE REGULATION AT THE RUN TEMPERATURE
* Steps of 0.1 V put 3.3 V at index 3.
dc vsupply 3.0 5.0 0.1
if $sim_status ne 0
  echo ref: supply sweep failed
  quit 1
end
let line = i(vsense) / 2
if vecmax(line) gt 2e-6
  echo ref: the supply sweep leaves the working state
  quit 1
end
let line_pct_v = (vecmax(line) - vecmin(line)) / (line[3] * 2) * 100
echo line_pct_v = $&line_pct_v

* DRIFT AT THE RUN SUPPLY
* The sweeps start at 27 C and run outwards.
dc temp 27 125 7
if $sim_status ne 0
  echo ref: hot sweep failed
  quit 1
end
let hot = i(vsense) / 2
if vecmax(hot) gt 2e-6
  echo ref: the hot sweep leaves the working state
  quit 1
end
let hotmax = vecmax(hot)
let hotmin = vecmin(hot)
let i27 = hot[0]
let hotend = hot[length(hot) - 1]
set hotmax = "$&hotmax"
set hotmin = "$&hotmin"
set i27 = "$&i27"
set hotend = "$&hotend"
dc temp 27 -40 -6.7
if $sim_status ne 0
  echo ref: cold sweep failed
  quit 1
end
let cold = i(vsense) / 2
if vecmax(cold) gt 2e-6
  echo ref: the cold sweep leaves the working state
  quit 1
end
let i27 = $i27
let imax = $hotmax
let imin = $hotmin
if vecmax(cold) gt imax
  let imax = vecmax(cold)
end
if vecmin(cold) lt imin
  let imin = vecmin(cold)
end
let drift_ppm = (imax - imin) / (i27 * 165) * 1e6
let cold_pct = (cold[length(cold) - 1] / i27 - 1) * 100
let hot_pct = ($hotend / i27 - 1) * 100
echo drift_ppm = $&drift_ppm
echo cold_end_pct = $&cold_pct
echo hot_end_pct = $&hot_pct
.endc

.end
