.include ../netlist/colsa_bias.sp
.include ../netlist/colsa_core.sp
.include ../netlist/colsa_output.sp
.include ../netlist/colsa_network.sp
.include ../netlist/colsa_opamp.sp
.include ../netlist/colsa.sp

* CODE PINS
* TPHIGH and TNHIGH drive bit 5, TPLOW and TNLOW bits 4 to 0, each through 1 kOhm, so a pair's
* code is 0, 32 or 63.
.subckt codepins TPHIGH TPLOW TNHIGH TNLOW TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0
Rtp5 TPHIGH TP5 1k
Rtp4 TPLOW TP4 1k
Rtp3 TPLOW TP3 1k
Rtp2 TPLOW TP2 1k
Rtp1 TPLOW TP1 1k
Rtp0 TPLOW TP0 1k
Rtn5 TNHIGH TN5 1k
Rtn4 TNLOW TN4 1k
Rtn3 TNLOW TN3 1k
Rtn2 TNLOW TN2 1k
Rtn1 TNLOW TN1 1k
Rtn0 TNLOW TN0 1k
.ends codepins

* FIXTURE
* Code 32 on both DACs is TPHIGH = TNHIGH = VDD with TPLOW = TNLOW = 0. GAIN50 drives G50
* through 1 kOhm, as the code pins are driven.
.subckt fixture DRIVEP DRIVEN OUT MID GAIN50 TPHIGH TPLOW TNHIGH TNLOW VDD
Rinp DRIVEP inp 1
Rinn DRIVEN inn 1
Rref MID ref 10
Rg50 GAIN50 g50 1k
Xcodes TPHIGH TPLOW TNHIGH TNLOW tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0 codepins
Xdut inp inn ref OUT g50 tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0 VDD 0 colsa
Rload OUT MID 10k
Cload OUT MID 20p
.ends fixture
