COLSA output swing into 10 kOhm and 20 pF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcode code 0 DC {vdd} PWL(0 0 10n {vdd})
Vg50 g50 0 DC {g50*vdd} PWL(0 0 10n {g50*vdd})

* OVERDRIVEN BOTH WAYS
Vlowp lowp 0 {vdd/2-0.15}
Vlown lown 0 {vdd/2+0.15}
Xlow lowp lown outlow mid g50 code 0 code 0 vdd fixture
Vhighp highp 0 {vdd/2+0.15}
Vhighn highn 0 {vdd/2-0.15}
Xhigh highp highn outhigh mid g50 code 0 code 0 vdd fixture

.control
save v(vdd) v(outlow) v(outhigh)
op
let low_v = v(outlow)
let high_v = v(vdd) - v(outhigh)
print low_v
print high_v
.endc
.end
