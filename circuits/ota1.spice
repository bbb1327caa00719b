.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IREF TRIMP TRIMN PD

* bias reference and pmos mirrors
xb1 IREF IREF VDD VDD sg13_hv_pmos w=10u l=1u ng=1 $ 10 uA unit, wide for a low tail saturation voltage
xb2 nbias IREF VDD VDD sg13_hv_pmos w=10u l=1u ng=1 $ unit to the sink reference
xb3 nbc IREF VDD VDD sg13_hv_pmos w=10u l=1u ng=1 $ unit to the nmos cascode bias
xb4 csb IREF VDD VDD sg13_hv_pmos w=7.5u l=1u ng=1 $ 7.5 uA to the cmfb tail bias

* wide-swing nmos mirror reference
xb5 nbias nbc nref VSS sg13_hv_nmos w=3u l=0.6u ng=1 $ same density as the output cascodes
xb6 nref nbias VSS VSS sg13_hv_nmos w=3.3u l=2u ng=1 $ one 29th of a sink
xb7 nbc nbc VSS VSS sg13_hv_nmos w=1u l=3u ng=1 $ weak diode, sets the sink drain near 0.5 V

* pmos cascode bias
xb8 pbc pbc VDD VDD sg13_hv_pmos w=1u l=1.2u ng=1 $ weak diode, keeps the top sources saturated
xb9 pbc nbias VSS VSS sg13_hv_nmos w=3.3u l=2u ng=1 $ 10 uA from the sink reference

* input pair and tail
xm0 tail IREF VDD VDD sg13_hv_pmos w=250u l=1u ng=25 $ 250 uA tail, 25 units, sets the settling time constant at slow
xm1 TRIMN INP tail tail sg13_hv_pmos w=300u l=0.6u ng=30 $ flicker area against input capacitance
xm2 TRIMP INN tail tail sg13_hv_pmos w=300u l=0.6u ng=30 $ flicker area against input capacitance

* folded sinks and cascodes
xm3 TRIMP nbias VSS VSS sg13_hv_nmos w=95u l=2u ng=10 $ 290 uA, 1.15 times the tail, long and low gm for noise
xm4 TRIMN nbias VSS VSS sg13_hv_nmos w=95u l=2u ng=10 $ 290 uA, 1.15 times the tail, long and low gm for noise
xm5 OUTP nbc TRIMP VSS sg13_hv_nmos w=80u l=1u ng=8 $ 1 um for output resistance, gm sets the folding pole
xm6 OUTN nbc TRIMN VSS sg13_hv_nmos w=80u l=1u ng=8 $ 1 um for output resistance, gm sets the folding pole

* top sources driven by the cmfb
xm7 topp topg VDD VDD sg13_hv_pmos w=66u l=1u ng=11 $ 160 uA
xm8 topn topg VDD VDD sg13_hv_pmos w=66u l=1u ng=11 $ 160 uA
xm9 OUTP pbc topp VDD sg13_hv_pmos w=55u l=0.5u ng=11 $ top cascode
xm10 OUTN pbc topn VDD sg13_hv_pmos w=55u l=0.5u ng=11 $ top cascode

* cmfb sense pairs with split tails
xc1 cml OUTP s1a VSS sg13_hv_nmos w=40u l=1u ng=4 $ senses outp, weak inversion for headroom
xc2 cmfb VCM s1b VSS sg13_hv_nmos w=40u l=1u ng=4 $ reference side
xc3 cml OUTN s2a VSS sg13_hv_nmos w=40u l=1u ng=4 $ senses outn
xc4 cmfb VCM s2b VSS sg13_hv_nmos w=40u l=1u ng=4 $ reference side
xr1 s1a s1b VSS rppd w=0.5u l=180u $ 94 kohm keeps the pair linear past 0.5 V
xr2 s2a s2b VSS rppd w=0.5u l=180u $ 94 kohm keeps the pair linear past 0.5 V
xc5 s1a csb VSS VSS sg13_hv_nmos w=80u l=2u ng=8 $ 7.5 uA, saturates near 0.1 V, long for matching
xc6 s1b csb VSS VSS sg13_hv_nmos w=80u l=2u ng=8 $ 7.5 uA, saturates near 0.1 V, long for matching
xc7 s2a csb VSS VSS sg13_hv_nmos w=80u l=2u ng=8 $ 7.5 uA, saturates near 0.1 V, long for matching
xc8 s2b csb VSS VSS sg13_hv_nmos w=80u l=2u ng=8 $ 7.5 uA, saturates near 0.1 V, long for matching
xc9 csb csb VSS VSS sg13_hv_nmos w=80u l=2u ng=8 $ diode for the cmfb tails

* cmfb load mirror, high gain at the top source gates
xc10 cml cml VDD VDD sg13_hv_pmos w=20u l=2u ng=2 $ 15 uA diode, long for matching
xc11 cmfb cml VDD VDD sg13_hv_pmos w=20u l=2u ng=2 $ 15 uA load, long for matching

* gate feed, also the loop-gain break point of the cmfb loop
xrg cmfb topg VSS rppd w=2u l=8u $ 1 kohm, pole far above the cmfb crossover

* cmfb compensation, miller from each output with nulling resistor
xcc1 OUTP ccp cap_cmim w=18u l=18u $ 0.5 pF
xcc2 OUTN ccn cap_cmim w=18u l=18u $ 0.5 pF
xrz1 ccp cmfb VSS rppd w=1u l=12u $ 3 kohm, zero near the output pole
xrz2 ccn cmfb VSS rppd w=1u l=12u $ 3 kohm, zero near the output pole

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
