.subckt trim_ref VDD VSS IREF VREFP VREFN PD IOUT
* the unit is the difference current of a replica of ota1's input pair, with
* a fixed fraction of the reference across its gates, so the trim step at VIN
* is a fraction of the reference whatever gm1 does over temperature

* tail, a fifth of ota1's
xref IREF IREF VDD VDD sg13_hv_pmos w=10u l=1u ng=1 $ copy of ota1's tail unit
xtail tail IREF VDD VDD sg13_hv_pmos w=50u l=1u ng=5 $ 50 uA, five units as in ota1's tail

* gate divider, 27 equal strips across the reference
xrp VREFP gb VSS rppd w=1u l=40u b=12 $ 13 strips, wide for matching
xrd gb ga VSS rppd w=1u l=40u b=1 $ two strips, 2/27 of the reference across the gates
xrn ga VREFN VSS rppd w=1u l=40u b=11 $ 12 strips

* replica pair at ota1's current density, four times its length for matching
xpa da ga tail tail sg13_hv_pmos w=240u l=2.4u ng=24 $ 25 uA per side at ota1's w/l per ampere
xpb db gb tail tail sg13_hv_pmos w=240u l=2.4u ng=24 $ matched to xpa

* difference current
xnb db db VSS VSS sg13_hv_nmos w=40u l=16u ng=4 $ mirror load, long for matching
xma da db VSS VSS sg13_hv_nmos w=40u l=16u ng=4 $ takes ib from the a side
xnd da da VSS VSS sg13_hv_nmos w=40u l=16u ng=4 $ ia - ib, near the voltage of db
xmo IOUT da VSS VSS sg13_hv_nmos w=20u l=16u ng=2 $ sinks ia - ib from the output

* power-down
xpdn pdb PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xpdp pdb PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xoff_ref IREF pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small, it only holds the tail gates at VDD
xoff_da da PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small, it only holds the mirror gates at VSS
xoff_db db PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small, it only holds the mirror gates at VSS
xoff_out IOUT pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ holds the trim dac's reference line at VDD
.ends
