.subckt comparator VDD VSS INP INN CLK Q QB
* strongarm
xtail tail CLK VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ enough current to resolve 1 mV in a few ns
xinp dm INP tail VSS sg13_hv_nmos w=3u l=0.6u ng=2 $ small pair keeps kickback into ota2 low
xinn dp INN tail VSS sg13_hv_nmos w=3u l=0.6u ng=2 $ matched to xinp
xnm om op dm VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ latch gain
xnp op om dp VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ matched to xnm
xpm om op VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ latch pull-up
xpp op om VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ matched to xpm

* precharge in reset
xrom om CLK VDD VDD sg13_hv_pmos w=0.6u l=0.5u ng=1 $ small, only precharges
xrop op CLK VDD VDD sg13_hv_pmos w=0.6u l=0.5u ng=1 $ small, only precharges
xrdm dm CLK VDD VDD sg13_hv_pmos w=0.6u l=0.5u ng=1 $ clears the pair drains
xrdp dp CLK VDD VDD sg13_hv_pmos w=0.6u l=0.5u ng=1 $ clears the pair drains

* two inverters each side give om and op equal loads whatever the latch holds
xim1p om1 om VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ light load on the strongarm
xim1n om1 om VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ light load on the strongarm
xip1p op1 op VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ matched to xim1p
xip1n op1 op VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ matched to xim1n
xim2p om2 om1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ drives the latch
xim2n om2 om1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ drives the latch
xip2p op2 op1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ matched to xim2p
xip2n op2 op1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ matched to xim2n

* nand sr latch, om low sets q
xqp1 Q om2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ pull-up of q
xqp2 Q QB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ pull-up of q
xqn1 Q om2 qs VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series pair, twice the unit width
xqn2 qs QB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series pair
xbp1 QB op2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ pull-up of qb
xbp2 QB Q VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ pull-up of qb
xbn1 QB op2 bs VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series pair
xbn2 bs Q VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series pair

.ends
