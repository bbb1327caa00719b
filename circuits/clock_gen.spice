.subckt clock_gen VDD VSS CLK CHOP PD P1 P1B P1E P1EB P2 P2B P2E P2EB CHS CHSB CHX CHXB
+ CHSO CHSOB CHXO CHXOB
* clock input, stopped by PD at this first gate with phase 2 held, where
* the comparator sits in reset. the clock's nmos is at the top of the
* stack: at the bottom, each fall of a running clock coupled the node
* between the two 0.2 V below VSS.
xpdp pdb PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xpdn pdb PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size
xiap ckb CLK VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small load on the clock pin
xiapd ckb pdb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ holds ckb high in power-down
xianc ckb CLK nand_mid VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series pair, twice the inverter's width
xian nand_mid pdb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series pair, twice the inverter's width
xibp ck ckb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xibn ck ckb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size

* non-overlap, each phase waits for the other to fall
xnor1pa nor1m ckb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ series pmos twice as wide
xnor1pb x1 P2 nor1m VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ series pmos twice as wide
xnor1na x1 ckb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ parallel nmos, logic size
xnor1nb x1 P2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ parallel nmos, logic size
xhold_nor1m nor1m pdb VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 $ both series pmos are off in power-down, where entering it lifted this node 0.14 V above VDD
xnor2pa nor2m ck VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ series pmos twice as wide
xnor2pb x2 P1 nor2m VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ series pmos twice as wide
xnor2na x2 ck VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ parallel nmos, logic size
xnor2nb x2 P1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ parallel nmos, logic size

* phase 1: late copy y1, early copy the and of x1 and y1
xa1p x1b x1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xa1n x1b x1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size
xd1ap z1 x1 VDD VDD sg13_hv_pmos w=0.6u l=3u ng=1 $ long channel delays the late copy
xd1an z1 x1 VSS VSS sg13_hv_nmos w=0.4u l=3u ng=1 $ long channel delays the late copy
xd1bp y1 z1 VDD VDD sg13_hv_pmos w=0.6u l=3u ng=1 $ long channel delays the late copy
xd1bn y1 z1 VSS VSS sg13_hv_nmos w=0.4u l=3u ng=1 $ long channel delays the late copy
xb1p y1b y1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xb1n y1b y1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size
xs1p s1 y1b VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ drives a predriver and a driver gate
xs1n s1 y1b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ drives a predriver and a driver gate
xe1pa e1m x1b VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 $ rises with s1
xe1pb s1e y1b e1m VDD sg13_hv_pmos w=4u l=0.5u ng=1 $ rises with s1
xe1na s1e x1b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ rises with s1
xe1nb s1e y1b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ rises with s1

* phase 2: late copy y2, early copy the and of x2 and y2
xa2p x2b x2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xa2n x2b x2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size
xd2ap z2 x2 VDD VDD sg13_hv_pmos w=0.6u l=3u ng=1 $ long channel delays the late copy
xd2an z2 x2 VSS VSS sg13_hv_nmos w=0.4u l=3u ng=1 $ long channel delays the late copy
xd2bp y2 z2 VDD VDD sg13_hv_pmos w=0.6u l=3u ng=1 $ long channel delays the late copy
xd2bn y2 z2 VSS VSS sg13_hv_nmos w=0.4u l=3u ng=1 $ long channel delays the late copy
xb2p y2b y2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xb2n y2b y2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size
xs2p s2 y2b VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ drives a predriver and a driver gate
xs2n s2 y2b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ drives a predriver and a driver gate
xe2pa e2m x2b VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 $ rises with s2
xe2pb s2e y2b e2m VDD sg13_hv_pmos w=4u l=0.5u ng=1 $ rises with s2
xe2na s2e x2b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ rises with s2
xe2nb s2e y2b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ rises with s2

* p1 and p1b
xp1ip p1n s1 VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ predriver, a quarter of the driver
xp1in p1n s1 VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ predriver, a quarter of the driver
xp1tn p1t VDD s1 VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ always on, matches the predriver delay
xp1tp p1t VSS s1 VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ always on, matches the predriver delay
xp1dp P1 p1n VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 $ 0.5 pf in under 1 ns
xp1dn P1 p1n VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ 0.5 pf in under 1 ns
xp1cp P1B p1t VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 $ matched to the true driver
xp1cn P1B p1t VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ matched to the true driver

