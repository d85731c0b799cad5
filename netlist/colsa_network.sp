.subckt colsa_network INP INN REF OUT VIP VIN G50 VDD VSS

* P SIDE
XR1P1A INP TAP50P VSS sky130_fd_pr__res_high_po w=5.73 l=173.9
XR1P1B TAP50P TAP20P VSS sky130_fd_pr__res_high_po w=5.73 l=248.5
XR1P2A INP TAP50P VSS sky130_fd_pr__res_high_po w=5.73 l=173.9
XR1P2B TAP50P TAP20P VSS sky130_fd_pr__res_high_po w=5.73 l=248.5
XR1P3A INP TAP50P VSS sky130_fd_pr__res_high_po w=5.73 l=173.9
XR1P3B TAP50P TAP20P VSS sky130_fd_pr__res_high_po w=5.73 l=248.5
XR1P4A INP TAP50P VSS sky130_fd_pr__res_high_po w=5.73 l=173.9
XR1P4B TAP50P TAP20P VSS sky130_fd_pr__res_high_po w=5.73 l=248.5
XR2P1 TAP20P chain_p1 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2P2 chain_p1 chain_p2 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2P3 chain_p2 chain_p3 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2P4 chain_p3 chain_p4 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2P5 chain_p4 REF VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XG20PN TAP20P G50B VIP VIP sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XG20PP TAP20P G50 VIP VIP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XG50PN TAP50P G50 VIP VIP sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XG50PP TAP50P G50B VIP VIP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* N SIDE
XR1N1A INN TAP50N VSS sky130_fd_pr__res_high_po w=5.73 l=173.9
XR1N1B TAP50N TAP20N VSS sky130_fd_pr__res_high_po w=5.73 l=248.5
XR1N2A INN TAP50N VSS sky130_fd_pr__res_high_po w=5.73 l=173.9
XR1N2B TAP50N TAP20N VSS sky130_fd_pr__res_high_po w=5.73 l=248.5
XR1N3A INN TAP50N VSS sky130_fd_pr__res_high_po w=5.73 l=173.9
XR1N3B TAP50N TAP20N VSS sky130_fd_pr__res_high_po w=5.73 l=248.5
XR1N4A INN TAP50N VSS sky130_fd_pr__res_high_po w=5.73 l=173.9
XR1N4B TAP50N TAP20N VSS sky130_fd_pr__res_high_po w=5.73 l=248.5
XR2N1 TAP20N chain_n1 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2N2 chain_n1 chain_n2 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2N3 chain_n2 chain_n3 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2N4 chain_n3 chain_n4 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2N5 chain_n4 OUT VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XG20NN TAP20N G50B VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XG20NP TAP20N G50 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XG50NN TAP50N G50 VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XG50NP TAP50N G50B VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

XIGP G50B G50 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIGN G50B G50 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Cw_vip VIP VSS 5f
Cw_vin VIN VSS 5f

.ends colsa_network
