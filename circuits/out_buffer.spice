.subckt out_buffer VDD VSS D PD DOUT
* a nand with the inverted PD, then an inverter, fanout about ten each, so
* DOUT follows D and is held low in power-down
xpdp pdb PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xpdn pdb PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xap db D VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ light load on the comparator latch
xapd db pdb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ pulls db high in power-down
xand db pdb nand_mid VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ series pair, twice the inverter's width
xan nand_mid D VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ series pair, twice the inverter's width
xhold nand_mid PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ with d low the node would float between two off devices in power-down
xbp DOUT db VDD VDD sg13_hv_pmos w=24u l=0.5u ng=4 $ 2 pf in about 5 ns at the slow corner
xbn DOUT db VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2 $ 2 pf in about 5 ns at the slow corner
.ends
