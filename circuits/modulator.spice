.include bias.spice
.include trim_ref.spice
.include trim_dac.spice
.include clock_gen.spice
.include dac_logic.spice
.include comparator.spice
.include out_buffer.spice
.include int1.spice
.include int2.spice
.subckt modulator VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK T0 T1 T2 T3 T4 CHOP PD DOUT

xbias VDD VSS IBIAS iota1 iota2 itrim PD bias
xtrimref VDD VSS itrim VREFP VREFN PD iunit trim_ref
xtrim VDD VSS iunit T0 T1 T2 T3 T4 PD trimp trimn trim_dac
xclock VDD VSS CLK CHOP PD p1 p1b p1e p1eb p2 p2b p2e p2eb chs chsb chx chxb chso chsob chxo chxob clock_gen
xdac VDD VSS p2 d db dp dpb dn dnb dac_logic

xint1 VDD VSS VINP VINN VREFP VREFN VCM iota1 trimp trimn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb chs chsb chx chxb chso chsob chxo chxob v1p v1n sum1p sum1n PD int1
xint2 VDD VSS v1p v1n VREFP VREFN VCM iota2 p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb v2p v2n sum2p sum2n sum1p sum1n PD int2

xcomp VDD VSS v2p v2n p1 d db comparator
xout VDD VSS d PD DOUT out_buffer

xwd d VSS cparasitic c=20f
xwdb db VSS cparasitic c=20f
.ends
