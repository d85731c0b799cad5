.subckt colsa_opamp VIP VIN OUT G50 TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 VDD VSS
xbias VBP VBN VSW VDD VSS colsa_bias
xcore VIP VIN TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 VBP VBN VSW GP GN VDD VSS colsa_core
xout GP GN OUT G50 VBP VBN VDD VSS colsa_output
.ends colsa_opamp
