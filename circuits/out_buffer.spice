.subckt out_buffer VDD VSS D DOUT
* two inverters, fanout about ten each, so DOUT follows D
xap db D VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ light load on the comparator latch
xan db D VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ light load on the comparator latch
xbp DOUT db VDD VDD sg13_hv_pmos w=24u l=0.5u ng=4 $ 2 pf in about 5 ns at the slow corner
xbn DOUT db VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2 $ 2 pf in about 5 ns at the slow corner
xw1 db VSS cparasitic c=3f
xw2 DOUT VSS cparasitic c=10f
.ends
