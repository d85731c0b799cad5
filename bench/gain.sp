COLSA gain error from a DC sweep of the differential input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/colsa_bias.sp
.include ../netlist/colsa_core.sp
.include ../netlist/colsa_output.sp
.include ../netlist/colsa_network.sp
.include ../netlist/colsa_opamp.sp
.include ../netlist/colsa.sp
.param vdd=3.3

* FIXTURE
.subckt fixture DRIVEP DRIVEN OUT MID CODE VDD
Rinp DRIVEP inp 1
Rinn DRIVEN inn 1
Rref MID ref 10
Rtp5 CODE tp5 1k
Rtp4 0 tp4 1k
Rtp3 0 tp3 1k
Rtp2 0 tp2 1k
Rtp1 0 tp1 1k
Rtp0 0 tp0 1k
Rtn5 CODE tn5 1k
Rtn4 0 tn4 1k
Rtn3 0 tn3 1k
Rtn2 0 tn2 1k
Rtn1 0 tn1 1k
Rtn0 0 tn0 1k
Xdut inp inn ref OUT tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0 VDD 0 colsa
Rload OUT MID 10k
Cload OUT MID 20p
.ends fixture

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcode code 0 DC {vdd} PWL(0 0 10n {vdd})

* DIFFERENTIAL INPUT
Vdiff diff 0 0

* COMMON MODES 0, VDD/2 AND VDD
* At the rails the end points take INP or INN up to 35 mV beyond the rail.
Vcmlow cmlow 0 0
Eplow plow cmlow diff 0 0.5
Enlow nlow cmlow diff 0 -0.5
Xlow plow nlow outlow mid code vdd fixture

Vcmmid cmmid 0 {vdd/2}
Epmid pmid cmmid diff 0 0.5
Enmid nmid cmmid diff 0 -0.5
Xmid pmid nmid outmid mid code vdd fixture

Vcmhigh cmhigh 0 {vdd}
Ephigh phigh cmhigh diff 0 0.5
Enhigh nhigh cmhigh diff 0 -0.5
Xhigh phigh nhigh outhigh mid code vdd fixture

.control
save v(outlow) v(xlow.inp) v(xlow.inn) v(outmid) v(xmid.inp) v(xmid.inn) v(outhigh) v(xhigh.inp) v(xhigh.inn)

* SWEEP
* Every point of this sweep needs gmin stepping under ngbehavior=hsa, so the sweep stops 5 mV
* beyond the end points and takes 5 mV steps. The crossings are interpolated on a straight line.
let supply = @vdd[dc]
let span = (supply/2 - 0.15)/20
dc vdiff -$&span $&span 5m

* END POINTS
* The input is read at the macro pins, where OUT crosses 0.25 V and VDD - 0.25 V.
let bottom = 0.25
let top = supply - 0.25
let pinslow = v(xlow.inp) - v(xlow.inn)
let pinsmid = v(xmid.inp) - v(xmid.inn)
let pinshigh = v(xhigh.inp) - v(xhigh.inn)
foreach case low mid high
  meas dc in_bottom_$case find pins$case when out$case=$&bottom cross=1
  meas dc in_top_$case find pins$case when out$case=$&top cross=1
  let gain = (top - bottom)/(in_top_$case - in_bottom_$case)
  let error_pct = abs(gain/20 - 1)*100
  print error_pct
end
.endc
.end
