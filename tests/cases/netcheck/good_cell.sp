.subckt good_cell A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16
+ pd=8.58 ps=8.58  $ unit sink
XR1 A B VSS sky130_fd_pr__res_high_po w=5.73 l=20
Cw_a A VSS 2f  $ wire load estimate
.ends good_cell
