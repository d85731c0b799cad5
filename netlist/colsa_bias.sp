.subckt colsa_bias VBP VBN VSW VDD VSS

* BETA MULTIPLIER
XMP1 VBNC VBPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ L = 4 for branch matching
XMP2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XMP1
XMN1 VBNC VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 0.5 uA/sq, weak inversion
XMN2 VBPC VBNC NS NS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ K = 8, isolated p-well on NS
XRB1 NS NR1 VSS sky130_fd_pr__res_high_po w=0.69 l=50  $ 5 units set Iref = n Ut ln(8) / R
XRB2 NR1 NR2 VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRB3 NR2 NR3 VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRB4 NR3 NR4 VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRB5 NR4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50

* START-UP
* The pull-up stays on and draws about 0.5 uA, which XMS2 sinks to hold NY low once Iref runs.
XMS1A NYA VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 0.5 uA, 3 in series
XMS1B NYB VSS NYA VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1C NY VSS NYB VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 NY VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ sinks 4 Iref, beats the pull-up
XMS3 VBPC NY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls VBPC down from zero current

* VBP AND VBN
XMN3 N3 VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 uA copy of XMN1
XMN3C VBP VCN N3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode against VDD
XMP3 P3 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ VBP unit, 1 uA at 8/2
XMP3C VBP VCP P3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ holds XMP3 at the cascoded Vsd
XMP4 P4 VBPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 uA copy of XMP2
XMP4C VBN VCP P4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode against VDD
XMN4 N4 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VBN unit, 1 uA at 4/2
XMN4C VBN VCN N4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds XMN4 at the cascoded Vds

* CASCODE GATES
* The I R drop above each diode replica is n Ut ln(8) times a resistor ratio, so a source under a cascode keeps 0.19 V to 0.35 V over the corners and tracks the weak-inversion saturation voltage.
XRC1 VDD NC1 VSS sky130_fd_pr__res_high_po w=0.69 l=100  $ 5 units, 0.24 V drop
XRC2 NC1 NC2 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRC3 NC2 NC3 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRC4 NC3 NC4 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRC5 NC4 XCP VSS sky130_fd_pr__res_high_po w=0.69 l=100
XMP5 VCP VCP XCP VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS cascode unit, body on VDD
XMN5 VCP VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 uA copy of XMN1
XMP6 VCN VBPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 uA copy of XMP2
XMN6 VCN VCN XCN VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS cascode unit, body on VSS
XRN1 XCN NN1 VSS sky130_fd_pr__res_high_po w=0.69 l=100  $ 5 units, 0.24 V drop
XRN2 NN1 NN2 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRN3 NN2 NN3 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRN4 NN3 NN4 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRN5 NN4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=100

* HANDOVER SWITCH GATE
XMP7 P7 VBPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 uA copy of XMP2
XMP7C VSW VCP P7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode against VDD
XRS1 VSW NW1 VSS sky130_fd_pr__res_high_po w=0.69 l=100  $ 7 units, 0.33 V above the NMOS Vgs
XRS2 NW1 NW2 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRS3 NW2 NW3 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRS4 NW3 NW4 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRS5 NW4 NW5 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRS6 NW5 NW6 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRS7 NW6 XSW VSS sky130_fd_pr__res_high_po w=0.69 l=100
XMN7 XSW XSW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tracks the N pair Vgs

* WIRE LOAD ESTIMATES
Cw_vbpc VBPC VSS 5f
Cw_vbnc VBNC VSS 5f
Cw_ny NY VSS 3f
Cw_vbp VBP VSS 10f
Cw_vbn VBN VSS 10f
Cw_vcp VCP VSS 5f
Cw_vcn VCN VSS 5f
Cw_vsw VSW VSS 5f
.ends colsa_bias
