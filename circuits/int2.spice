.include ota2.spice
.include tgate.spice
.subckt int2 VDD VSS V1P V1N VREFP VREFN VCM IREF P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB OUTP OUTN SUMP SUMN

* every cap_cmim has its plus plate, where the kit's model puts a series
* resistor, on the switched or driven side and its minus plate toward the
* summing node, so the operating point has no resistor into a floating node

* sampling of v1 while ota1 holds
xs1p V1P sap P1 P1B VDD VSS tgate wn=2u wp=4u $ 0.6 pF from the ota1 output, small charge kick
xs1n V1N san P1 P1B VDD VSS tgate wn=2u wp=4u
xs2p sbp VCM P1E P1EB VDD VSS tgate wn=2u wp=4u
xs2n sbn VCM P1E P1EB VDD VSS tgate wn=2u wp=4u
xs3 sap san P2 P2B VDD VSS tgate wn=2u wp=4u
xs4p sbp SUMN P2E P2EB VDD VSS tgate wn=2u wp=4u
xs4n sbn SUMP P2E P2EB VDD VSS tgate wn=2u wp=4u
xcs2p sap sbp cap_cmim w=19.95u l=19.95u $ cs2 = 0.6 pF, a2 = 0.40
xcs2n san sbn cap_cmim w=19.95u l=19.95u

* second dac
xr1p dap VCM P1 P1B VDD VSS tgate wn=2u wp=4u
xr1n dan VCM P1 P1B VDD VSS tgate wn=2u wp=4u
xr2p dbp VCM P1E P1EB VDD VSS tgate wn=2u wp=4u
xr2n dbn VCM P1E P1EB VDD VSS tgate wn=2u wp=4u
xd1p dap VREFP DP DPB VDD VSS tgate wn=2u wp=4u
xd2p dap VREFN DN DNB VDD VSS tgate wn=2u wp=4u
xd1n dan VREFN DP DPB VDD VSS tgate wn=2u wp=4u
xd2n dan VREFP DN DNB VDD VSS tgate wn=2u wp=4u
xd4p dbp SUMN P2E P2EB VDD VSS tgate wn=2u wp=4u
xd4n dbn SUMP P2E P2EB VDD VSS tgate wn=2u wp=4u
xcd2p dap dbp cap_cmim w=17.27u l=17.27u $ cd2 = 0.45 pF, b2 = 0.30
xcd2n dan dbn cap_cmim w=17.27u l=17.27u

* integration
xci2p OUTP SUMN cap_cmim w=31.58u l=31.58u $ ci2 = 1.5 pF, peak v2 of 0.62 v at -6 dbfs
xci2n OUTN SUMP cap_cmim w=31.58u l=31.58u
xota VDD VSS SUMP SUMN OUTP OUTN VCM IREF ota2

* estimated wire loads
xwsap sap VSS cparasitic c=15f
xwsan san VSS cparasitic c=15f
xwdap dap VSS cparasitic c=15f
xwdan dan VSS cparasitic c=15f
xwsbp sbp VSS cparasitic c=10f
xwsbn sbn VSS cparasitic c=10f
xwdbp dbp VSS cparasitic c=10f
xwdbn dbn VSS cparasitic c=10f
xwsump SUMP VSS cparasitic c=20f
xwsumn SUMN VSS cparasitic c=20f
xwoutp OUTP VSS cparasitic c=50f
xwoutn OUTN VSS cparasitic c=50f
.ends
