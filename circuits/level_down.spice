.subckt level_down DVDD VSS VDD IN OUT
* receiver on vdd
xrp rx IN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ twice the nmos width puts the threshold near vdd/2
xrn rx IN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small gate load on dout

* translation to dvdd
xtp tx rx DVDD DVDD sg13_hv_pmos w=4u l=0.5u ng=1 $ wide, because its gate drive is only dvdd
xtn tx rx VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ gate driven to vdd, so small

* output on dvdd
xbp bx tx DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 $ sharpens the slow rise of tx
xbn bx tx VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sharpens the slow rise of tx
xop OUT bx DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1 $ flip-flop d input and the wire to it
xon OUT bx VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ flip-flop d input and the wire to it
.ends
