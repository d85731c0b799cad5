* DEVIATION FROM THE SETTLED VALUE, INPUT-REFERRED
* Run in the plot of the step's transient, with OUT of each case of $settle_cases in v(outCASE)
* and the gain in gain.
* Each edge is judged from 3 us after it starts to the end of its plateau, against the value at
* that end. A plateau whose last 10 us still moves by more than 0.05 mV input-referred gives no
* settled value, and the run is made to fail. Every measure starts from an impossible value, so
* one that finds nothing is caught.
if gain <> 20 and gain <> 50
  echo Error: g50 must be 0 or 1
end
let settle_mv = 0
let tail_mv = 0
foreach case $settle_cases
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
