.subckt int2_network VDD VSS V1P V1N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB OUTP OUTN SUMP SUMN SUM1P SUM1N

* every cap_cmim has its plus plate, where the kit's model puts a series
* resistor, on the switched or driven side and its minus plate toward the
* summing node, so the operating point has no resistor into a floating node

* sampling of v1 while ota1 holds
xs1p_n V1P P1 sap VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ 0.6 pF from the ota1 output, small charge kick
xs1p_p V1P P1B sap VDD sg13_hv_pmos w=4u l=0.5u ng=1
xs1n_n V1N P1 san VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ matched to xs1p
xs1n_p V1N P1B san VDD sg13_hv_pmos w=4u l=0.5u ng=1
xs2p_n sbp P1E VCM VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ cs2 is 0.3 of cs1, half the int1 switch keeps margin
xs2p_p sbp P1EB VCM VDD sg13_hv_pmos w=4u l=0.5u ng=1
xs2n_n sbn P1E VCM VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ matched to xs2p
xs2n_p sbn P1EB VCM VDD sg13_hv_pmos w=4u l=0.5u ng=1
xs3_n sap P2 san VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ same size as the sampling switch
xs3_p sap P2B san VDD sg13_hv_pmos w=4u l=0.5u ng=1
xs4p_n sbp P2E SUMN VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ with 0.6 pF its time constant is a few ns
xs4p_p sbp P2EB SUMN VDD sg13_hv_pmos w=4u l=0.5u ng=1
xs4n_n sbn P2E SUMP VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ matched to xs4p
xs4n_p sbn P2EB SUMP VDD sg13_hv_pmos w=4u l=0.5u ng=1

* cs2 = 0.6 pF, cd2 = 0.45 pF and ci2 = 1.5 pF as 4, 3 and 10 units of
* 9.95 um, 0.15010 pF each with the kit's area and perimeter terms, so
* a2 = 0.4 and b2 = 0.3 whatever the unit
xcs2p_1 sap sbp cap_cmim w=9.95u l=9.95u
xcs2p_2 sap sbp cap_cmim w=9.95u l=9.95u
xcs2p_3 sap sbp cap_cmim w=9.95u l=9.95u
xcs2p_4 sap sbp cap_cmim w=9.95u l=9.95u
xcs2n_1 san sbn cap_cmim w=9.95u l=9.95u
xcs2n_2 san sbn cap_cmim w=9.95u l=9.95u
xcs2n_3 san sbn cap_cmim w=9.95u l=9.95u
xcs2n_4 san sbn cap_cmim w=9.95u l=9.95u

* second dac
xr1p_n dap P1 VCM VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ settles 0.45 pF well inside a phase
xr1p_p dap P1B VCM VDD sg13_hv_pmos w=4u l=0.5u ng=1
xr1n_n dan P1 VCM VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ matched to xr1p
xr1n_p dan P1B VCM VDD sg13_hv_pmos w=4u l=0.5u ng=1
xr2p_n dbp P1E VCM VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ opens first, common-mode charge only
xr2p_p dbp P1EB VCM VDD sg13_hv_pmos w=4u l=0.5u ng=1
xr2n_n dbn P1E VCM VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ matched to xr2p
xr2n_p dbn P1EB VCM VDD sg13_hv_pmos w=4u l=0.5u ng=1
xd1p_n dap DP VREFP VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ 200 ohm reference source dominates
xd1p_p dap DPB VREFP VDD sg13_hv_pmos w=4u l=0.5u ng=1
xd2p_n dap DN VREFN VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ matched to xd1p
xd2p_p dap DNB VREFN VDD sg13_hv_pmos w=4u l=0.5u ng=1
xd1n_n dan DP VREFN VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ matched to xd1p
xd1n_p dan DPB VREFN VDD sg13_hv_pmos w=4u l=0.5u ng=1
xd2n_n dan DN VREFP VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ matched to xd1p
xd2n_p dan DNB VREFP VDD sg13_hv_pmos w=4u l=0.5u ng=1
xd4p_n dbp P2E SUMN VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ in series with the integration like xs4p
xd4p_p dbp P2EB SUMN VDD sg13_hv_pmos w=4u l=0.5u ng=1
xd4n_n dbn P2E SUMP VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ matched to xd4p
xd4n_p dbn P2EB SUMP VDD sg13_hv_pmos w=4u l=0.5u ng=1

