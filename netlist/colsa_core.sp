.subckt colsa_core VIP VIN TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 VBP VBN VSW GP GN VDD VSS

* P INPUT PAIR
* The VIP devices fold into the output side (FBO), the VIN devices into the mirror side (FBM).
XPP1 FBO VIP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58  $ 4 x 288 um2, sigma 0.35 mV a side
XPP2 FBO VIP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58
XPP3 FBO VIP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58
XPP4 FBO VIP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58
XPN1 FBM VIN SP SP sky130_fd_pr__pfet_g5v0d10v5 w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58
XPN2 FBM VIN SP SP sky130_fd_pr__pfet_g5v0d10v5 w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58
XPN3 FBM VIN SP SP sky130_fd_pr__pfet_g5v0d10v5 w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58
XPN4 FBM VIN SP SP sky130_fd_pr__pfet_g5v0d10v5 w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58

* N INPUT PAIR
XNP1 FTO VIP SN SN sky130_fd_pr__nfet_g5v0d10v5 w=138 l=2 ad=40.02 as=40.02 pd=276.58 ps=276.58  $ 4 x 276 um2, sigma 0.25 mV a side
XNP2 FTO VIP SN SN sky130_fd_pr__nfet_g5v0d10v5 w=138 l=2 ad=40.02 as=40.02 pd=276.58 ps=276.58
XNP3 FTO VIP SN SN sky130_fd_pr__nfet_g5v0d10v5 w=138 l=2 ad=40.02 as=40.02 pd=276.58 ps=276.58
XNP4 FTO VIP SN SN sky130_fd_pr__nfet_g5v0d10v5 w=138 l=2 ad=40.02 as=40.02 pd=276.58 ps=276.58
XNN1 FTM VIN SN SN sky130_fd_pr__nfet_g5v0d10v5 w=138 l=2 ad=40.02 as=40.02 pd=276.58 ps=276.58
XNN2 FTM VIN SN SN sky130_fd_pr__nfet_g5v0d10v5 w=138 l=2 ad=40.02 as=40.02 pd=276.58 ps=276.58
XNN3 FTM VIN SN SN sky130_fd_pr__nfet_g5v0d10v5 w=138 l=2 ad=40.02 as=40.02 pd=276.58 ps=276.58
XNN4 FTM VIN SN SN sky130_fd_pr__nfet_g5v0d10v5 w=138 l=2 ad=40.02 as=40.02 pd=276.58 ps=276.58

* TAIL AND HANDOVER
XPT SP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58  $ 16 uA, 166 uS a P device
XSW NTI VSW SP SP sky130_fd_pr__pfet_g5v0d10v5 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58  $ pair density, centres the handover near VSW
XNTI1 NTI NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ 5 input units of 3.2 uA
XNTI2 NTI NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTI3 NTI NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTI4 NTI NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTI5 NTI NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTO1 SN NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ 6 output units, ratio 1.2 = gm/Id of P over N
XNTO2 SN NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTO3 SN NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTO4 SN NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTO5 SN NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNTO6 SN NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
* A bleed of a few nA holds SN low while the N pair is off. Left to leakage SN floats anywhere up to
* the rail, and after a common-mode step the N-DAC input then has to pull DN back on XDNT's 0.1 uA.
XSNB SN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 10 nA, 0.05 % of the N tail, and L = 20 is the longest the kit models at this width

