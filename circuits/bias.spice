.subckt bias VDD VSS IBIAS IOTA1 IOTA2 ITRIM PD
* self-cascode reference, the gate line is the ibias pin
xref_low ref_mid IBIAS VSS VSS sg13_hv_nmos w=6u l=4u ng=2 $ 10 uA at about 0.3 V overdrive, long for matching
xref_high IBIAS IBIAS ref_mid VSS sg13_hv_nmos w=32u l=4u ng=8 $ four times the low device's w/l, so that one stays near saturation

* output mirrors
* every output copies the reference pair, so its low device sits at the reference's drain voltage
xota1_low ota1_mid IBIAS VSS VSS sg13_hv_nmos w=6u l=4u ng=2 $ copy of xref_low
xota1_high IOTA1 IBIAS ota1_mid VSS sg13_hv_nmos w=32u l=4u ng=8 $ copy of xref_high
xota2_low ota2_mid IBIAS VSS VSS sg13_hv_nmos w=6u l=4u ng=2 $ copy of xref_low
xota2_high IOTA2 IBIAS ota2_mid VSS sg13_hv_nmos w=32u l=4u ng=8 $ copy of xref_high
xtrim_low trim_mid IBIAS VSS VSS sg13_hv_nmos w=6u l=4u ng=2 $ copy of xref_low
xtrim_high ITRIM IBIAS trim_mid VSS sg13_hv_nmos w=32u l=4u ng=8 $ copy of xref_high

* power-down
* the gate line is clamped low whatever the pin does, and every output
* is pulled to VDD, so the pmos mirrors of its user are held off
xpdn pdb PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xpdp pdb PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xclamp IBIAS PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small, it only holds the gate line at VSS
xoff1 IOTA1 pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small, it only holds ota1's iref at VDD
xoff2 IOTA2 pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ the same for ota2
xoff3 ITRIM pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ the same for the trim dac

* the clamp's step couples the middle nodes below VSS through the gate
* capacitance of the upper devices, where nothing else holds them
xmid_ref ref_mid PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small, it only holds the node at VSS
xmid_ota1 ota1_mid PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small, it only holds the node at VSS
xmid_ota2 ota2_mid PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small, it only holds the node at VSS
xmid_trim trim_mid PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small, it only holds the node at VSS
.ends
