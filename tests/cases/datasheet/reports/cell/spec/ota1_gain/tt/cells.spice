* The cells of bench ota1_gain
* ota1, extracted by Magic
.subckt ota1 VDD VSS INP INN OUTP OUTN
.ends