* P-DAC TAIL AND LOW-VOLTAGE INPUT
* Two followers (up by a PMOS Vsg, down by an NMOS Vgs) hold DP 0.2 to 0.5 V above VSS, because a diode input would sit at an NMOS Vgs and starve XDPT at low common mode.
XDPT1 DP VIP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ 0.19 % of the P pair, 0.13 mV LSB
XDPT2 DP VIN SP SP sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XDPF1 VSS DP DPS DPS sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 1 um a uA of XDPB1, for a large Vsg
* XDPB1 and XDPK are a scaled copy of XPT and XSW, drawn in fingers of the same width so that the kit's models put them in the same width bin. XDPK has its own well on DPB and its gate on a filtered copy of VSW, so DPB follows SP and XDPB1 sees the small Vsd of XPT in the handover. With the cascode gate on VCPL and its well at VDD, XDPB1 carried 0.171 to 0.187 of the current of XPT at the turn-off instead of 3/16, and the turn-off moved between 7.3 and 15 % of the tail over the corners. Drawn in fingers of 3.5 um against XPT's 16 um, a 49/256 copy never turned off on the extracted core at tt.
XDPB1 DPB VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 3/8 of XPT, three of its fingers
XDPK DPS VSWK DPB DPB sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 3/8 of XSW, so DPS drops to VSS on a few % of excess current
* XDPR and XCSW keep the swing of DPS out of VSW. With the gate of XDPK on VSW itself, each swing of DPS moved VSW by up to 30 mV through the gate, which moved the handover, and after a common-mode step at ss_cold the loop turned back on four times (the step testbench on the schematic with DPS saved). With XCSW 20 um square the P-DAC loop still cycled in overload at ss, -40 C and 2.7 V with low passives, with a period of 35 us (the swing testbench on the extracted core).
XDPR VSW VSWK VSS sky130_fd_pr__res_high_po w=0.69 l=100
XCSW VSWK VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF, a time constant of about 1 us with XDPR
XDPF2 VDD DPS GDP GDP sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPB2 GDP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 3 uA, keeps the pole of the 9 pF of GDP well above the loop crossover
* XDPC pulls DPS to VSS once two fifths of the handover current beat XDPB1, where the P pair carries about 6 % of the tail. GDP then falls to VSS and the P-DAC fades fully. The turn-off is a ratio of two mirrors, so mismatch moves it by a few % of the tail.
XDPC1 DPS NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ two NTI units
XDPC2 DPS NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
* XDPG drags GDP down on the handover current, so that GDP reaches VSS within one to two microseconds of the P pair turning off. On XDPB2 alone GDP ramped for 3 us at ss_cold and coupled through the gates of the units into FBO and FBM.
XDPG GDP NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ one NTI unit
* Below the turn-off XDPT still feeds DP, which would charge towards SP with nothing to sink it. XDPD holds DP within a diode drop of GDP, so the loop restarts near its working level after an overload.
XDPD DP DP GDP VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ reverse biased while the loop runs
XCDP DP VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ dominant pole, crossover below 200 kHz where the long mirror units add little phase
XDPI1 DP GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 8 input units, mirror gain 8
XDPI2 DP GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDPI3 DP GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDPI4 DP GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDPI5 DP GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDPI6 DP GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDPI7 DP GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDPI8 DP GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P-DAC UNITS
XDPX FBO GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fixed unit, 60 um2 for 2 % matching
XDP0U1 PD0 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP1U1 PD1 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP1U2 PD1 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP2U1 PD2 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP2U2 PD2 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP2U3 PD2 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP2U4 PD2 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP3U1 PD3 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP3U2 PD3 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP3U3 PD3 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP3U4 PD3 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP3U5 PD3 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP3U6 PD3 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP3U7 PD3 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP3U8 PD3 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U1 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U2 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U3 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U4 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U5 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U6 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U7 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U8 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U9 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U10 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U11 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U12 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U13 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U14 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U15 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP4U16 PD4 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U1 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U2 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U3 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U4 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U5 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U6 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U7 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U8 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U9 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U10 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U11 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U12 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U13 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U14 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U15 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U16 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U17 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U18 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U19 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U20 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U21 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U22 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U23 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U24 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U25 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U26 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U27 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U28 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U29 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U30 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U31 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP5U32 PD5 GDP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P-DAC SWITCHES
* A set bit pulls its segment from the mirror side, which raises the input offset.
XSP0M FBM TP0 PD0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP0O FBO TP0B PD0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1M FBM TP1 PD1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1O FBO TP1B PD1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2M FBM TP2 PD2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2O FBO TP2B PD2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3M FBM TP3 PD3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3O FBO TP3B PD3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP4M FBM TP4 PD4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP4O FBO TP4B PD4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP5M FBM TP5 PD5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP5O FBO TP5B PD5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N-DAC TAIL AND LOW-VOLTAGE INPUT
* A class-AB follower holds DN about 0.25 V below VDD so XDNT keeps its headroom when SN rides near the rail. XDNF pulls GDN up, XDNP pulls it down from a copy of DN shifted by XDNS and XDNL, so the 12 pF of GDN moves its 1 V at the handover within a few hundred ns on a few uA of idle current.
XDNT1 DN VIP SN SN sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ 0.4 % of the N pair, 0.11 mV LSB
XDNT2 DN VIN SN SN sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
XDNF VDD DN GDN GDN sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ wide, so GDN follows a fast DN with little extra Vgs
XDNS VDD DN DNS DNS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ half of XDNF
XDNL DNL DNL DNS DNS sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ half of XDNP, so XDNF and XDNP idle at about twice the shifter current
* The shifter runs on a copy of the handover current, so the class-AB pair shuts off with the N pair, XDNU lifts GDN close to VDD and the N-DAC fades fully.
XDNB DNL NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 uA at the full handover current
XDNP VSS DNL GDN GDN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ hundreds of uA while GDN slews down
* XDNK draws a fixed multiple of the loop's current through XDNP, so the follower's pole at GDN rises with the loop's crossover. In overload FTO or FTM falls to SN and XDNT takes over ten times its share (overload transient at ss, -40 C, 3.6 V, gain 50, schematic), and on the handover copy alone the loop ran in a limit cycle there.
* XDNK is sized against XCDN. With XCDN at 16 um, W 32 left DN and GDN in a cycle of 2 uV in that overload and W 40 is quiet, while every extra micrometre slows DN's recovery after a rising common-mode edge (overload and step benches at ss_cold on the extracted core with the sizes patched in).
XDNK GDN GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ diode, W/L eight times that of XDNI1..8 together
XDNU GDN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 10 nA
* NQ rises once XDNQ's copy of the handover current falls below XDNR's, at 3.2 % of the tail by the ratio and at 3.5 to 5.8 % in the schematic at ff_hot, tt and ss_cold. XDNO then lifts DNL so XDNP lets go of GDN, and XDNV lifts GDN within a microsecond, so the loop opens instead of running on a few nA. A slow ramp of GDN would couple through the gates of the units into FTO and FTM for several microseconds.
XDNQ NQ NTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4 uA at the full handover current
XDNR NQ VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one eighth of a VBP unit against 16/65 of the handover current, so the turn-off share is 0.125/(16 x 0.246) = 3.2 %
XDNO VDD NQ DNL DNL sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lifts DNL with NQ, so XDNP lets go of GDN
XDNV VDD NQ GDN GDN sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide, so GDN leaves the units' working range quickly at a falling common-mode edge
* XDNW holds DN near its working level while the N pair is off. Left to leakage DN sat 0.5 V low at tt, and at the next
* rising edge of the common mode the follower drove GDN far down, DN overshot and came back only on XDNT's 0.1 uA.
XDNW VDD NQ DN DN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lifts DN to NQ less a leakage Vgs, off once the N pair carries a few % of the tail
* At a rising common-mode edge GDN and DNS restart from near VDD, and their fall couples through the gates of XDNF and XDNS into DN, which dips 0.3 V below its working level. XCDN sets how fast the loop takes that back. At 24 um GDN was still 8 mV low 3 us after the edge, 1.1 mV input-referred at OUT (one-macro copy of the step deck at ss_cold, extracted core).
XCDN DN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ dominant pole with the 0.5 pF of DN's drawn wiring, which the margin at ff_hot needs (42 deg on the schematic, 59 deg extracted)
XDNI1 DN GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 8 input units, mirror gain 8
XDNI2 DN GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDNI3 DN GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDNI4 DN GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDNI5 DN GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDNI6 DN GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDNI7 DN GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDNI8 DN GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* N-DAC UNITS
XDNX FTM GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fixed unit, 120 um2 for 2 % matching
XDN0U1 ND0 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN1U1 ND1 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN1U2 ND1 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN2U1 ND2 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN2U2 ND2 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN2U3 ND2 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN2U4 ND2 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN3U1 ND3 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN3U2 ND3 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN3U3 ND3 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN3U4 ND3 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN3U5 ND3 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN3U6 ND3 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN3U7 ND3 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN3U8 ND3 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U1 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U2 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U3 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U4 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U5 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U6 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U7 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U8 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U9 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U10 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U11 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U12 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U13 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U14 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U15 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN4U16 ND4 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U1 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U2 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U3 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U4 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U5 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U6 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U7 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U8 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U9 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U10 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U11 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U12 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U13 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U14 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U15 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U16 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U17 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U18 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U19 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U20 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U21 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U22 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U23 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U24 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U25 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U26 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U27 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U28 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U29 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U30 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U31 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN5U32 ND5 GDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* N-DAC SWITCHES
* A set bit feeds its segment into the output side, which raises the input offset as TP does.
XSN0O FTO TN0B ND0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN0M FTM TN0 ND0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1O FTO TN1B ND1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1M FTM TN1 ND1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2O FTO TN2B ND2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2M FTM TN2 ND2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3O FTO TN3B ND3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3M FTM TN3 ND3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN4O FTO TN4B ND4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN4M FTM TN4 ND4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN5O FTO TN5B ND5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN5M FTM TN5 ND5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CODE INVERTERS
XIP0P TP0B TP0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP0N TP0B TP0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1P TP1B TP1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1N TP1B TP1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2P TP2B TP2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2N TP2B TP2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3P TP3B TP3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3N TP3B TP3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP4P TP4B TP4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP4N TP4B TP4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP5P TP5B TP5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP5N TP5B TP5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0P TN0B TN0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0N TN0B TN0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1P TN1B TN1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1N TN1B TN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2P TN2B TN2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2N TN2B TN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3P TN3B TN3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3N TN3B TN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4P TN4B TN4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4N TN4B TN4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN5P TN5B TN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN5N TN5B TN5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TOP SOURCES
* The folding sources are degenerated by 0.12 V of res_high_po and biased from a local replica. A plain VBP source at its unit density would add about 1.3 mV of input-referred offset sigma.
XTR VTG VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 uA reference
XTD VTG VTG STD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ one seventh of a top source
XRTD VDD STD VSS sky130_fd_pr__res_high_po w=0.69 l=125  $ 60 kOhm, seven times XRTM
XRTM VDD STM VSS sky130_fd_pr__res_high_po w=2.85 l=75  $ 8.6 kOhm, 0.12 V at 14 uA
XRTO VDD STO VSS sky130_fd_pr__res_high_po w=2.85 l=75
XTM FTM VTG STM VDD sky130_fd_pr__pfet_g5v0d10v5 w=336 l=4 ad=97.44 as=97.44 pd=672.58 ps=672.58  $ 14 uA, Vsd,sat 0.1 V
XTO FTO VTG STO VDD sky130_fd_pr__pfet_g5v0d10v5 w=336 l=4 ad=97.44 as=97.44 pd=672.58 ps=672.58

