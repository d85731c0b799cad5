COLSA gain error from a DC sweep of the differential input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0
.csparam nominal={20+30*g50}

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcode code 0 DC {vdd} PWL(0 0 10n {vdd})
Vg50 g50 0 DC {g50*vdd} PWL(0 0 10n {g50*vdd})

* DIFFERENTIAL INPUT
Vdiff diff 0 0

* COMMON MODES 0, VDD/2 AND VDD
* At the rails the end points take INP or INN up to 35 mV beyond the rail.
Vcmlow cmlow 0 0
Eplow plow cmlow diff 0 0.5
Enlow nlow cmlow diff 0 -0.5
Xlow plow nlow outlow mid g50 code 0 code 0 vdd fixture

Vcmmid cmmid 0 {vdd/2}
Epmid pmid cmmid diff 0 0.5
Enmid nmid cmmid diff 0 -0.5
Xmid pmid nmid outmid mid g50 code 0 code 0 vdd fixture

Vcmhigh cmhigh 0 {vdd}
Ephigh phigh cmhigh diff 0 0.5
Enhigh nhigh cmhigh diff 0 -0.5
Xhigh phigh nhigh outhigh mid g50 code 0 code 0 vdd fixture

* SOLVER
* This bench keeps the default solver. With KLU every sweep point at tt failed gmin and source
* stepping on the extracted core and fell back to a transient operating point, and error_pct at
* common mode 0 came out at 3.07 % against 0.039 % (signoff sim of gain at tt, commit 51cca21).

.control
save v(outlow) v(xlow.inp) v(xlow.inn) v(outmid) v(xmid.inp) v(xmid.inn) v(outhigh) v(xhigh.inp) v(xhigh.inn)

* SWEEPS AT BOTH ENDS
* Every point needs gmin stepping (Design notes, section Measurement), so only the two ends are
* swept, each over 10 mV in 5 mV steps. OUT then runs from 0.15 V off each rail to about 0.35 V
* (at 20) or 0.65 V (at 50) off it, which holds the crossing at 0.25 V for an offset of up to
* 2 mV. The crossings are interpolated on a straight line, and the input is read at the macro
* pins.
let supply = @vdd[dc]
let span = (supply/2 - 0.15)/nominal
let inside = span - 10m
dc vdiff -$&span -$&inside 5m
let bottom = 0.25
foreach case low mid high
  let pins = v(x{$case}.inp) - v(x{$case}.inn)
  meas dc in_bottom_$case find pins when out$case=$&bottom cross=1
end

dc vdiff $&inside $&span 5m
let top = supply - 0.25
foreach case low mid high
  let pins = v(x{$case}.inp) - v(x{$case}.inn)
  meas dc in_top_$case find pins when out$case=$&top cross=1
end

* ENDPOINT SLOPE
foreach case low mid high
  let gain = (top - 0.25)/(in_top_$case - dc1.in_bottom_$case)
  let error_pct = abs(gain/nominal - 1)*100
  print error_pct
end
.endc
.end
