.subckt dac_logic VDD VSS P2 D DB DP DPB DN DNB
* dp = p2 and d, dn = p2 and db; d holds through phase 2 because the
* comparator decides at the rise of p1 and its sr latch keeps the result

* nand of p2 and d, then an inverter: gp = p2 and d
xapa gpn P2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xapb gpn D VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xana gpn P2 apm VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series pair, twice the unit width
xanb apm D VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series pair, twice the unit width
xgpp gp gpn VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ drives a predriver and a pass gate
xgpn gp gpn VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ drives a predriver and a pass gate

* nand of p2 and db, then an inverter: gn = p2 and db
xbpa gnn P2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xbpb gnn DB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xbna gnn P2 bnm VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series pair, twice the unit width
xbnb bnm DB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series pair, twice the unit width
xgnp gn gnn VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ drives a predriver and a pass gate
xgnn gn gnn VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ drives a predriver and a pass gate

* dp and dpb: an inverter on one side and an always-on pass gate on the other
* give both drivers the same delay, so the switch gates cross together
xpip dpi gp VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ predriver, a quarter of the driver
xpin dpi gp VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ predriver, a quarter of the driver
xptn dpt VDD gp VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ always on, matches the predriver delay
xptp dpt VSS gp VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ always on, matches the predriver delay
xpdp DP dpi VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ four switch gates, about 0.1 pf, in 1 ns
xpdn DP dpi VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ four switch gates, about 0.1 pf, in 1 ns
xpcp DPB dpt VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ matched to the true driver
xpcn DPB dpt VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ matched to the true driver

* dn and dnb, the same
xnip dni gn VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ predriver, a quarter of the driver
xnin dni gn VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ predriver, a quarter of the driver
xntn dnt VDD gn VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ always on, matches the predriver delay
xntp dnt VSS gn VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ always on, matches the predriver delay
xndp DN dni VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ four switch gates, about 0.1 pf, in 1 ns
xndn DN dni VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ four switch gates, about 0.1 pf, in 1 ns
xncp DNB dnt VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ matched to the true driver
xncn DNB dnt VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ matched to the true driver
.ends
