dac_logic skew between each dac drive and its complement
vdd vdd 0 {vdd}
vrefp vrefp 0 2.15
vrefn vrefn 0 1.15

* phase 2 as clock_gen gives it, rising at 110 ns + k*200 ns
vp2 p2s 0 pulse(0 {vdd} 110n 0.5n 0.5n 97.5n 200n)
rp2 p2s p2 100

* the comparator's decision, set 5 ns into each phase 1 and held through
* phase 2: d high in the first and third phase 2, low in the others
vd ds 0 pulse(0 {vdd} 15n 1n 1n 199n 400n)
rd ds d 1k
vdb dbs 0 pulse({vdd} 0 15n 1n 1n 199n 400n)
rdb dbs db 1k

xdut vdd 0 p2 d db dp dpb dn dnb dac_logic

* the dac switches' gates, each channel held at the reference that it
* passes: xd1p and xd1n of int1 (16/0.6 and 32/0.5 um) and of int2 (2/0.6
* and 4/0.5 um) on dp and dpb, xd2p and xd2n of both on dn and dnb
xl1p vrefp dp vrefp 0 sg13_hv_nmos w=16u l=0.6u ng=1
xl1n vrefn dp vrefn 0 sg13_hv_nmos w=16u l=0.6u ng=1
xl2p vrefp dp vrefp 0 sg13_hv_nmos w=2u l=0.6u ng=1
xl2n vrefn dp vrefn 0 sg13_hv_nmos w=2u l=0.6u ng=1
xl3p vrefp dpb vrefp vdd sg13_hv_pmos w=32u l=0.5u ng=1
xl3n vrefn dpb vrefn vdd sg13_hv_pmos w=32u l=0.5u ng=1
xl4p vrefp dpb vrefp vdd sg13_hv_pmos w=4u l=0.5u ng=1
xl4n vrefn dpb vrefn vdd sg13_hv_pmos w=4u l=0.5u ng=1
xl5p vrefn dn vrefn 0 sg13_hv_nmos w=16u l=0.6u ng=1
xl5n vrefp dn vrefp 0 sg13_hv_nmos w=16u l=0.6u ng=1
xl6p vrefn dn vrefn 0 sg13_hv_nmos w=2u l=0.6u ng=1
xl6n vrefp dn vrefp 0 sg13_hv_nmos w=2u l=0.6u ng=1
xl7p vrefn dnb vrefn vdd sg13_hv_pmos w=32u l=0.5u ng=1
xl7n vrefp dnb vrefp vdd sg13_hv_pmos w=32u l=0.5u ng=1
xl8p vrefn dnb vrefn vdd sg13_hv_pmos w=4u l=0.5u ng=1
xl8n vrefp dnb vrefp vdd sg13_hv_pmos w=4u l=0.5u ng=1

.control
save v(vdd) v(p2) v(d) v(db) v(dp) v(dpb) v(dn) v(dnb) i(vdd)
tran 0.01n 820n
let vsup = mean(v(vdd))
let half = vsup/2

* third phase 2 for dp, fourth for dn
meas tran dp_on when v(dp)=$&half rise=2
meas tran dpb_on when v(dpb)=$&half fall=2
meas tran dp_off when v(dp)=$&half fall=2
meas tran dpb_off when v(dpb)=$&half rise=2
meas tran dn_on when v(dn)=$&half rise=2
meas tran dnb_on when v(dnb)=$&half fall=2
meas tran dn_off when v(dn)=$&half fall=2
meas tran dnb_off when v(dnb)=$&half rise=2
meas tran p2_on3 when v(p2)=$&half rise=3
meas tran p2_off3 when v(p2)=$&half fall=3
meas tran p2_on4 when v(p2)=$&half rise=4
meas tran p2_off4 when v(p2)=$&half fall=4

* compose would read a negative value as a subtraction, so take the worst one by one
let skew = abs(dp_on - dpb_on)
let skew_dp_off = abs(dp_off - dpb_off)
let skew_dn_on = abs(dn_on - dnb_on)
let skew_dn_off = abs(dn_off - dnb_off)
foreach edge skew_dp_off skew_dn_on skew_dn_off
  if $edge > skew
    let skew = $edge
  end
end
let skew_ns = skew*1e9
echo "skew_ns = $&skew_ns"

* from phase 2 to the later of each pair
let delay_on = max(max(dp_on, dpb_on) - p2_on3, max(dn_on, dnb_on) - p2_on4)
let delay_off = max(max(dp_off, dpb_off) - p2_off3, max(dn_off, dnb_off) - p2_off4)
let delay_on_ns = delay_on*1e9
let delay_off_ns = delay_off*1e9
echo "delay_on_ns = $&delay_on_ns"
echo "delay_off_ns = $&delay_off_ns"

* two whole cycles, one dp pulse and one dn pulse
meas tran iavg avg i(vdd) from=410n to=810n
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
