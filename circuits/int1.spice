.include ota1.spice
.include tgate.spice
.subckt int1 VDD VSS VINP VINN VREFP VREFN VCM IREF TRIMP TRIMN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB CHS CHSB CHX CHXB CHSO CHSOB CHXO CHXOB OUTP OUTN SUMP SUMN

* every cap_cmim has its plus plate, where the kit's model puts a series
* resistor, on the switched or driven side and its minus plate toward the
* summing node, so the operating point has no resistor into a floating node

* input sampling, cs1 from vinp dumps into sumn so the integrator is non-inverting
xs1p VINP sap P1 P1B VDD VSS tgate wn=8u wp=16u $ 1 kohm source plus this must settle 2 pF in 95 ns
xs1n VINN san P1 P1B VDD VSS tgate wn=8u wp=16u $ matched to xs1p
xs2p sbp VCM P1E P1EB VDD VSS tgate wn=4u wp=8u $ opens first, charge at vcm is common mode
xs2n sbn VCM P1E P1EB VDD VSS tgate wn=4u wp=8u $ matched to xs2p
xs3 sap san P2 P2B VDD VSS tgate wn=16u wp=32u $ shorting the left plates rejects the input common mode
xs4p sbp SUMN P2E P2EB VDD VSS tgate wn=8u wp=16u $ its charge is left on the summing node outside the chopper, so it is kept small
xs4n sbn SUMP P2E P2EB VDD VSS tgate wn=8u wp=16u $ matched to xs4p
xcs1p sap sbp cap_cmim w=36.45u l=36.45u $ cs1 = 2.0 pF, a1 = 0.37, kt/c at 125 c
xcs1n san sbn cap_cmim w=36.45u l=36.45u $ matched to xcs1p

* first dac, reset to vcm in phase 1, to a reference by d in phase 2
xr1p dap VCM P1 P1B VDD VSS tgate wn=4u wp=8u $ resets the dac plate, half size, vcm has no step to pass
xr1n dan VCM P1 P1B VDD VSS tgate wn=4u wp=8u $ matched to xr1p
xr2p dbp VCM P1E P1EB VDD VSS tgate wn=4u wp=8u $ opens first like xs2p, carries only common-mode charge
xr2n dbn VCM P1E P1EB VDD VSS tgate wn=4u wp=8u $ matched to xr2p
xd1p dap VREFP DP DPB VDD VSS tgate wn=16u wp=32u $ with the 200 ohm reference source, 2.5 ns on 2 pF at slow
xd2p dap VREFN DN DNB VDD VSS tgate wn=16u wp=32u $ same as xd1p, either reference can be the one
xd1n dan VREFN DP DPB VDD VSS tgate wn=16u wp=32u $ matched to xd1p
xd2n dan VREFP DN DNB VDD VSS tgate wn=16u wp=32u $ matched to xd1p
xd4p dbp SUMN P2E P2EB VDD VSS tgate wn=8u wp=16u $ small like xs4p, for the same reason
xd4n dbn SUMP P2E P2EB VDD VSS tgate wn=8u wp=16u $ matched to xd4p
xcd1p dap dbp cap_cmim w=36.45u l=36.45u $ cd1 = cs1, full scale equals the reference
xcd1n dan dbn cap_cmim w=36.45u l=36.45u

* integration
xci1p OUTP SUMN cap_cmim w=59.95u l=59.95u $ ci1 = 5.4 pF, peak v1 of 1 v differential at -6 dbfs
xci1n OUTN SUMP cap_cmim w=59.95u l=59.95u $ matched to xci1p

* chopper around ota1, straight while chs and chso are high and crossed
* while chx and chxo are high. the output switches change a few ns after
* the input ones. ci1 and the trim dac's inputs keep their places, so the
* trim current is chopped with the ota's own offset.
xchin_sp SUMP ota_inp CHS CHSB VDD VSS tgate wn=16u wp=32u $ gate charge only, wide enough that its noise stays under a sixth of ota1's white
xchin_sn SUMN ota_inn CHS CHSB VDD VSS tgate wn=16u wp=32u $ matched to xchin_sp
xchin_xp SUMP ota_inn CHX CHXB VDD VSS tgate wn=16u wp=32u $ matched to xchin_sp
xchin_xn SUMN ota_inp CHX CHXB VDD VSS tgate wn=16u wp=32u $ matched to xchin_sp
xchout_sp ota_outp OUTP CHSO CHSOB VDD VSS tgate wn=24u wp=48u $ in series with the output current, 1.5 times xs4
xchout_sn ota_outn OUTN CHSO CHSOB VDD VSS tgate wn=24u wp=48u $ matched to xchout_sp
xchout_xp ota_outp OUTN CHXO CHXOB VDD VSS tgate wn=24u wp=48u $ matched to xchout_sp
xchout_xn ota_outn OUTP CHXO CHXOB VDD VSS tgate wn=24u wp=48u $ matched to xchout_sp
xota VDD VSS ota_inp ota_inn ota_outp ota_outn VCM IREF TRIMP TRIMN ota1

* estimated wire loads
xwvinp VINP VSS cparasitic c=30f $ input pins to the sampling switches
xwvinn VINN VSS cparasitic c=30f
xwsap sap VSS cparasitic c=40f
xwsan san VSS cparasitic c=40f
xwdap dap VSS cparasitic c=40f
xwdan dan VSS cparasitic c=40f
xwsbp sbp VSS cparasitic c=20f
xwsbn sbn VSS cparasitic c=20f
xwdbp dbp VSS cparasitic c=20f
xwdbn dbn VSS cparasitic c=20f
xwsump SUMP VSS cparasitic c=50f
xwsumn SUMN VSS cparasitic c=50f
xwoutp OUTP VSS cparasitic c=100f
xwoutn OUTN VSS cparasitic c=100f
xwotainp ota_inp VSS cparasitic c=20f $ chopper to the input pair
xwotainn ota_inn VSS cparasitic c=20f
xwotaoutp ota_outp VSS cparasitic c=30f $ ota outputs to the chopper
xwotaoutn ota_outn VSS cparasitic c=30f
.ends
