.include bias.spice
.include trim_dac.spice
.include clock_gen.spice
.include dac_logic.spice
.include comparator.spice
.include out_buffer.spice
.include tgate.spice
.include int1.spice
.include int2.spice
.subckt modulator VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK T0 T1 T2 T3 T4 CHOP PD DOUT

xbias VDD VSS IBIAS iota1 iota2 itrim PD bias
xtrim VDD VSS itrim T0 T1 T2 T3 T4 PD trimp trimn trim_dac
xclock VDD VSS CLK CHOP PD p1 p1b p1e p1eb p2 p2b p2e p2eb chs chsb chx chxb chso chsob chxo chxob clock_gen
xdac VDD VSS p2 d db dp dpb dn dnb dac_logic

xint1 VDD VSS VINP VINN VREFP VREFN VCM iota1 trimp trimn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb chs chsb chx chxb chso chsob chxo chxob v1p v1n sum1p sum1n PD int1
xint2 VDD VSS v1p v1n VREFP VREFN VCM iota2 p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb v2p v2n sum2p sum2n PD int2

* resonator, v2p into sum1p so the feedback is inverting
xg1p v2p gap p1 p1b VDD VSS tgate wn=1u wp=2u $ 11 fF, minimum switch
xg1n v2n gan p1 p1b VDD VSS tgate wn=1u wp=2u $ matched to xg1p
xg2p gbp VCM p1e p1eb VDD VSS tgate wn=1u wp=2u $ minimum switch for 11 fF
xg2n gbn VCM p1e p1eb VDD VSS tgate wn=1u wp=2u $ matched to xg2p
xg3 gap gan p2 p2b VDD VSS tgate wn=1u wp=2u $ minimum switch for 11 fF
xg4p gbp sum1p p2e p2eb VDD VSS tgate wn=1u wp=2u $ minimum switch for 11 fF
xg4n gbn sum1n p2e p2eb VDD VSS tgate wn=1u wp=2u $ matched to xg4p
xcgp gap gbp cap_cmim w=2.65u l=2.65u $ cg = 11 fF, g = 0.002
xcgn gan gbn cap_cmim w=2.65u l=2.65u $ matched to xcgp

xcomp VDD VSS v2p v2n p1 d db comparator
xout VDD VSS d PD DOUT out_buffer

xwd d VSS cparasitic c=20f
xwdb db VSS cparasitic c=20f
xwgap gap VSS cparasitic c=3f
xwgan gan VSS cparasitic c=3f
xwgbp gbp VSS cparasitic c=3f
xwgbn gbn VSS cparasitic c=3f
.ends