* TOP CASCODES
* Both cascode gates are made locally, because the degenerated folding nodes sit lower than the bias block's cascode gates assume.
XCPR VCPL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 uA reference
XRCP VDD SCP VSS sky130_fd_pr__res_high_po w=0.69 l=282  $ 135 kOhm, 0.27 V
XCPD VCPL VCPL SCP VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCPM XP VCPL FTM VDD sky130_fd_pr__pfet_g5v0d10v5 w=112 l=1 ad=32.48 as=32.48 pd=224.58 ps=224.58
XCPO GP VCPL FTO VDD sky130_fd_pr__pfet_g5v0d10v5 w=112 l=1 ad=32.48 as=32.48 pd=224.58 ps=224.58

* FLOATING REPLICA
* Floating pair and stacks as in colsa_output, the stacks scaled to 2 uA.
XFRP XN VFP XP XP sky130_fd_pr__pfet_g5v0d10v5 w=21.6 l=1 ad=6.264 as=6.264 pd=43.78 ps=43.78
XFRN XP VFN XN XN sky130_fd_pr__nfet_g5v0d10v5 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
XFPS1 FPS FPS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.28 l=0.5 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XFPS2 VFP VFP FPS FPS sky130_fd_pr__pfet_g5v0d10v5 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
XFPB VFP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 uA
XFNS1 FNS FNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=0.5 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XFNS2 VFN VFN FNS FNS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XFNB VFN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 2 uA

* BOTTOM CASCODES
XCNR VCNL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 2 uA reference
XCND VCNL VCNL SCN VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRCN SCN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=300  $ 143 kOhm, 0.29 V, so the P pair keeps its drain headroom at a common mode of 0 V when hot
XCNM XN VCNL FBM VSS sky130_fd_pr__nfet_g5v0d10v5 w=84 l=1 ad=24.36 as=24.36 pd=168.58 ps=168.58  $ density of XCND at 21 uA
XCNO GN VCNL FBO VSS sky130_fd_pr__nfet_g5v0d10v5 w=84 l=1 ad=24.36 as=24.36 pd=168.58 ps=168.58

* BOTTOM MIRROR
* Degenerated like the top sources, and its gate taken from the replica branch below the floating pair.
XBM FBM XN SBM VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58  $ 4 to 21 uA
XBO FBO XN SBO VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRBM SBM VSS VSS sky130_fd_pr__res_high_po w=2.85 l=86  $ 10 kOhm, 0.22 V at 22 uA
XRBO SBO VSS VSS sky130_fd_pr__res_high_po w=2.85 l=86

.ends colsa_core
