.subckt colsa_network INP INN REF OUT VIP VIN G50 VDD VSS

* RATIO
* Each R1 strip is one unit cut at 21/51 of its value (2.47/6.0 rounded), which gives 50 exactly.
* Every piece carries a whole head of 58.8 Ohm with no temperature coefficient, so the body
* lengths are set for each piece, head included, to be 21/51 and 30/51 of the drawn unit
* (23.974 kOhm) at tt and 25 C. The ratio then moves only as the body drifts against the heads.
* Systematic ratio error, network alone at tt:
*   gain 20: -0.007 % at -40 C, 0.000 % at 25 C, +0.015 % at 125 C
*   gain 50: -0.011 % at -40 C, -0.001 % at 25 C, +0.019 % at 125 C

* P SIDE
XR1P1A INP TAP50P VSS sky130_fd_pr__res_high_po w=5.73 l=173.175  $ 9.872 kOhm at tt, 25 C, head included
XR1P1B TAP50P TAP20P VSS sky130_fd_pr__res_high_po w=5.73 l=247.94  $ 14.102 kOhm at tt, 25 C, head included
XR1P2A INP TAP50P VSS sky130_fd_pr__res_high_po w=5.73 l=173.175
XR1P2B TAP50P TAP20P VSS sky130_fd_pr__res_high_po w=5.73 l=247.94
XR1P3A INP TAP50P VSS sky130_fd_pr__res_high_po w=5.73 l=173.175
XR1P3B TAP50P TAP20P VSS sky130_fd_pr__res_high_po w=5.73 l=247.94
XR1P4A INP TAP50P VSS sky130_fd_pr__res_high_po w=5.73 l=173.175
XR1P4B TAP50P TAP20P VSS sky130_fd_pr__res_high_po w=5.73 l=247.94
XR2P1 TAP20P chain_p1 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R2 unit, 24 kOhm
XR2P2 chain_p1 chain_p2 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2P3 chain_p2 chain_p3 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2P4 chain_p3 chain_p4 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2P5 chain_p4 REF VSS sky130_fd_pr__res_high_po w=5.73 l=422.4

* P SIDE GATES
* Each NMOS sits in its own isolated p-well and each PMOS in its own n-well, both wells on VIP, so
* neither device sees body effect. An off NMOS's junction on the tap side is then forward-biased by
* up to 0.1 V when its tap sits below VIP, which sets most of the off leakage (0.86 nA at ff_hot).
XG20PN TAP20P SEL20 VIP VIP sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ with XG20PP 0.69 kOhm at ss_cold and 0.75 kOhm at ss, 125 C, 2.7 V, where 5 um gives 1 kOhm
XG20PP TAP20P SEL50 VIP VIP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ the NMOS fades near 1.7 V at ss_cold, 15 um gives 0.90 kOhm
XG50PN TAP50P SEL50 VIP VIP sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ same as the gain-20 gate
XG50PP TAP50P SEL20 VIP VIP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* N SIDE
XR1N1A INN TAP50N VSS sky130_fd_pr__res_high_po w=5.73 l=173.175
XR1N1B TAP50N TAP20N VSS sky130_fd_pr__res_high_po w=5.73 l=247.94
XR1N2A INN TAP50N VSS sky130_fd_pr__res_high_po w=5.73 l=173.175
XR1N2B TAP50N TAP20N VSS sky130_fd_pr__res_high_po w=5.73 l=247.94
XR1N3A INN TAP50N VSS sky130_fd_pr__res_high_po w=5.73 l=173.175
XR1N3B TAP50N TAP20N VSS sky130_fd_pr__res_high_po w=5.73 l=247.94
XR1N4A INN TAP50N VSS sky130_fd_pr__res_high_po w=5.73 l=173.175
XR1N4B TAP50N TAP20N VSS sky130_fd_pr__res_high_po w=5.73 l=247.94
XR2N1 TAP20N chain_n1 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2N2 chain_n1 chain_n2 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2N3 chain_n2 chain_n3 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2N4 chain_n3 chain_n4 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4
XR2N5 chain_n4 OUT VSS sky130_fd_pr__res_high_po w=5.73 l=422.4

* N SIDE GATES
XG20NN TAP20N SEL20 VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XG20NP TAP20N SEL50 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XG50NN TAP50N SEL50 VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XG50NP TAP50N SEL20 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SELECT INVERTERS
XSEL20P SEL20 G50 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the only load on the pin
XSEL20N SEL20 G50 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSEL50P SEL50 SEL20 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static select, speed not needed
XSEL50N SEL50 SEL20 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Cw_vip VIP VSS 5f
Cw_vin VIN VSS 5f
Cw_tap50p TAP50P VSS 5f
Cw_tap20p TAP20P VSS 5f
Cw_tap50n TAP50N VSS 5f
Cw_tap20n TAP20N VSS 5f
Cw_sel20 SEL20 VSS 10f  $ runs to both sides
Cw_sel50 SEL50 VSS 10f

.ends colsa_network
