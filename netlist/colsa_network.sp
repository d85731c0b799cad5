.subckt colsa_network INP INN REF OUT VIP VIN VSS

* P SIDE
XR1P1 INP VIP VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R1 unit 1 of 4, 24 kOhm, 2,420 um2 for ratio matching
XR1P2 INP VIP VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R1 unit 2 of 4
XR1P3 INP VIP VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R1 unit 3 of 4
XR1P4 INP VIP VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R1 unit 4 of 4
XR2P1 VIP chain_p1 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R2 unit 1 of 5
XR2P2 chain_p1 chain_p2 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R2 unit 2 of 5
XR2P3 chain_p2 chain_p3 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R2 unit 3 of 5
XR2P4 chain_p3 chain_p4 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R2 unit 4 of 5
XR2P5 chain_p4 REF VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R2 unit 5 of 5

* N SIDE
XR1N1 INN VIN VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R1 unit 1 of 4, 24 kOhm, 2,420 um2 for ratio matching
XR1N2 INN VIN VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R1 unit 2 of 4
XR1N3 INN VIN VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R1 unit 3 of 4
XR1N4 INN VIN VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R1 unit 4 of 4
XR2N1 VIN chain_n1 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R2 unit 1 of 5
XR2N2 chain_n1 chain_n2 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R2 unit 2 of 5
XR2N3 chain_n2 chain_n3 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R2 unit 3 of 5
XR2N4 chain_n3 chain_n4 VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R2 unit 4 of 5
XR2N5 chain_n4 OUT VSS sky130_fd_pr__res_high_po w=5.73 l=422.4  $ R2 unit 5 of 5

* WIRE LOADS
Cw_vip VIP VSS 5f  $ wire load estimate
Cw_vin VIN VSS 5f  $ wire load estimate

.ends colsa_network
