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

set settle_cases = ( mid pfull nfull )
.include settle.inc
.endc
.end
