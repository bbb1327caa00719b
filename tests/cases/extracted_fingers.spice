* two-finger pair half and a dummy, in the form Magic writes
.subckt pair VDD VSS INP OUT TAIL
X0 TAIL INP OUT TAIL sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X1 OUT INP TAIL TAIL sg13_hv_pmos ad=1.5p pd=10.38u as=3.4p ps=20.68u w=10u l=0.6u pre_layout=0
X2 TAIL TAIL TAIL TAIL sg13_hv_pmos ad=2p pd=8u as=1p ps=4u w=5u l=0.6u pre_layout=0
X3 OUT INP TAIL TAIL sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=1u pre_layout=0
X4 OUT VSS VSS rppd l=15u w=0.5u
Cw0 INP OUT 6.5e-15
.ends pair
