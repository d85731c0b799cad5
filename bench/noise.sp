COLSA input-referred noise of the closed loop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcode code 0 DC {vdd} PWL(0 0 10n {vdd})
Vg50 g50 0 DC {g50*vdd} PWL(0 0 10n {g50*vdd})

* COMMON MODE LOW AND HIGH
* The signal source sits in series with INP, so the output noise is referred to INP - INN.
Vcmlow cmlow 0 0.1
Vsiglow plow cmlow DC 0 AC 1
Xlow plow cmlow outlow mid g50 code 0 code 0 vdd fixture

Vcmhigh cmhigh 0 {vdd-0.1}
Vsighigh phigh cmhigh DC 0 AC 1
Xhigh phigh cmhigh outhigh mid g50 code 0 code 0 vdd fixture

.control
* NOISE AT 10 KHZ
* KLU must not be selected here because it breaks .noise.
noise v(outlow) vsiglow lin 1 10k 10k
let en_nv = inoise_spectrum*1e9
print en_nv
noise v(outhigh) vsighigh lin 1 10k 10k
let en_nv = inoise_spectrum*1e9
print en_nv
.endc
.end
