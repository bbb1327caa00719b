.subckt trim_dac VDD VSS IREF T0 T1 T2 T3 T4 PD OUTP OUTN
* reference diode, self-cascode
* the unit is the iref current from trim_ref over the 42 reference fingers (about 0.25 uA at tt).
* the step is tuned in trim_ref's divider, so that the units and the reference stay matched.
xref_low ref_mid IREF VDD VDD sg13_hv_pmos w=42u l=16u ng=42 $ 42 unit fingers, sets the unit ratio
xref_high IREF IREF ref_mid VDD sg13_hv_pmos w=42u l=1u ng=42 $ short and wide so the low device is near saturation

* inverters from the code pins
xinv0a_n T0_n T0 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xinv0a_p T0_n T0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xinv0b_n T0_b T0_n VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xinv0b_p T0_b T0_n VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xinv1a_n T1_n T1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xinv1a_p T1_n T1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xinv1b_n T1_b T1_n VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xinv1b_p T1_b T1_n VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xinv2a_n T2_n T2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xinv2a_p T2_n T2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xinv2b_n T2_b T2_n VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xinv2b_p T2_b T2_n VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xinv3a_n T3_n T3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xinv3a_p T3_n T3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xinv3b_n T3_b T3_n VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xinv3b_p T3_b T3_n VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xinv4a_n T4_n T4 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xinv4a_p T4_n T4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xinv4b_n T4_b T4_n VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xinv4b_p T4_b T4_n VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply

* Each bit is one device of unit fingers. The kit draws its mismatch over the
* whole area, so a bit matches as closely as separate units would, with fewer
* devices in every transient.

* bit 0, 1 unit
xu0_low u0 IREF VDD VDD sg13_hv_pmos w=1u l=16u ng=1 $ one unit, long for matching and low gm
xu0_high bit0 IREF u0 VDD sg13_hv_pmos w=1u l=1u ng=1 $ cascode, copy of xref_high per finger
xsw0_p OUTP T0_n bit0 VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ steering switch, gate swings the full supply
xsw0_n OUTN T0_b bit0 VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ steering switch, gate swings the full supply

* bit 1, 2 units
xu1_low u1 IREF VDD VDD sg13_hv_pmos w=2u l=16u ng=2 $ 2 unit fingers, long for matching and low gm
xu1_high bit1 IREF u1 VDD sg13_hv_pmos w=2u l=1u ng=2 $ cascode, copy of xref_high per finger
xsw1_p OUTP T1_n bit1 VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ steering switch, gate swings the full supply
xsw1_n OUTN T1_b bit1 VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ steering switch, gate swings the full supply

* bit 2, 4 units
xu2_low u2 IREF VDD VDD sg13_hv_pmos w=4u l=16u ng=4 $ 4 unit fingers, long for matching and low gm
xu2_high bit2 IREF u2 VDD sg13_hv_pmos w=4u l=1u ng=4 $ cascode, copy of xref_high per finger
xsw2_p OUTP T2_n bit2 VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ steering switch, gate swings the full supply
xsw2_n OUTN T2_b bit2 VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ steering switch, gate swings the full supply

* bit 3, 8 units
xu3_low u3 IREF VDD VDD sg13_hv_pmos w=8u l=16u ng=8 $ 8 unit fingers, long for matching and low gm
xu3_high bit3 IREF u3 VDD sg13_hv_pmos w=8u l=1u ng=8 $ cascode, copy of xref_high per finger
xsw3_p OUTP T3_n bit3 VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ steering switch, gate swings the full supply
xsw3_n OUTN T3_b bit3 VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ steering switch, gate swings the full supply

* sign bit, 16 units
* inverted polarity, the group goes to outp while t4 is low
xu4_low u4 IREF VDD VDD sg13_hv_pmos w=16u l=16u ng=16 $ 16 unit fingers, long for matching and low gm
xu4_high bit4 IREF u4 VDD sg13_hv_pmos w=16u l=1u ng=16 $ cascode, copy of xref_high per finger
xsw4_p OUTP T4_b bit4 VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ steering switch, gate swings the full supply
xsw4_n OUTN T4_n bit4 VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ steering switch, gate swings the full supply

* power-down holds the nodes between the unit devices at VDD, where the
* gate step of IREF going to VDD would couple them above it
xpdn pdb PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xpdp pdb PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xhold_ref ref_mid pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small, it only holds the node at VDD
xhold0 u0 pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small, it only holds the node at VDD
xhold1 u1 pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small, it only holds the node at VDD
xhold2 u2 pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small, it only holds the node at VDD
xhold3 u3 pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small, it only holds the node at VDD
xhold4 u4 pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small, it only holds the node at VDD
.ends
