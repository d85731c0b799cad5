COLSA DAC input loops with the output held at each rail by a large input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0
.param cm_frac=0.5

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcode code 0 DC {vdd} PWL(0 0 10n {vdd})
Vg50 g50 0 DC {g50*vdd} PWL(0 0 10n {g50*vdd})

* OVERDRIVEN BOTH WAYS
* As in the swing bench, the inputs start together, where the operating point converges, and
* part by 0.3 V between 1 us and 2 us. The common mode is cm_frac of the supply, mid-supply
* unless a run places it in the handover.
Vlowp lowp 0 PWL(0 {cm_frac*vdd} 1u {cm_frac*vdd} 2u {cm_frac*vdd-0.15})
Vlown lown 0 PWL(0 {cm_frac*vdd} 1u {cm_frac*vdd} 2u {cm_frac*vdd+0.15})
Xlow lowp lown outlow mid g50 code 0 code 0 vdd fixture
Vhighp highp 0 PWL(0 {cm_frac*vdd} 1u {cm_frac*vdd} 2u {cm_frac*vdd+0.15})
Vhighn highn 0 PWL(0 {cm_frac*vdd} 1u {cm_frac*vdd} 2u {cm_frac*vdd-0.15})
Xhigh highp highn outhigh mid g50 code 0 code 0 vdd fixture

.option noinit

* SOLVER
* KLU and the default solver gave the same late peak-to-peak of DN at ss, -40 C, 3.6 V and a
* gain of 50 (112.75 and 112.70 mV), in 261 and 392 s of CPU (signoff sim of overload and its
* deck without KLU, commit 6fe3dff).
.option klu

.control
save v(vdd) v(outlow) v(outhigh) v(xlow.xdut.xop.xcore.dp) v(xlow.xdut.xop.xcore.gdp) v(xlow.xdut.xop.xcore.dn) v(xlow.xdut.xop.xcore.gdn) v(xhigh.xdut.xop.xcore.dp) v(xhigh.xdut.xop.xcore.gdp) v(xhigh.xdut.xop.xcore.dn) v(xhigh.xdut.xop.xcore.gdn)
tran 1u 600u 0 1u

* LIMIT CYCLE
* The last 240 us hold two periods of a cycle of 120 us. Before the DAC loops were mended, the
* N-DAC loop's cycle at ss, -40 C, 3.6 V and a gain of 50 had a period of 0.90 us here, with DN
* swinging by 113 mV (signoff sim of overload with its nets written out, commit 6fe3dff).
set cycle_cases = ( xlow xhigh )
set cycle_nets = ( xdut.xop.xcore.dp xdut.xop.xcore.gdp xdut.xop.xcore.dn xdut.xop.xcore.gdn )
let window = 240u
.include cycle.inc
print late_pp_mv cycle_mv

let out_low_v = v(outlow)[length(time)-1]
let out_high_v = v(vdd)[length(time)-1] - v(outhigh)[length(time)-1]
print out_low_v out_high_v
.endc
.end
