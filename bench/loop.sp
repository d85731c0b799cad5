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

* ONE MACRO FOR EVERY CASE
* The common mode and the load resistor are set for each case by alter. The probe is a voltage
* injection (E), a current sensor (V) and a current injection (G). Rload starts at 1 POhm, which
* stands for no resistor in the 20 pF cases.
Vcm cm 0 {vdd/2}
Xcase cm acin out fb mid g50 code vdd loopcase
Eprobe out sense injv 0 1
Vsense sense fb 0
Gprobe 0 out inji 0 1
Cload out mid 20p
Rload out mid 1e15

* SOLVER
* This bench keeps the default solver. With KLU every operating point at tt failed gmin stepping
* on the extracted core, those of two cases fell back to a transient operating point, and pm_deg
* at the handover into 20 pF came out at 71.70 deg against 70.84 deg (signoff sim of loop at tt,
* commit 51cca21).

.control
save v(mid) v(xcase.xop.vsw) v(out) v(fb) vsense#branch
let supply = @vdd[dc]

* COMMON MODES AND LOADS
* Each analysis opens a plot of its own, so every vector that outlives one is declared here,
* in the constant plot.
let cmlow = 0.1
let cmhandover = supply/2
let cmhigh = supply - 0.1
let rload_cap = 1e15
let rload_rc = 10e3
let level = 0
let resistance = 0

* HANDOVER COMMON MODE
* The op amp input sits at (G Vcm + VREF)/(G + 1) at a gain G. The switch takes half the tail
* about 0.15 V above VSW, because its Vsg exceeds the pair's there.
op
let cmhandover = ((nominal + 1)*(v(xcase.xop.vsw) + 0.15) - v(mid))/nominal
print cmhandover

foreach load cap rc
  let resistance = rload_$load
  alter rload = $&resistance
  foreach point low handover high
    set case = $load$point
    let level = cm$point
    alter vcm dc = $&level

    * VOLTAGE, CURRENT AND INPUT RUNS
    alter vinjv acmag = 1
    ac dec 20 1 1g
    set voltage = $curplot
    alter vinjv acmag = 0
    alter vinji acmag = 1
    ac dec 20 1 1g
    set current = $curplot
    alter vinji acmag = 0
    alter vacin acmag = 1
    ac dec 20 1 1g
    alter vacin acmag = 0

    * LOOP GAIN BY THE DOUBLE INJECTION
    * Tv = -v(out)/v(fb) from the voltage run and Ti = (1 - i)/i from the current run give
    * T = (Tv Ti - 1)/(Tv + Ti + 2), which stays exact when both sides of the break load each other.
    let tv = -{$voltage}.v(out)/{$voltage}.v(fb)
    let sensed = {$current}.i(vsense)
    let ti = (1 - sensed)/sensed
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let loopdb = db(loopgain)
    let loopphase = 180/pi*cph(loopgain)
    wrdata loop_{$case}.data loopdb loopphase
    meas ac unity_$case when loopdb=0 fall=1
    meas ac phase_$case find loopphase when loopdb=0 fall=1
    let pm_deg = 180 + phase_$case
    print pm_deg

    let closeddb = db(v(out))
    let limit = closeddb[0] - 3
    meas ac f3db_$case when closeddb=$&limit fall=1
    let f3db_khz = f3db_$case/1e3
    print f3db_khz
  end
end
.endc
.end
