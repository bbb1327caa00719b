.include ota2.spice
.include tgate.spice
.subckt int2 VDD VSS V1P V1N VREFP VREFN VCM IREF P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB OUTP OUTN SUMP SUMN PD

* every cap_cmim has its plus plate, where the kit's model puts a series
* resistor, on the switched or driven side and its minus plate toward the
* summing node, so the operating point has no resistor into a floating node

* sampling of v1 while ota1 holds
xs1p V1P sap P1 P1B VDD VSS tgate wn=2u wp=4u $ 0.6 pF from the ota1 output, small charge kick
xs1n V1N san P1 P1B VDD VSS tgate wn=2u wp=4u $ matched to xs1p
xs2p sbp VCM P1E P1EB VDD VSS tgate wn=2u wp=4u $ cs2 is 0.3 of cs1, half the int1 switch keeps margin
xs2n sbn VCM P1E P1EB VDD VSS tgate wn=2u wp=4u $ matched to xs2p
xs3 sap san P2 P2B VDD VSS tgate wn=2u wp=4u $ same size as the sampling switch
xs4p sbp SUMN P2E P2EB VDD VSS tgate wn=2u wp=4u $ with 0.6 pF its time constant is a few ns
xs4n sbn SUMP P2E P2EB VDD VSS tgate wn=2u wp=4u $ matched to xs4p
xcs2p sap sbp cap_cmim w=19.95u l=19.95u $ cs2 = 0.6 pF, a2 = 0.40
xcs2n san sbn cap_cmim w=19.95u l=19.95u $ matched to xcs2p

* second dac
xr1p dap VCM P1 P1B VDD VSS tgate wn=2u wp=4u $ settles 0.45 pF well inside a phase
xr1n dan VCM P1 P1B VDD VSS tgate wn=2u wp=4u $ matched to xr1p
xr2p dbp VCM P1E P1EB VDD VSS tgate wn=2u wp=4u $ opens first, common-mode charge only
xr2n dbn VCM P1E P1EB VDD VSS tgate wn=2u wp=4u $ matched to xr2p
xd1p dap VREFP DP DPB VDD VSS tgate wn=2u wp=4u $ 200 ohm reference source dominates
xd2p dap VREFN DN DNB VDD VSS tgate wn=2u wp=4u $ matched to xd1p
xd1n dan VREFN DP DPB VDD VSS tgate wn=2u wp=4u $ matched to xd1p
xd2n dan VREFP DN DNB VDD VSS tgate wn=2u wp=4u $ matched to xd1p
xd4p dbp SUMN P2E P2EB VDD VSS tgate wn=2u wp=4u $ in series with the integration like xs4p
xd4n dbn SUMP P2E P2EB VDD VSS tgate wn=2u wp=4u $ matched to xd4p
xcd2p dap dbp cap_cmim w=17.27u l=17.27u $ cd2 = 0.45 pF, b2 = 0.30
xcd2n dan dbn cap_cmim w=17.27u l=17.27u

* integration
xci2p OUTP SUMN cap_cmim w=31.58u l=31.58u $ ci2 = 1.5 pF, peak v2 of 0.62 v at -6 dbfs
xci2n OUTN SUMP cap_cmim w=31.58u l=31.58u $ matched to xci2p
xota VDD VSS SUMP SUMN OUTP OUTN VCM IREF PD ota2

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
