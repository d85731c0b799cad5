.subckt bad_cell A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2
XM2 A B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1 as=1 pd=1 ps=1
E1 A 0 B 0 1000
.ends bad_cell
.subckt extra A
.ends extra