* p1e and p1eb
xp1eip p1en s1e VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ predriver, a quarter of the driver
xp1ein p1en s1e VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ predriver, a quarter of the driver
xp1etn p1et VDD s1e VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ always on, matches the predriver delay
xp1etp p1et VSS s1e VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ always on, matches the predriver delay
xp1edp P1E p1en VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 $ 0.5 pf in under 1 ns
xp1edn P1E p1en VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ 0.5 pf in under 1 ns
xp1ecp P1EB p1et VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 $ matched to the true driver
xp1ecn P1EB p1et VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ matched to the true driver

* p2 and p2b
xp2ip p2n s2 VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ predriver, a quarter of the driver
xp2in p2n s2 VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ predriver, a quarter of the driver
xp2tn p2t VDD s2 VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ always on, matches the predriver delay
xp2tp p2t VSS s2 VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ always on, matches the predriver delay
xp2dp P2 p2n VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 $ 0.5 pf in under 1 ns
xp2dn P2 p2n VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ 0.5 pf in under 1 ns
xp2cp P2B p2t VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 $ matched to the true driver
xp2cn P2B p2t VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ matched to the true driver

* p2e and p2eb
xp2eip p2en s2e VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ predriver, a quarter of the driver
xp2ein p2en s2e VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ predriver, a quarter of the driver
xp2etn p2et VDD s2e VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ always on, matches the predriver delay
xp2etp p2et VSS s2e VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ always on, matches the predriver delay
xp2edp P2E p2en VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 $ 0.5 pf in under 1 ns
xp2edn P2E p2en VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ 0.5 pf in under 1 ns
xp2ecp P2EB p2et VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 $ matched to the true driver
xp2ecn P2EB p2et VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ matched to the true driver

* chopper clock from p2eb, where the load leaves the early lead alone
xcke1p cke P2EB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small load on p2eb
xcke1n cke P2EB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ small load on p2eb
xcke2p ckeb cke VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xcke2n ckeb cke VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size

* next state, chop and not chq
xdnpa dn CHOP VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ small load on the chop pin
xdnpb dn chqb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xdnna dn CHOP dnm VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series nmos twice as wide
xdnnb dnm chqb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ series nmos twice as wide

* chopper state, chq high for crossed. it changes and chop is sampled when
* p2e falls, after int1's summing nodes are cut off, so the reversal of the
* ota1 core outputs settles in the hold phase with no switch closing on
* them. a reset from chop would flip the chopper at any time, so there is
* none and the benches start chm and chq through .ic
xmtn chm cke dn VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size
xmtp chm ckeb dn VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xmip chmb chm VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xmin chmb chm VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size
xmkpa mkp chmb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ keeper, off while the master is open
xmkpb chm cke mkp VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ keeper, off while the master is open
xmkna chm ckeb mkn VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ keeper, off while the master is open
xmknb mkn chmb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ keeper, off while the master is open
xstn chq ckeb chmb VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size
xstp chq cke chmb VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xsip chqb chq VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xsin chqb chq VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size
xskpa skp chqb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ keeper, off while the slave is open
xskpb chq ckeb skp VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ keeper, off while the slave is open
xskna chq cke skn VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ keeper, off while the slave is open
xsknb skn chqb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ keeper, off while the slave is open

* break before make, each chopper state waits for the other to fall
xnorspa norsm chq VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ series pmos twice as wide
xnorspb xs CHX norsm VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ series pmos twice as wide
xnorsna xs chq VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ parallel nmos, logic size
xnorsnb xs CHX VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ parallel nmos, logic size
xnorxpa norxm chqb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ series pmos twice as wide
xnorxpb xx CHS norxm VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ series pmos twice as wide
xnorxna xx chqb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ parallel nmos, logic size
xnorxnb xx CHS VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ parallel nmos, logic size
xasp xsb xs VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xasn xsb xs VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size
xssp ss xsb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ drives a predriver and a driver gate
xssn ss xsb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ drives a predriver and a driver gate
xaxp xxb xx VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xaxn xxb xx VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size
xsxp sx xxb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ drives a predriver and a driver gate
xsxn sx xxb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ drives a predriver and a driver gate

* chs and chsb
xchsip chsn ss VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ wide pull-up, so the true phase falls with its complement
xchsin chsn ss VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ predriver, a third of the driver
xchstn chst VDD ss VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ always on, matches the predriver delay
xchstp chst VSS ss VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ always on, matches the predriver delay
xchsdp CHS chsn VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ nmos gates of the input chopper, 0.06 pf and wiring
xchsdn CHS chsn VSS VSS sg13_hv_nmos w=3u l=0.6u ng=2 $ nmos gates of the input chopper, 0.06 pf and wiring
* chsb and chxb reach no gate, because the input chopper is nmos alone and
* int1 only keeps the pins for the macro's clock lines, so their drivers
* are logic size
xchscp CHSB chst VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size
xchscn CHSB chst VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size

