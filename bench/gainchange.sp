COLSA settling after a change of gain with a fixed input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcode code 0 {vdd}

* GAIN SELECT
* G50 starts at the level that g50 sets, changes at 10 us and changes back at 50 us, each
* time in 10 ns.
Vg50 g50 0 DC {g50*vdd} PWL(0 {g50*vdd} 10u {g50*vdd} 10.01u {(1-g50)*vdd} 50u {(1-g50)*vdd} 50.01u {g50*vdd})

* SHUNT AT THREE COMMON MODES
* 20 mV across the shunt, split evenly about each level
Vcmlow cmlow 0 0.1
Vcmmid cmmid 0 {vdd/2}
Vcmhigh cmhigh 0 {vdd-0.1}
Vplow plow cmlow 10m
Vnlow nlow cmlow -10m
Vpmid pmid cmmid 10m
Vnmid nmid cmmid -10m
Vphigh phigh cmhigh 10m
Vnhigh nhigh cmhigh -10m
Xlow plow nlow outlow mid g50 code 0 code 0 vdd fixture
Xmid pmid nmid outmid mid g50 code 0 code 0 vdd fixture
Xhigh phigh nhigh outhigh mid g50 code 0 code 0 vdd fixture

.option noinit
.option klu

.control
save v(mid) v(outlow) v(outmid) v(outhigh)

* TIME STEP
* Steps of up to 40 ns take half the time points of 20 ns steps. The settling times moved by
* 0.004 us at most at tt, ss_cold and ff_hot (signoff sim of gainchange at each corner, a copy
* with 40 ns against commit 51cca21), because the band crossing is interpolated.
tran 10n 90u 0 40n

* SETTLING AFTER EACH EDGE
* OUT - MID is read at the end of each 40 us plateau, and the settling time is the last time
* that it crosses a band of 0.5 % of that value. A plateau whose last 10 us still moves by more
* than a tenth of the band gives no settled value, and the run is made to fail. Every measure
* starts from an impossible value, so one that finds nothing is caught.
foreach case low mid high
  let signal = v(out$case) - v(mid)
  let endfirst = -1e3
  let endsecond = -1e3
  meas tran endfirst find signal at=49.9u
  meas tran endsecond find signal at=89.9u
  if endfirst < -1 or endsecond < -1
    echo Error: no settled value of OUT for case $case
  end

  let bandfirst = 0.005*abs(endfirst)
  let bandsecond = 0.005*abs(endsecond)
  let devfirst = abs(signal - endfirst)
  let devsecond = abs(signal - endsecond)
  let crossfirst = -1
  let crosssecond = -1
  meas tran crossfirst when devfirst=$&bandfirst cross=last from=10u to=49.9u
  meas tran crosssecond when devsecond=$&bandsecond cross=last from=50u to=89.9u
  let tailfirst = -1
  let tailsecond = -1
  meas tran tailfirst pp signal from=39.9u to=49.9u
  meas tran tailsecond pp signal from=79.9u to=89.9u
  if crossfirst < 0 or crosssecond < 0 or tailfirst < 0 or tailsecond < 0
    echo Error: a settling measure of case $case found nothing
  end
  if tailfirst > bandfirst/10 or tailsecond > bandsecond/10
    echo Error: OUT of case $case has not settled by the end of a plateau
  end

  print endfirst endsecond
  let settle_us = (crossfirst - 10u)*1e6
  print settle_us
  let settle_us = (crosssecond - 50u)*1e6
  print settle_us
end
.endc
.end
