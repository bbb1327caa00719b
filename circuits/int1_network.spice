.subckt int1_network VDD VSS VINP VINN VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B P2E
+ DP DPB DN DNB CHS CHX CHSO CHSOB CHXO CHXOB OTAINP OTAINN OTAOUTP OTAOUTN OUTP OUTN SUMP SUMN

* the switches on the summing nodes and ota1's inputs are nmos alone, so
* P2EB and the input chopper's complements CHSB and CHXB reach no device
* here and are not pins of this cell

* every cap_cmim has its plus plate, where the kit's model puts a series
* resistor, on the switched or driven side and its minus plate toward the
* summing node, so the operating point has no resistor into a floating node

* input sampling, cs1 from vinp dumps into sumn so the integrator is non-inverting
xs1p_n VINP P1 sap VSS sg13_hv_nmos w=8u l=0.6u ng=1 $ 1 kohm source plus this must settle 2 pF in 95 ns
xs1p_p VINP P1B sap VDD sg13_hv_pmos w=16u l=0.5u ng=1
xs1n_n VINN P1 san VSS sg13_hv_nmos w=8u l=0.6u ng=1 $ matched to xs1p
xs1n_p VINN P1B san VDD sg13_hv_pmos w=16u l=0.5u ng=1
xs2p_n sbp P1E VCM VSS sg13_hv_nmos w=4u l=0.6u ng=1 $ opens first, charge at vcm is common mode
xs2p_p sbp P1EB VCM VDD sg13_hv_pmos w=8u l=0.5u ng=1
xs2n_n sbn P1E VCM VSS sg13_hv_nmos w=4u l=0.6u ng=1 $ matched to xs2p
xs2n_p sbn P1EB VCM VDD sg13_hv_pmos w=8u l=0.5u ng=1
xs3_n sap P2 san VSS sg13_hv_nmos w=16u l=0.6u ng=1 $ shorting the left plates rejects the input common mode
xs3_p sap P2B san VDD sg13_hv_pmos w=32u l=0.5u ng=1
xs4p_n sbp P2E SUMN VSS sg13_hv_nmos w=8u l=0.45u ng=1 $ nmos alone at the virtual ground, shortest length: the charge it leaves outside the chopper grows with width times overdrive
xs4n_n sbn P2E SUMP VSS sg13_hv_nmos w=8u l=0.45u ng=1 $ matched to xs4p

* cs1 = 2.0 pF as four 18.2 um units, 0.49977 pF each with the kit's area
* and perimeter terms, 1.99909 pF in all; a1 = cs1/ci1 = 0.3702
xcs1p_1 sap sbp cap_cmim w=18.2u l=18.2u
xcs1p_2 sap sbp cap_cmim w=18.2u l=18.2u
xcs1p_3 sap sbp cap_cmim w=18.2u l=18.2u
xcs1p_4 sap sbp cap_cmim w=18.2u l=18.2u
xcs1n_1 san sbn cap_cmim w=18.2u l=18.2u
xcs1n_2 san sbn cap_cmim w=18.2u l=18.2u
xcs1n_3 san sbn cap_cmim w=18.2u l=18.2u
xcs1n_4 san sbn cap_cmim w=18.2u l=18.2u

