jolt-tempo reference current, drift and line regulation at code 32
.csparam vrun = {vdd}

vsupply vdd 0 {vdd}

xref vdd 0 vbp vbc tempo_ref
xtrim vdd 0 vbp vbc trim0 trim1 trim2 trim3 trim4 trim5 iout tempo_trim
vsense iout ibias 0
xring vdd 0 vbp vbc ibias osc vring nbias pbias tempo_ring

* TRIM DRIVE AT CODE 32
vhigh drivehigh 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 drivehigh trim5 1k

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
* At 5 V the core has a second stable state of 20 to 35 uA a branch, and an operating point
* found by gmin stepping can land on it. A run or sweep that lands there prints no figure,
* so its rows read as not measured.
if iref gt 2e-6
  echo ref: reference current is $&iref A, the core sits on its upper state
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
  echo ref: the supply sweep landed on the upper state, line_pct_v not measured
else
  let line_pct_v = (vecmax(line) - vecmin(line)) / (line[3] * 2) * 100
  echo line_pct_v = $&line_pct_v
end

* DRIFT AT THE RUN SUPPLY
* The sweeps start at 27 C and run outwards.
dc temp 27 125 7
if $sim_status ne 0
  echo ref: hot sweep failed
  quit 1
end
let hot = i(vsense) / 2
set hotok = 1
if vecmax(hot) gt 2e-6
  echo ref: the hot sweep landed on the upper state
  set hotok = 0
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
set coldok = 1
if vecmax(cold) gt 2e-6
  echo ref: the cold sweep landed on the upper state
  set coldok = 0
end
if $hotok + $coldok eq 2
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
else
  echo ref: drift_ppm not measured
end
.endc

.end
