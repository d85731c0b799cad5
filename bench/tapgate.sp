COLSA tap gates of the difference network, on-resistance and off leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/colsa_network.sp
.param vdd=3.3

* SUPPLY
Vdd vdd 0 {vdd}

* ON-RESISTANCE
* Every pin sits at the common mode, so the network carries no current but the 1 uA pushed into
* each op amp input through the selected gate.
Vcm cm 0 1
Xon20 cm cm cm cm vipon20 vinon20 0 vdd 0 colsa_network
Xon50 cm cm cm cm vipon50 vinon50 vdd vdd 0 colsa_network
Ipon20 0 vipon20 1u
Inon20 0 vinon20 1u
Ipon50 0 vipon50 1u
Inon50 0 vinon50 1u

* OFF LEAKAGE
* The op amp input is held at the selected tap by a source that senses it, so the selected gate
* carries nothing and the current of that source is the off gate's leakage. For a given op amp
* input the taps are furthest apart when the pin or the far end (REF or OUT) sits at a rail. The
* P side therefore sweeps the pin with the far end at 0 and the far end with the pin at 0, and
* the N side does the same against VDD.
Vsweep sweep 0 0
Xpin20 sweep sweep 0 vdd vippin20 vinpin20 0 vdd 0 colsa_network
Xfar20 0 vdd sweep sweep vipfar20 vinfar20 0 vdd 0 colsa_network
Xpin50 sweep sweep 0 vdd vippin50 vinpin50 vdd vdd 0 colsa_network
Xfar50 0 vdd sweep sweep vipfar50 vinfar50 vdd vdd 0 colsa_network
Epin20p hpin20p 0 xpin20.tap20p 0 1
Epin20n hpin20n 0 xpin20.tap20n 0 1
Efar20p hfar20p 0 xfar20.tap20p 0 1
Efar20n hfar20n 0 xfar20.tap20n 0 1
Epin50p hpin50p 0 xpin50.tap50p 0 1
Epin50n hpin50n 0 xpin50.tap50n 0 1
Efar50p hfar50p 0 xfar50.tap50p 0 1
Efar50n hfar50n 0 xfar50.tap50n 0 1
Vpin20p hpin20p vippin20 0
Vpin20n hpin20n vinpin20 0
Vfar20p hfar20p vipfar20 0
Vfar20n hfar20n vinfar20 0
Vpin50p hpin50p vippin50 0
Vpin50n hpin50n vinpin50 0
Vfar50p hfar50p vipfar50 0
Vfar50n hfar50n vinfar50 0

.option klu

.control
save v(vipon20) v(xon20.tap20p) v(vinon20) v(xon20.tap20n) v(vipon50) v(xon50.tap50p) v(vinon50) v(xon50.tap50n) i(vpin20p) i(vpin20n) i(vfar20p) i(vfar20n) i(vpin50p) i(vpin50n) i(vfar50p) i(vfar50n)
let supply = @vdd[dc]
let top = supply - 0.09

* ON-RESISTANCE SWEEP
dc vcm 0.08 $&top 10m
let ron20 = max(v(vipon20) - v(xon20.tap20p), v(vinon20) - v(xon20.tap20n))/1u
let ron50 = max(v(vipon50) - v(xon50.tap50p), v(vinon50) - v(xon50.tap50n))/1u
let ron_ohm = vecmax(ron20)
print ron_ohm
let ron_ohm = vecmax(ron50)
print ron_ohm

* LEAKAGE SWEEP
dc vsweep 0 $&supply 10m
let leak20 = max(max(abs(i(vpin20p)), abs(i(vpin20n))), max(abs(i(vfar20p)), abs(i(vfar20n))))
let leak50 = max(max(abs(i(vpin50p)), abs(i(vpin50n))), max(abs(i(vfar50p)), abs(i(vfar50n))))
let leak_na = vecmax(leak20)*1e9
print leak_na
let leak_na = vecmax(leak50)*1e9
print leak_na
.endc
.end