* first dac, reset to vcm in phase 1, to a reference by d in phase 2
xr1p_n dap P1 VCM VSS sg13_hv_nmos w=4u l=0.6u ng=1 $ resets the dac plate, half size, vcm has no step to pass
xr1p_p dap P1B VCM VDD sg13_hv_pmos w=8u l=0.5u ng=1
xr1n_n dan P1 VCM VSS sg13_hv_nmos w=4u l=0.6u ng=1 $ matched to xr1p
xr1n_p dan P1B VCM VDD sg13_hv_pmos w=8u l=0.5u ng=1
xr2p_n dbp P1E VCM VSS sg13_hv_nmos w=4u l=0.6u ng=1 $ opens first like xs2p, carries only common-mode charge
xr2p_p dbp P1EB VCM VDD sg13_hv_pmos w=8u l=0.5u ng=1
xr2n_n dbn P1E VCM VSS sg13_hv_nmos w=4u l=0.6u ng=1 $ matched to xr2p
xr2n_p dbn P1EB VCM VDD sg13_hv_pmos w=8u l=0.5u ng=1
xd1p_n dap DP VREFP VSS sg13_hv_nmos w=16u l=0.6u ng=1 $ with the 200 ohm reference source, 2.5 ns on 2 pF at slow
xd1p_p dap DPB VREFP VDD sg13_hv_pmos w=32u l=0.5u ng=1
xd2p_n dap DN VREFN VSS sg13_hv_nmos w=16u l=0.6u ng=1 $ same as xd1p, either reference can be the one
xd2p_p dap DNB VREFN VDD sg13_hv_pmos w=32u l=0.5u ng=1
xd1n_n dan DP VREFN VSS sg13_hv_nmos w=16u l=0.6u ng=1 $ matched to xd1p
xd1n_p dan DPB VREFN VDD sg13_hv_pmos w=32u l=0.5u ng=1
xd2n_n dan DN VREFP VSS sg13_hv_nmos w=16u l=0.6u ng=1 $ matched to xd1p
xd2n_p dan DNB VREFP VDD sg13_hv_pmos w=32u l=0.5u ng=1
xd4p_n dbp P2E SUMN VSS sg13_hv_nmos w=8u l=0.45u ng=1 $ as xs4p, for the same reason
xd4n_n dbn P2E SUMP VSS sg13_hv_nmos w=8u l=0.45u ng=1 $ matched to xd4p

* cd1 = cs1 in the same units, full scale equals the reference
xcd1p_1 dap dbp cap_cmim w=18.2u l=18.2u
xcd1p_2 dap dbp cap_cmim w=18.2u l=18.2u
xcd1p_3 dap dbp cap_cmim w=18.2u l=18.2u
xcd1p_4 dap dbp cap_cmim w=18.2u l=18.2u
xcd1n_1 dan dbn cap_cmim w=18.2u l=18.2u
xcd1n_2 dan dbn cap_cmim w=18.2u l=18.2u
xcd1n_3 dan dbn cap_cmim w=18.2u l=18.2u
xcd1n_4 dan dbn cap_cmim w=18.2u l=18.2u

* integration
xci1p OUTP SUMN cap_cmim w=59.95u l=59.95u $ ci1 = 5.4 pF, peak v1 of 1 v differential at -6 dbfs
xci1n OUTN SUMP cap_cmim w=59.95u l=59.95u $ matched to xci1p

* chopper around ota1, straight while chs and chso are high and crossed
* while chx and chxo are high. the output switches change a few ns after
* the input ones. ci1 and the trim dac's inputs keep their places, so the
* trim current is chopped with the ota's own offset.
xchin_sp_n SUMP CHS OTAINP VSS sg13_hv_nmos w=12u l=0.45u ng=1 $ gate charge only; nmos alone, shortest length, as xs4: its noise stays under a quarter of ota1's white
xchin_sn_n SUMN CHS OTAINN VSS sg13_hv_nmos w=12u l=0.45u ng=1 $ matched to xchin_sp
xchin_xp_n SUMP CHX OTAINN VSS sg13_hv_nmos w=12u l=0.45u ng=1 $ matched to xchin_sp
xchin_xn_n SUMN CHX OTAINP VSS sg13_hv_nmos w=12u l=0.45u ng=1 $ matched to xchin_sp
xchout_sp_n OTAOUTP CHSO OUTP VSS sg13_hv_nmos w=24u l=0.6u ng=1 $ in series with the output current, so three times xs4
xchout_sp_p OTAOUTP CHSOB OUTP VDD sg13_hv_pmos w=48u l=0.5u ng=1
xchout_sn_n OTAOUTN CHSO OUTN VSS sg13_hv_nmos w=24u l=0.6u ng=1 $ matched to xchout_sp
xchout_sn_p OTAOUTN CHSOB OUTN VDD sg13_hv_pmos w=48u l=0.5u ng=1
xchout_xp_n OTAOUTP CHXO OUTN VSS sg13_hv_nmos w=24u l=0.6u ng=1 $ matched to xchout_sp
xchout_xp_p OTAOUTP CHXOB OUTN VDD sg13_hv_pmos w=48u l=0.5u ng=1
xchout_xn_n OTAOUTN CHXO OUTP VSS sg13_hv_nmos w=24u l=0.6u ng=1 $ matched to xchout_sp
xchout_xn_p OTAOUTN CHXOB OUTP VDD sg13_hv_pmos w=48u l=0.5u ng=1
.ends