* chx and chxb
xchxip chxn sx VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ wide pull-up, so the true phase falls with its complement
xchxin chxn sx VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ predriver, a third of the driver
xchxtn chxt VDD sx VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ always on, matches the predriver delay
xchxtp chxt VSS sx VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ always on, matches the predriver delay
xchxdp CHX chxn VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ nmos gates of the input chopper, 0.06 pf and wiring
xchxdn CHX chxn VSS VSS sg13_hv_nmos w=3u l=0.6u ng=2 $ nmos gates of the input chopper, 0.06 pf and wiring
xchxcp CHXB chxt VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ logic size, as for chsb
xchxcn CHXB chxt VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ logic size, as for chsb

* output chopper phases, the input ones delayed by about 3 ns. the output
* switches inject charge that kicks v1 and the summing nodes, so the input
* switches must already have changed and closed, and none opens on a kicked
* summing node. the stages that open the output switches are twice as
* strong as those that close them: with equal stages the extracted wiring
* left 0.08 ns of break-before-make at tt.
xdso1p sod1 ss VDD VDD sg13_hv_pmos w=1.2u l=2u ng=1 $ opens the output switches, twice as strong
xdso1n sod1 ss VSS VSS sg13_hv_nmos w=0.4u l=2u ng=1 $ long channel delays the output copy
xdso2p sod2 sod1 VDD VDD sg13_hv_pmos w=0.6u l=2u ng=1 $ long channel delays the output copy
xdso2n sod2 sod1 VSS VSS sg13_hv_nmos w=0.8u l=2u ng=1 $ opens the output switches, twice as strong
xdso3p sod3 sod2 VDD VDD sg13_hv_pmos w=1.2u l=2u ng=1 $ opens the output switches, twice as strong
xdso3n sod3 sod2 VSS VSS sg13_hv_nmos w=0.4u l=2u ng=1 $ long channel delays the output copy
xdso4p so sod3 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ drives a predriver and a driver gate
xdso4n so sod3 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ drives a predriver and a driver gate
xdxo1p xod1 sx VDD VDD sg13_hv_pmos w=1.2u l=2u ng=1 $ opens the output switches, twice as strong
xdxo1n xod1 sx VSS VSS sg13_hv_nmos w=0.4u l=2u ng=1 $ long channel delays the output copy
xdxo2p xod2 xod1 VDD VDD sg13_hv_pmos w=0.6u l=2u ng=1 $ long channel delays the output copy
xdxo2n xod2 xod1 VSS VSS sg13_hv_nmos w=0.8u l=2u ng=1 $ opens the output switches, twice as strong
xdxo3p xod3 xod2 VDD VDD sg13_hv_pmos w=1.2u l=2u ng=1 $ opens the output switches, twice as strong
xdxo3n xod3 xod2 VSS VSS sg13_hv_nmos w=0.4u l=2u ng=1 $ long channel delays the output copy
xdxo4p xo xod3 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 $ drives a predriver and a driver gate
xdxo4n xo xod3 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ drives a predriver and a driver gate

* chso and chsob
xchsoip chson so VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ wide pull-up, as for chs
xchsoin chson so VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ predriver, a third of the driver
xchsotn chsot VDD so VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ always on, matches the predriver delay
xchsotp chsot VSS so VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ always on, matches the predriver delay
xchsodp CHSO chson VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ nmos gates of the output chopper, 0.2 pf
xchsodn CHSO chson VSS VSS sg13_hv_nmos w=3u l=0.6u ng=2 $ nmos gates of the output chopper, 0.2 pf
xchsocp CHSOB chsot VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 $ pmos gates of the output chopper, 0.3 pf
xchsocn CHSOB chsot VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ pmos gates of the output chopper, 0.3 pf

* chxo and chxob
xchxoip chxon xo VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ wide pull-up, as for chx
xchxoin chxon xo VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ predriver, a third of the driver
xchxotn chxot VDD xo VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ always on, matches the predriver delay
xchxotp chxot VSS xo VDD sg13_hv_pmos w=3u l=0.5u ng=1 $ always on, matches the predriver delay
xchxodp CHXO chxon VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ nmos gates of the output chopper, 0.2 pf
xchxodn CHXO chxon VSS VSS sg13_hv_nmos w=3u l=0.6u ng=2 $ nmos gates of the output chopper, 0.2 pf
xchxocp CHXOB chxot VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 $ pmos gates of the output chopper, 0.3 pf
xchxocn CHXOB chxot VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ pmos gates of the output chopper, 0.3 pf
.ends
