COLSA start-up after a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0

* RAMPS OF 1 US AND 1 MS
* REF, the load return, G50 and the code pins follow each supply. The inputs are held from
* their own rail, 20 mV apart at mid common mode.
Vddfast vddfast 0 PWL(0 0 1u {vdd})
Vmidfast midfast 0 PWL(0 0 1u {vdd/2})
Vddslow vddslow 0 PWL(0 0 1m {vdd})
Vmidslow midslow 0 PWL(0 0 1m {vdd/2})
Eg50fast g50fast 0 vddfast 0 {g50}
Eg50slow g50slow 0 vddslow 0 {g50}

Vinp p 0 {vdd/2+0.01}
Vinn n 0 {vdd/2-0.01}
Xfast p n outfast midfast g50fast vddfast 0 vddfast 0 vddfast fixture
Xslow p n outslow midslow g50slow vddslow 0 vddslow 0 vddslow fixture

.option noinit
.option klu

.control
save v(vddfast) v(outfast) v(xfast.ref) v(xfast.inp) v(xfast.inn) v(vddslow) v(outslow) v(xslow.ref) v(xslow.inp) v(xslow.inn)
tran 0.1u 1.2m 0 1u

* SETTLING WITHIN 1 % OF THE IDEAL OUTPUT
* The ideal output follows REF while the supply still ramps. A case still outside the band
* at the end of the run reports the time from 90 % to the end, which fails the limit, and a
* case already inside it at 90 % reports 0.
let tstop = time[length(time)-1]

let level = 0.9*v(vddfast)[length(time)-1]
meas tran supply_fast when v(vddfast)=$&level rise=1
let ideal = v(xfast.ref) + 20*(v(xfast.inp) - v(xfast.inn))
let miss = abs(v(outfast) - ideal) - 0.01*abs(ideal)
meas tran settle_fast when miss=0 cross=last
let time_us = (settle_fast - supply_fast)*1e6
if miss[length(time)-1] > 0
  let time_us = (tstop - supply_fast)*1e6
end
if time_us < 0
  let time_us = 0
end
print time_us

let level = 0.9*v(vddslow)[length(time)-1]
meas tran supply_slow when v(vddslow)=$&level rise=1
let ideal = v(xslow.ref) + 20*(v(xslow.inp) - v(xslow.inn))
let miss = abs(v(outslow) - ideal) - 0.01*abs(ideal)
meas tran settle_slow when miss=0 cross=last
let time_us = (settle_slow - supply_slow)*1e6
if miss[length(time)-1] > 0
  let time_us = (tstop - supply_slow)*1e6
end
if time_us < 0
  let time_us = 0
end
print time_us
.endc
.end
