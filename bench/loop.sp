COLSA loop gain and closed-loop bandwidth into 20 pF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0
.csparam nominal={20+30*g50}

* FIXTURE
* The macro is built from its op amp and network so that a probe can break the loop
* between the op amp output (OUT) and the network (FB).
.subckt loopcase CM ACIN OUT FB MID GAIN50 CODE VDD
Einp inps CM ACIN 0 0.5
Einn inns CM ACIN 0 -0.5
Rinp inps inp 1
Rinn inns inn 1
Rref MID ref 10
Rg50 GAIN50 g50 1k
Xcodes CODE 0 CODE 0 tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0 codepins
Xnet inp inn ref FB vip vin g50 VDD 0 colsa_network
Xop vip vin OUT g50 tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0 VDD 0 colsa_opamp
.ends loopcase

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcode code 0 DC {vdd} PWL(0 0 10n {vdd})
Vg50 g50 0 DC {g50*vdd} PWL(0 0 10n {g50*vdd})

* STIMULUS
Vacin acin 0 DC 0 AC 0
Vinjv injv 0 DC 0 AC 0
Vinji inji 0 DC 0 AC 0

* COMMON MODES
* The handover level is set from the bias after a first operating point.
Vcmlow cmlow 0 0.1
Vcmhandover cmhandover 0 {vdd/2}
Vcmhigh cmhigh 0 {vdd-0.1}

* CASES
* Each probe is a voltage injection (E), a current sensor (V) and a current injection (G).
Xcaplow cmlow acin outcaplow fbcaplow mid g50 code vdd loopcase
Eprobecaplow outcaplow sensecaplow injv 0 1
Vsensecaplow sensecaplow fbcaplow 0
Gprobecaplow 0 outcaplow inji 0 1
Cloadcaplow outcaplow mid 20p

Xcaphandover cmhandover acin outcaphandover fbcaphandover mid g50 code vdd loopcase
Eprobecaphandover outcaphandover sensecaphandover injv 0 1
Vsensecaphandover sensecaphandover fbcaphandover 0
Gprobecaphandover 0 outcaphandover inji 0 1
Cloadcaphandover outcaphandover mid 20p

Xcaphigh cmhigh acin outcaphigh fbcaphigh mid g50 code vdd loopcase
Eprobecaphigh outcaphigh sensecaphigh injv 0 1
Vsensecaphigh sensecaphigh fbcaphigh 0
Gprobecaphigh 0 outcaphigh inji 0 1
Cloadcaphigh outcaphigh mid 20p

Xrclow cmlow acin outrclow fbrclow mid g50 code vdd loopcase
Eproberclow outrclow senserclow injv 0 1
Vsenserclow senserclow fbrclow 0
Gproberclow 0 outrclow inji 0 1
Cloadrclow outrclow mid 20p
Rloadrclow outrclow mid 10k

Xrchandover cmhandover acin outrchandover fbrchandover mid g50 code vdd loopcase
Eproberchandover outrchandover senserchandover injv 0 1
Vsenserchandover senserchandover fbrchandover 0
Gproberchandover 0 outrchandover inji 0 1
Cloadrchandover outrchandover mid 20p
Rloadrchandover outrchandover mid 10k

Xrchigh cmhigh acin outrchigh fbrchigh mid g50 code vdd loopcase
Eproberchigh outrchigh senserchigh injv 0 1
Vsenserchigh senserchigh fbrchigh 0
Gproberchigh 0 outrchigh inji 0 1
Cloadrchigh outrchigh mid 20p
Rloadrchigh outrchigh mid 10k

.control
save v(mid) v(xcaphandover.xop.vsw) v(outcaplow) v(fbcaplow) vsensecaplow#branch v(outcaphandover) v(fbcaphandover) vsensecaphandover#branch v(outcaphigh) v(fbcaphigh) vsensecaphigh#branch v(outrclow) v(fbrclow) vsenserclow#branch v(outrchandover) v(fbrchandover) vsenserchandover#branch v(outrchigh) v(fbrchigh) vsenserchigh#branch

* HANDOVER COMMON MODE
* The op amp input sits at (G Vcm + VREF)/(G + 1) at a gain G. The switch takes half the tail
* about 0.15 V above VSW, because its Vsg exceeds the pair's there.
op
let cmhandover = ((nominal + 1)*(v(xcaphandover.xop.vsw) + 0.15) - v(mid))/nominal
print cmhandover
alter vcmhandover dc = $&cmhandover

* VOLTAGE, CURRENT AND INPUT RUNS
alter vinjv acmag = 1
ac dec 20 1 1g
alter vinjv acmag = 0
alter vinji acmag = 1
ac dec 20 1 1g
alter vinji acmag = 0
alter vacin acmag = 1
ac dec 20 1 1g

* LOOP GAIN BY THE DOUBLE INJECTION
* Tv = -v(out)/v(fb) from the voltage run and Ti = (1 - i)/i from the current run give
* T = (Tv Ti - 1)/(Tv + Ti + 2), which stays exact when both sides of the break load each other.
foreach case caplow caphandover caphigh rclow rchandover rchigh
  let tv = -ac1.v(out$case)/ac1.v(fb$case)
  let sensed = ac2.i(vsense$case)
  let ti = (1 - sensed)/sensed
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loopgain)
  let loopphase = 180/pi*cph(loopgain)
  wrdata loop_{$case}.data loopdb loopphase
  meas ac unity_$case when loopdb=0 fall=1
  meas ac phase_$case find loopphase when loopdb=0 fall=1
  let pm_deg = 180 + phase_$case
  print pm_deg

  let closeddb = db(v(out$case))
  let level = closeddb[0] - 3
  meas ac f3db_$case when closeddb=$&level fall=1
  let f3db_khz = f3db_$case/1e3
  print f3db_khz
end
.endc
.end
