* The cells of bench ota2_stability
* ota2
.subckt ota2 VDD VSS INP INN OUTP OUTN
.ends
