.subckt mirror VDD VSS IREF IOUT
xref_low ref_mid IREF VSS VSS sg13_hv_nmos w=6u l=4u ng=2 $ reference
xref_high IREF IREF ref_mid VSS sg13_hv_nmos w=32u l=4u ng=8
xout_low out_mid IREF VSS VSS sg13_hv_nmos w=6u l=4u ng=2
xout_high IOUT IREF out_mid VSS sg13_hv_nmos w=32u l=4u
+ ng=8
xc_wire IREF VSS cparasitic c=2f
.ends
