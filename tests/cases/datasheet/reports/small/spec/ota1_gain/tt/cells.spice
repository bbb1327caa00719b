* The cells of bench ota1_gain
* ota1, extracted by the project
.subckt ota1 VDD VSS INP INN OUTP OUTN
.ends
* bias
.subckt bias VDD VSS IBIAS IOTA1
.ends
