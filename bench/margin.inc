* PHASE MARGIN FROM THE TWO INJECTIONS
* Reads z11, z21 (drain run) and z12, z22 (gate run) and sets margin_deg and unity_hz. A loop
* without a crossover, or one that feeds back with the wrong sign at low frequency, gives
* -180 deg. The measures start from impossible values, so one that finds nothing cannot keep an
* earlier case's figure.
let loopgain = -z12*z21/(z11*z22)
let loopdb = db(loopgain)
let loopphase = 180/pi*cph(loopgain)
let dc_db = loopdb[0]
let unity_hz = -1
let phase_deg = -360
if dc_db > 0 and vecmin(loopdb) < 0
  meas ac unity_hz when loopdb=0 fall=1
  meas ac phase_deg find loopphase when loopdb=0 fall=1
else
  echo No crossover of the loop gain in the sweep
end
let margin_deg = 180 + phase_deg
if abs(loopphase[0]) > 90
  let margin_deg = -180
end
