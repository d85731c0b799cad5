COLSA function through the handover in transient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcode code 0 DC {vdd} PWL(0 0 10n {vdd})
Vg50 g50 0 DC {g50*vdd} PWL(0 0 10n {g50*vdd})

* COMMON MODE IN THREE STEPS
* Low, at the handover and high, 500 us each. The middle level is refined in the control
* section from VSW, so that the switch carries half the tail (about 0.15 V above VSW).
Vcm cm 0 DC 0.1 PWL(0 0.1 500u 0.1 505u {(21*1.35-vdd/2)/20} 1000u {(21*1.35-vdd/2)/20} 1005u {vdd-0.1})

* DIFFERENTIAL SINE
* 5 kHz at 50 mV amplitude, split evenly between INP and INN
Vsinp p cm SIN(0 25m 5k)
Vsinn n cm SIN(0 -25m 5k)
Xf p n out mid g50 code 0 code 0 vdd fixture

.option noinit

* SOLVER
* This bench keeps the default solver. Peak-to-peak on time points up to 1 us apart reads a
* 5 kHz sine only to about 1e-4, so the gain error follows the time steps that the solver takes.
* With KLU the handover case at ss_cold read 0.0139 % against 0.0024 %, and both solvers read
* 0.0068 % on a copy with 0.1 us steps (signoff sim of function at ss_cold, commit 51cca21).

.control
save v(vdd) v(mid) v(out) v(xf.inp) v(xf.inn) v(xf.xdut.xop.vsw)

* HANDOVER LEVEL
op
let cmlow = 0.1
let cmhandover = (21*(v(xf.xdut.xop.vsw) + 0.15) - v(mid))/20
let cmhigh = v(vdd) - 0.1
print cmhandover
alter @vcm[pwl] = [ 0 $&cmlow 500u $&cmlow 505u $&cmhandover 1000u $&cmhandover 1005u $&cmhigh ]

tran 1u 1500u 0 1u

* GAIN FROM PEAK TO PEAK
* Each window is two whole periods, starting 85 us after the common mode has moved.
let pins = v(xf.inp) - v(xf.inn)
meas tran inlow pp pins from=90u to=490u
meas tran outlow pp v(out) from=90u to=490u
let gain_err_pct = abs(outlow/inlow/20 - 1)*100
print gain_err_pct

meas tran inhandover pp pins from=590u to=990u
meas tran outhandover pp v(out) from=590u to=990u
let gain_err_pct = abs(outhandover/inhandover/20 - 1)*100
print gain_err_pct

meas tran inhigh pp pins from=1090u to=1490u
meas tran outhigh pp v(out) from=1090u to=1490u
let gain_err_pct = abs(outhigh/inhigh/20 - 1)*100
print gain_err_pct
.endc
.end
