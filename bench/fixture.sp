.include ../netlist/colsa_bias.sp
.include ../netlist/colsa_core.sp
.include ../netlist/colsa_output.sp
.include ../netlist/colsa_network.sp
.include ../netlist/colsa_opamp.sp
.include ../netlist/colsa.sp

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
