.subckt colsa INP INN REF OUT G50 TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 VDD VSS
xnet INP INN REF OUT VIP VIN G50 VDD VSS colsa_network
xop VIP VIN OUT G50 TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 VDD VSS colsa_opamp
.ends colsa