xcd2p_1 dap dbp cap_cmim w=9.95u l=9.95u
xcd2p_2 dap dbp cap_cmim w=9.95u l=9.95u
xcd2p_3 dap dbp cap_cmim w=9.95u l=9.95u
xcd2n_1 dan dbn cap_cmim w=9.95u l=9.95u
xcd2n_2 dan dbn cap_cmim w=9.95u l=9.95u
xcd2n_3 dan dbn cap_cmim w=9.95u l=9.95u

* integration, peak v2 of 0.62 v at -6 dbfs
xci2p_1 OUTP SUMN cap_cmim w=9.95u l=9.95u
xci2p_2 OUTP SUMN cap_cmim w=9.95u l=9.95u
xci2p_3 OUTP SUMN cap_cmim w=9.95u l=9.95u
xci2p_4 OUTP SUMN cap_cmim w=9.95u l=9.95u
xci2p_5 OUTP SUMN cap_cmim w=9.95u l=9.95u
xci2p_6 OUTP SUMN cap_cmim w=9.95u l=9.95u
xci2p_7 OUTP SUMN cap_cmim w=9.95u l=9.95u
xci2p_8 OUTP SUMN cap_cmim w=9.95u l=9.95u
xci2p_9 OUTP SUMN cap_cmim w=9.95u l=9.95u
xci2p_10 OUTP SUMN cap_cmim w=9.95u l=9.95u
xci2n_1 OUTN SUMP cap_cmim w=9.95u l=9.95u
xci2n_2 OUTN SUMP cap_cmim w=9.95u l=9.95u
xci2n_3 OUTN SUMP cap_cmim w=9.95u l=9.95u
xci2n_4 OUTN SUMP cap_cmim w=9.95u l=9.95u
xci2n_5 OUTN SUMP cap_cmim w=9.95u l=9.95u
xci2n_6 OUTN SUMP cap_cmim w=9.95u l=9.95u
xci2n_7 OUTN SUMP cap_cmim w=9.95u l=9.95u
xci2n_8 OUTN SUMP cap_cmim w=9.95u l=9.95u
xci2n_9 OUTN SUMP cap_cmim w=9.95u l=9.95u
xci2n_10 OUTN SUMP cap_cmim w=9.95u l=9.95u

* resonator, v2 sampled on cg and dumped into the first summing nodes,
* outp into sum1p, so the feedback is inverting
xg1p_n OUTP P1 gap VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ 11 fF, minimum switch
xg1p_p OUTP P1B gap VDD sg13_hv_pmos w=2u l=0.5u ng=1
xg1n_n OUTN P1 gan VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ matched to xg1p
xg1n_p OUTN P1B gan VDD sg13_hv_pmos w=2u l=0.5u ng=1
xg2p_n gbp P1E VCM VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ minimum switch for 11 fF
xg2p_p gbp P1EB VCM VDD sg13_hv_pmos w=2u l=0.5u ng=1
xg2n_n gbn P1E VCM VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ matched to xg2p
xg2n_p gbn P1EB VCM VDD sg13_hv_pmos w=2u l=0.5u ng=1
xg3_n gap P2 gan VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ minimum switch for 11 fF
xg3_p gap P2B gan VDD sg13_hv_pmos w=2u l=0.5u ng=1
xg4p_n gbp P2E SUM1P VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 $ nmos alone, the kit's narrowest and shortest: its charge on sum1p lies outside the chopper, and it settles cg within 20 ns at slow and slow_cold
xg4n_n gbn P2E SUM1N VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 $ matched to xg4p
xcgp gap gbp cap_cmim w=2.65u l=2.65u $ cg = 10.96 fF, g = 0.00203 with ci1
xcgn gan gbn cap_cmim w=2.65u l=2.65u $ matched to xcgp
.ends
