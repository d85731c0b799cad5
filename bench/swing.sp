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
* The figures come from a transient, because at ss_cold no operating point method converges
* with the output at VSS and ngspice falls back to a transient op, which holds the code pins
* and G50 at their values at time 0. The inputs start together at mid-supply, where the
* operating point converges, and part by 0.3 V between 1 us and 2 us.
Vlowp lowp 0 PWL(0 {vdd/2} 1u {vdd/2} 2u {vdd/2-0.15})
Vlown lown 0 PWL(0 {vdd/2} 1u {vdd/2} 2u {vdd/2+0.15})
Xlow lowp lown outlow mid g50 code 0 code 0 vdd fixture
Vhighp highp 0 PWL(0 {vdd/2} 1u {vdd/2} 2u {vdd/2+0.15})
Vhighn highn 0 PWL(0 {vdd/2} 1u {vdd/2} 2u {vdd/2-0.15})
Xhigh highp highn outhigh mid g50 code 0 code 0 vdd fixture

.option noinit
.option klu

.control
save v(vdd) v(outlow) v(outhigh)
tran 0.1u 100u 0 1u

* SETTLED OUTPUT
* Each output is read at 50 us and at the end, and must stay within 10 uV over the second
* half of the run. Every measure starts from an impossible value, so one that finds nothing
* is caught.
let settle_uv = 0
foreach case low high
  let early = -1
  let late = -1
  let tail = -1
  meas tran early find v(out$case) at=50u
  meas tran late find v(out$case) at=100u
  meas tran tail pp v(out$case) from=50u to=100u
  if early < 0 or late < 0 or tail < 0
    echo Error: a settling measure of case $case found nothing
  end
  if 1e6*tail > settle_uv
    let settle_uv = 1e6*tail
  end
end
print settle_uv
if settle_uv > 10
  echo Error: OUT has not settled in the second half of the run
end

let low_v = v(outlow)[length(time)-1]
let high_v = v(vdd)[length(time)-1] - v(outhigh)[length(time)-1]
print low_v
print high_v
.endc
.end
