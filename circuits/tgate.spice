.subckt tgate A B EN ENB VDD VSS wn=2u wp=4u lenn=0.6u lenp=0.5u
xn A EN B VSS sg13_hv_nmos w={wn} l={lenn} ng=1 $ gate swings the full supply
xp A ENB B VDD sg13_hv_pmos w={wp} l={lenp} ng=1 $ twice the nmos width for its lower mobility
.ends
