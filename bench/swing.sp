COLSA output swing into 10 kOhm and 20 pF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcode code 0 DC {vdd} PWL(0 0 10n {vdd})

* OVERDRIVEN BOTH WAYS
Vlowp lowp 0 {vdd/2-0.15}
Vlown lown 0 {vdd/2+0.15}
Xlow lowp lown outlow mid code 0 code 0 vdd fixture
Vhighp highp 0 {vdd/2+0.15}
Vhighn highn 0 {vdd/2-0.15}
Xhigh highp highn outhigh mid code 0 code 0 vdd fixture

.control
save v(vdd) v(outlow) v(outhigh)
op
let low_v = v(outlow)
let high_v = v(vdd) - v(outhigh)
print low_v
print high_v
.endc
.end
