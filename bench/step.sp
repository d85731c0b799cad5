COLSA recovery from a common-mode step of the shunt from rail to rail
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0
.csparam gain={20+30*g50}

* SUPPLY AND CODE LEVELS
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vhigh high 0 DC {vdd} PWL(0 0 10n {vdd})
Vg50 g50 0 DC {g50*vdd} PWL(0 0 10n {g50*vdd})

* SHUNT ON A HALF-BRIDGE
* INN steps from 0 to VDD - 20 mV in 100 ns and back, and INP sits 20 mV above it, so neither
* input leaves the rails. Both plateaus last 40 us.
Vlow low 0 PWL(0 0 2u 0 2.1u {vdd-0.02} 42u {vdd-0.02} 42.1u 0)
Vshunt sense low 20m

* CODES 32, TP 63 WITH TN 0, TP 0 WITH TN 63
Xmid sense low outmid mid g50 high 0 high 0 vdd fixture
Xpfull sense low outpfull mid g50 high high 0 0 vdd fixture
Xnfull sense low outnfull mid g50 0 0 high high vdd fixture

.option noinit

* SOLVER
* This bench keeps the default solver. With KLU the operating point at tt failed gmin and source
* stepping on the extracted core and fell back to a transient one, and settle_mv moved from
* 0.4231 to 0.3938 mV (signoff sim of step at tt, commit 51cca21).

.control
save v(outmid) v(outpfull) v(outnfull)
tran 10n 82u 0 20n
wrdata step.data v(outmid) v(outpfull) v(outnfull)

* DEVIATION FROM THE SETTLED VALUE, INPUT-REFERRED
* Each edge is judged from 3 us after it starts to the end of its plateau, against the value at
* that end. A plateau whose last 10 us still moves by more than 0.05 mV input-referred gives no
* settled value, and the run is made to fail. Every measure starts from an impossible value, so
* one that finds nothing is caught.
if gain <> 20 and gain <> 50
  echo Error: g50 must be 0 or 1
end
let settle_mv = 0
let tail_mv = 0
foreach case mid pfull nfull
  let endrise = -1e3
  let endfall = -1e3
  meas tran endrise find v(out$case) at=41.9u
  meas tran endfall find v(out$case) at=81.9u
  if endrise < -1 or endfall < -1
    echo Error: no settled value of OUT for case $case
  end

  let devrise = abs(v(out$case) - endrise)
  let devfall = abs(v(out$case) - endfall)
  let rise = -1
  let fall = -1
  meas tran rise max devrise from=5u to=41.9u
  meas tran fall max devfall from=45u to=81.9u
  let tailrise = -1
  let tailfall = -1
  meas tran tailrise pp v(out$case) from=31.9u to=41.9u
  meas tran tailfall pp v(out$case) from=71.9u to=81.9u
  if rise < 0 or fall < 0 or tailrise < 0 or tailfall < 0
    echo Error: a deviation measure of case $case found nothing
  end

  let rise_mv = 1e3*rise/gain
  let fall_mv = 1e3*fall/gain
  print rise_mv fall_mv
  if rise_mv > settle_mv
    let settle_mv = rise_mv
  end
  if fall_mv > settle_mv
    let settle_mv = fall_mv
  end
  if 1e3*tailrise/gain > tail_mv
    let tail_mv = 1e3*tailrise/gain
  end
  if 1e3*tailfall/gain > tail_mv
    let tail_mv = 1e3*tailfall/gain
  end
end

print tail_mv
if tail_mv > 0.05
  echo Error: OUT has not settled by the end of a plateau
end
print settle_mv
.endc
.end
