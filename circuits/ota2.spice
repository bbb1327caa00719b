.subckt ota2 VDD VSS INP INN OUTP OUTN VCM IREF PD

* bias reference and pmos mirrors
xb1 IREF IREF VDD VDD sg13_hv_pmos w=10u l=1u ng=1 $ 10 uA unit, wide for a low tail saturation voltage
xb2 nbias IREF VDD VDD sg13_hv_pmos w=5u l=1u ng=1 $ 5 uA to the sink reference
xb3 nbc IREF VDD VDD sg13_hv_pmos w=3.5u l=1u ng=1 $ 3.5 uA to the nmos cascode bias
xb4 csb IREF VDD VDD sg13_hv_pmos w=4u l=1u ng=1 $ 4 uA to the cmfb tail bias

* wide-swing nmos mirror reference
xb5 nbias nbc nref VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ same density as the output cascodes
xb6 nref nbias VSS VSS sg13_hv_nmos w=3.3u l=2u ng=1 $ 5 uA, one 14.5th of a sink
xb7 nbc nbc VSS VSS sg13_hv_nmos w=1u l=6u ng=1 $ weak diode, sets the sink drain near 0.5 V

* pmos cascode bias
xb8 pbc pbc VDD VDD sg13_hv_pmos w=1u l=2.4u ng=1 $ weak diode, keeps the top sources saturated
xb9 pbc nbias VSS VSS sg13_hv_nmos w=3.3u l=2u ng=1 $ 5 uA from the sink reference

* input pair and tail
xm0 tail IREF VDD VDD sg13_hv_pmos w=60u l=1u ng=6 $ 60 uA tail, six units
xm1 OUTNF INP tail tail sg13_hv_pmos w=60u l=0.6u ng=6 $ noise is divided by the ota1 gain
xm2 OUTPF INN tail tail sg13_hv_pmos w=60u l=0.6u ng=6 $ noise is divided by the ota1 gain

* folded sinks and cascodes
xm3 OUTPF nbias VSS VSS sg13_hv_nmos w=48u l=2u ng=6 $ 72 uA, 1.2 times the tail
xm4 OUTNF nbias VSS VSS sg13_hv_nmos w=48u l=2u ng=6 $ 72 uA, 1.2 times the tail
xm5 OUTP nbc OUTPF VSS sg13_hv_nmos w=12u l=0.6u ng=2 $ cascode gm sets the folding pole
xm6 OUTN nbc OUTNF VSS sg13_hv_nmos w=12u l=0.6u ng=2 $ cascode gm sets the folding pole

* top sources driven by the cmfb
xm7 topp topg VDD VDD sg13_hv_pmos w=18u l=1u ng=3 $ 42 uA
xm8 topn topg VDD VDD sg13_hv_pmos w=18u l=1u ng=3 $ 42 uA
xm9 OUTP pbc topp VDD sg13_hv_pmos w=15u l=0.5u ng=3 $ top cascode
xm10 OUTN pbc topn VDD sg13_hv_pmos w=15u l=0.5u ng=3 $ top cascode

* cmfb sense pairs with split tails
xc1 cml OUTP s1a VSS sg13_hv_nmos w=20u l=1u ng=2 $ senses outp, weak inversion for headroom
xc2 cmfb VCM s1b VSS sg13_hv_nmos w=20u l=1u ng=2 $ reference side
xc3 cml OUTN s2a VSS sg13_hv_nmos w=20u l=1u ng=2 $ senses outn
xc4 cmfb VCM s2b VSS sg13_hv_nmos w=20u l=1u ng=2 $ reference side
xr1 s1a s1b VSS rppd w=0.5u l=190u $ 100 kohm keeps the pair linear past 0.4 V
xr2 s2a s2b VSS rppd w=0.5u l=190u $ 100 kohm keeps the pair linear past 0.4 V
xc5 s1a csb VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ 4 uA, saturates near 0.1 V
xc6 s1b csb VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ 4 uA, saturates near 0.1 V
xc7 s2a csb VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ 4 uA, saturates near 0.1 V
xc8 s2b csb VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ 4 uA, saturates near 0.1 V
xc9 csb csb VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ diode for the cmfb tails

* cmfb load mirror
xc10 cml cml VDD VDD sg13_hv_pmos w=10u l=2u ng=1 $ 8 uA diode, long for matching
xc11 cmfb cml VDD VDD sg13_hv_pmos w=10u l=2u ng=1 $ 8 uA load, long for matching

* gate feed, also the loop-gain break point of the cmfb loop
xrg cmfb topg VSS rppd w=2u l=8u $ 1 kohm, pole far above the cmfb crossover

* cmfb compensation
xcc1 OUTP ccp cap_cmim w=14u l=14u $ 0.3 pF
xcc2 OUTN ccn cap_cmim w=14u l=14u $ 0.3 pF
xrz1 ccp cmfb VSS rppd w=1u l=12u $ 3 kohm
xrz2 ccn cmfb VSS rppd w=1u l=12u $ 3 kohm

* power-down: every bias line held at a rail, so that nothing drains
* through the diodes as the lines decay
xpdi_n pdb PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ static logic, minimum for full supply
xpdi_p pdb PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ static logic, minimum for full supply
xpd_nbias nbias PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small, it only holds the sink gates at VSS
xpd_nbc nbc PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small, it only holds the cascode gates at VSS
xpd_csb csb PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small, it only holds the cmfb tail gates at VSS
xpd_pbc pbc pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small, it only holds the top cascode gates at VDD
xpd_cml cml pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small, it only holds the cmfb load gates at VDD
xpd_topg topg pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ holds the top sources off; at VSS the sense pairs would carry current into cmfb
xpd_topp topp pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small, topp would float between the off top source and cascode
xpd_topn topn pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ matched to xpd_topp
xpd_nref nref PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ small, the node would float between two off devices
.ends
