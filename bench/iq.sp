COLSA quiescent supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcode code 0 DC {vdd} PWL(0 0 10n {vdd})
Vg50 g50 0 DC {g50*vdd} PWL(0 0 10n {g50*vdd})

* IDLE AT MID COMMON MODE
Vcm cm 0 {vdd/2}
Xidle cm cm out mid g50 code 0 code 0 vdd fixture

.option noinit
.option klu

.control
save i(vdd)
tran 0.1u 100u

* MEAN OVER THE LAST 50 US
meas tran supply avg i(vdd) from=50u to=100u
let idd_ua = -supply*1e6
print idd_ua
.endc
.end
