.include ota2.spice
.include int2_network.spice
.subckt int2 VDD VSS V1P V1N VREFP VREFN VCM IREF P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB OUTP OUTN SUMP SUMN SUM1P SUM1N PD

* switches, capacitors and the resonator, drawn as one leaf cell
xnet VDD VSS V1P V1N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB OUTP OUTN SUMP SUMN SUM1P SUM1N int2_network
xota VDD VSS SUMP SUMN OUTP OUTN VCM IREF PD ota2

* estimated wire loads
xwsump SUMP VSS cparasitic c=20f $ network to the input pair
xwsumn SUMN VSS cparasitic c=20f
xwoutp OUTP VSS cparasitic c=50f $ outputs to the network and the comparator
xwoutn OUTN VSS cparasitic c=50f
xwsum1p SUM1P VSS cparasitic c=10f $ resonator to the first summing nodes
xwsum1n SUM1N VSS cparasitic c=10f
.ends
