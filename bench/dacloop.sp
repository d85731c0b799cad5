COLSA loop gain of the DAC mirror input loops inside the macro
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vhigh high 0 {vdd}
Vg50 g50 0 {g50*vdd}

* COMMON MODES
* The DP loop runs while the P pair carries the tail and the DN loop while the N pair does. Each
* is checked at its pair's trim point and at its rail.
Vptrim ptrim 0 0.2
Vprail prail 0 0
Vntrim ntrim 0 {vdd-0.2}
Vnrail nrail 0 {vdd}
Xptrim ptrim ptrim outptrim mid g50 high 0 high 0 vdd fixture
Xprail prail prail outprail mid g50 high 0 high 0 vdd fixture
Xntrim ntrim ntrim outntrim mid g50 high 0 high 0 vdd fixture
Xnrail nrail nrail outnrail mid g50 high 0 high 0 vdd fixture

* CURRENT INJECTIONS
* Each loop closes through two nets of the core, the drain of the mirror input (DP, DN) and the
* mirror gate (GDP, GDN). A current injected into each net in turn gives the impedance matrix
* of the two, and T = -z12 z21 / (z11 z22) is the return ratio of the follower from drain to
* gate and the mirror from gate to drain. Nothing is broken, so every operating point stays.
Iptrimd 0 xptrim.xdut.xop.xcore.dp DC 0 AC 0
Iptrimg 0 xptrim.xdut.xop.xcore.gdp DC 0 AC 0
Ipraild 0 xprail.xdut.xop.xcore.dp DC 0 AC 0
Iprailg 0 xprail.xdut.xop.xcore.gdp DC 0 AC 0
Intrimd 0 xntrim.xdut.xop.xcore.dn DC 0 AC 0
Intrimg 0 xntrim.xdut.xop.xcore.gdn DC 0 AC 0
Inraild 0 xnrail.xdut.xop.xcore.dn DC 0 AC 0
Inrailg 0 xnrail.xdut.xop.xcore.gdn DC 0 AC 0

.option klu

.control
save v(xptrim.xdut.xop.xcore.dp) v(xptrim.xdut.xop.xcore.gdp) v(xprail.xdut.xop.xcore.dp) v(xprail.xdut.xop.xcore.gdp) v(xntrim.xdut.xop.xcore.dn) v(xntrim.xdut.xop.xcore.gdn) v(xnrail.xdut.xop.xcore.dn) v(xnrail.xdut.xop.xcore.gdn)
op

* DRAIN AND GATE RUNS
alter iptrimd acmag = 1
alter ipraild acmag = 1
alter intrimd acmag = 1
alter inraild acmag = 1
ac dec 20 1k 100meg
alter iptrimd acmag = 0
alter ipraild acmag = 0
alter intrimd acmag = 0
alter inraild acmag = 0
alter iptrimg acmag = 1
alter iprailg acmag = 1
alter intrimg acmag = 1
alter inrailg acmag = 1
ac dec 20 1k 100meg

* PHASE MARGIN AT THE CROSSOVER
* A loop without a crossover, one whose phase was never found, or one that feeds back with the
* wrong sign at low frequency reports -180 deg. Each case starts from impossible values, so a
* measure that finds nothing cannot keep the previous case's figure.
foreach case ptrim prail
  let z11 = ac1.v(x{$case}.xdut.xop.xcore.dp)
  let z21 = ac1.v(x{$case}.xdut.xop.xcore.gdp)
  let z12 = ac2.v(x{$case}.xdut.xop.xcore.dp)
  let z22 = ac2.v(x{$case}.xdut.xop.xcore.gdp)
  let loopgain = -z12*z21/(z11*z22)
  let loopdb = db(loopgain)
  let loopphase = 180/pi*cph(loopgain)
  let unity_hz = -1
  let phase_deg = -360
  meas ac unity_hz when loopdb=0 fall=1
  meas ac phase_deg find loopphase when loopdb=0 fall=1
  let dc_db = loopdb[0]
  let p_pm_deg = 180 + phase_deg
  if abs(loopphase[0]) > 90
    let p_pm_deg = -180
  end
  print dc_db p_pm_deg
end

foreach case ntrim nrail
  let z11 = ac1.v(x{$case}.xdut.xop.xcore.dn)
  let z21 = ac1.v(x{$case}.xdut.xop.xcore.gdn)
  let z12 = ac2.v(x{$case}.xdut.xop.xcore.dn)
  let z22 = ac2.v(x{$case}.xdut.xop.xcore.gdn)
  let loopgain = -z12*z21/(z11*z22)
  let loopdb = db(loopgain)
  let loopphase = 180/pi*cph(loopgain)
  let unity_hz = -1
  let phase_deg = -360
  meas ac unity_hz when loopdb=0 fall=1
  meas ac phase_deg find loopphase when loopdb=0 fall=1
  let dc_db = loopdb[0]
  let n_pm_deg = 180 + phase_deg
  if abs(loopphase[0]) > 90
    let n_pm_deg = -180
  end
  print dc_db n_pm_deg
end
.endc
.end
