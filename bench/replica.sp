* HANDOVER CURRENT
* The extraction numbers its devices and splits them into fingers, so the current of XNTI1 to
* XNTI5 is read from a copy of the five units whose gate and drain follow V(NTI).
.subckt handover_meter NTI
Ecopy copy 0 NTI 0 1
Vsense copy units 0
XNTI1 units units 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTI2 units units 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTI3 units units 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTI4 units units 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTI5 units units 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
.ends handover_meter

* DAC UNITS
* One unit of each DAC on copies of its gate and of the folding node that its segments feed.
.subckt punit_meter GDP FBO
Egate gate 0 GDP 0 1
Edrain drain 0 FBO 0 1
Vsense drain unit 0
XUNIT unit gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends punit_meter

.subckt nunit_meter GDN FTO VDD
Egate gate 0 GDN 0 1
Edrain drain 0 FTO 0 1
Vsense unit drain 0
XUNIT unit gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends nunit_meter
