.include ota1.spice
.include int1_network.spice
.subckt int1 VDD VSS VINP VINN VREFP VREFN VCM IREF TRIMP TRIMN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB CHS CHSB CHX CHXB CHSO CHSOB CHXO CHXOB OUTP OUTN SUMP SUMN PD

* switches and capacitors, drawn as one leaf cell
* P2EB, CHSB and CHXB stay pins of int1 for the clock lines of the macro;
* the network's summing-node switches and input chopper no longer use them
xnet VDD VSS VINP VINN VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B P2E
+ DP DPB DN DNB CHS CHX CHSO CHSOB CHXO CHXOB ota_inp ota_inn ota_outp ota_outn OUTP OUTN SUMP SUMN int1_network
xota VDD VSS ota_inp ota_inn ota_outp ota_outn VCM IREF TRIMP TRIMN PD ota1

* estimated wire loads
xwvinp VINP VSS cparasitic c=30f $ input pins to the network
xwvinn VINN VSS cparasitic c=30f
xwoutp OUTP VSS cparasitic c=100f $ outputs to int2 and the comparator
xwoutn OUTN VSS cparasitic c=100f
xwotainp ota_inp VSS cparasitic c=20f $ network to the input pair
xwotainn ota_inn VSS cparasitic c=20f
xwotaoutp ota_outp VSS cparasitic c=30f $ ota outputs to the network
xwotaoutn ota_outn VSS cparasitic c=30f
.ends
