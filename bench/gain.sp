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

* COMMON MODE AND DIFFERENTIAL INPUT
* One macro is set to each common mode (0, VDD/2 and VDD) in turn by alter on VCM, so the deck
* holds one copy of the extracted core instead of three. At the rails the end points take INP or
* INN up to 35 mV beyond the rail.
Vdiff diff 0 0
Vcm cm 0 0
Ep drivep cm diff 0 0.5
En driven cm diff 0 -0.5
Xdut drivep driven out mid g50 code 0 code 0 vdd fixture

* SOLVER
* This bench keeps the default solver. With KLU every sweep point at tt of the three-macro deck
* failed gmin and source stepping on the extracted core and fell back to a transient operating
* point, and error_pct at common mode 0 came out at 3.07 % against 0.039 % (signoff sim of gain at
* tt, commit 51cca21). The one-macro deck converged with KLU everywhere but saved only 14 % (signoff
* sim of gain at the three corners and both gains, commit 4275077 with KLU).

.control
save v(out) v(xdut.inp) v(xdut.inn)

* SWEEPS AT BOTH ENDS
* Every point needs gmin stepping (Design notes, section Measurement), so only the two ends are
* swept, each over 10 mV in 5 mV steps. OUT then runs from 0.15 V off each rail to about 0.35 V
* (at 20) or 0.65 V (at 50) off it, which holds the crossing at 0.25 V for an offset of up to
* 2 mV. The crossings are interpolated on a straight line, and the input is read at the macro
* pins.
let supply = @vdd[dc]
let span = (supply/2 - 0.15)/nominal
let inside = span - 10m
let bottom = 0.25
let top = supply - 0.25
let low = 0
let mid = supply/2
let high = supply

* Each dc run opens a plot of its own, so the crossing at the bottom is kept here, in the
* constant plot, before the first run.
let crossing = 0

* ENDPOINT SLOPE AT EACH COMMON MODE
foreach case low mid high
  let level = $case
  alter vcm dc = $&level
  dc vdiff -$&span -$&inside 5m
  let pins = v(xdut.inp) - v(xdut.inn)
  meas dc in_bottom find pins when out=$&bottom cross=1
  let crossing = in_bottom

  dc vdiff $&inside $&span 5m
  let pins = v(xdut.inp) - v(xdut.inn)
  meas dc in_top find pins when out=$&top cross=1
  let gain = (top - bottom)/(in_top - crossing)
  let error_pct = abs(gain/nominal - 1)*100
  print error_pct
end
.endc
.end
