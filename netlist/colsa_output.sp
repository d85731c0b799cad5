.subckt colsa_output GP GN OUT G50 VBP VBN VDD VSS

* OUTPUT DEVICES
XMPO OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 0.27 kOhm at ff, 125 C, 3.6 V with GP at 0.5 V
XMNO OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 0.2 kOhm at ff, 125 C, 3.6 V with GN 0.5 V below VDD

* FLOATING CLASS-AB PAIR
XMPF GN VAP GP GP sky130_fd_pr__pfet_g5v0d10v5 w=21.6 l=1 ad=6.264 as=6.264 pd=43.78 ps=43.78  $ density of XMPS2 at 4.5 uA
XMNF GP VAN GN GN sky130_fd_pr__nfet_g5v0d10v5 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38  $ density of XMNS2 at 4.5 uA

* PMOS STACK
XMPS1 AP1 AP1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ 1/10 of XMPO, sets 60 uA idle
XMPS2 VAP VAP AP1 AP1 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ weak inversion for headroom at 2.7 V
XMNB VAP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 5 uA

* NMOS STACK
XMNS1 AN1 AN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.45 l=0.5 ad=0.42 as=0.42 pd=3.48 ps=3.48  $ 1/10 of XMNO, sets 60 uA idle
XMNS2 VAN VAN AN1 AN1 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPB VAN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 5 uA

* MILLER COMPENSATION
* G50 cuts XCSP and XCSN off at the resistor's end, so the loop crosses over at a gain of 50 near
* where it does at 20. The plate of XCSN is then held at AN1, the idle level of GN, so that
* reconnecting it kicks GN little. The plate of XCSP is held at VDD instead, see XSWP1.
XCCP OUT ZP sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6  $ 0.7 pF alone at a gain of 50, 2.2 times the GBW
XCSP OUT SP sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 0.98 pF, 1.68 pF with XCCP, 0.05 pF over the old total for the switches
XRZP ZP GP VSS sky130_fd_pr__res_high_po w=1.41 l=4  $ 1 kOhm, about 1/gm of the output devices
* XSWP1 and XSWP2 sit in a well of their own on SP, because with the body on VDD they leave 2 to
* 5 kOhm at ss_cold. When open, SP is held at VDD, so neither junction to that well can conduct:
* with the well on ZP and SP held at AP1, GP falling with OUT high at a gain of 50 forward-biased
* SP into the well, loaded AP1 and cost 50 mV of swing_high at ff_hot.
XSWP1 SP G50BUF ZP SP sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58  $ 130 Ohm for the pair at ss_cold
XSWP2 SP G50BUF ZP SP sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XHLP SP G50B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCCN OUT ZN sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6  $ 0.7 pF
XCSN OUT SN sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 0.98 pF
XRZN ZN GN VSS sky130_fd_pr__res_high_po w=1.41 l=4  $ 1 kOhm
XSWN1 SN G50B ZN VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58  $ as wide as XSWP, so the two kicks move GP and GN apart and not OUT
XSWN2 SN G50B ZN VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XHLN SN G50BUF AN1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GAIN SELECT
XIBP G50B G50 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIBN G50B G50 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIDP G50BUF G50B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIDN G50BUF G50B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD ESTIMATES
Cw_gp GP VSS 10f
Cw_gn GN VSS 10f
Cw_vap VAP VSS 5f
Cw_van VAN VSS 5f
Cw_ap1 AP1 VSS 3f
Cw_an1 AN1 VSS 3f
Cw_out OUT VSS 20f
Cw_zp ZP VSS 10f
Cw_zn ZN VSS 5f
Cw_sp SP VSS 85f  $ the well of XSWP1 and XSWP2, about 500 um2 at the kit's 0.12 fF/um2 with its edge, and 15 fF of wire
Cw_sn SN VSS 15f
Cw_g50b G50B VSS 5f
Cw_g50buf G50BUF VSS 5f
.ends colsa_output
