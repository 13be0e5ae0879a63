* Skewed pseudo-differential five-stage ring, ten phases

.subckt ring vctrl band0 band1 band2 band3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd vss
* Rail nodes in time order: n0=a0 n1=b1 n2=a2 n3=b3 n4=a4 n5=b0 n6=a1 n7=b2 n8=a3 n9=b4.
* Node n(j) is driven by a stage whose NMOS gate is n(j+4), the previous node of its own rail, and
* whose PMOS gate is n(j+3), mod 10, the other rail's node that carries the same edge one phase earlier.
* The skew holds the rails in a second stable state (rail A high, rail B low); ring_start breaks it.

* band line drivers
Nbandbn0 bandb0 band0 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: holds the NMOS load line against 10 nodes' gate charge
Nbandbp0 bandb0 band0 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nbandtn0 bandt0 bandb0 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: holds the PMOS load line likewise
Nbandtp0 bandt0 bandb0 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Cw_bandb0 bandb0 vss {cwire*cscale}
Cw_bandt0 bandt0 vss {cwire*cscale}
Nbandbn1 bandb1 band1 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: holds the NMOS load line against 10 nodes' gate charge
Nbandbp1 bandb1 band1 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nbandtn1 bandt1 bandb1 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: holds the PMOS load line likewise
Nbandtp1 bandt1 bandb1 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Cw_bandb1 bandb1 vss {cwire*cscale}
Cw_bandt1 bandt1 vss {cwire*cscale}
Nbandbn2 bandb2 band2 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: holds the NMOS load line against 10 nodes' gate charge
Nbandbp2 bandb2 band2 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nbandtn2 bandt2 bandb2 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: holds the PMOS load line likewise
Nbandtp2 bandt2 bandb2 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Cw_bandb2 bandb2 vss {cwire*cscale}
Cw_bandt2 bandt2 vss {cwire*cscale}
Nbandbn3 bandb3 band3 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: holds the NMOS load line against 10 nodes' gate charge
Nbandbp3 bandb3 band3 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nbandtn3 bandt3 bandb3 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: holds the PMOS load line likewise
Nbandtp3 bandt3 bandb3 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Cw_bandb3 bandb3 vss {cwire*cscale}
Cw_bandt3 bandt3 vss {cwire*cscale}

* stage into n0 (a0)
Nstagen0 n0 n4 foot0 vss nmos_rvt l=40n nfin=12 $ 12 fins: pull-down that sets band 0 at ss, 2x minimum for spacing; l=40n for flicker
Nstagep0 n0 n3 vdd vdd pmos_rvt l=40n nfin=12 $ 12 fins: the whole pull-up skewed, gate one phase early (design review R16); as the NMOS for even edges
Nfootv0 foot0 vctrl vss vss nmos_slvt l=40n nfin=3 $ 3 fins: slvt tuning share, turns on low in the window; l=40n for flicker
Nfootw0 foot0 vctrl vss vss nmos_lvt l=40n nfin=2 $ 2 fins: lvt tuning share, turns on late: local Kvco under 4.5 GHz/V and reach at the window top
Nfoota0 foot0 vdd vss vss nmos_rvt l=40n nfin=4 $ 4 fins: always on: sets the band floor (light starving), keeps the pull-down at vctrl = 0 V
Cw_foot0 foot0 vss {cwire*cscale}

* stage into n1 (b1)
Nstagen1 n1 n5 foot1 vss nmos_rvt l=40n nfin=12 $ 12 fins: pull-down that sets band 0 at ss, 2x minimum for spacing; l=40n for flicker
Nstagep1 n1 n4 vdd vdd pmos_rvt l=40n nfin=12 $ 12 fins: the whole pull-up skewed, gate one phase early (design review R16); as the NMOS for even edges
Nfootv1 foot1 vctrl vss vss nmos_slvt l=40n nfin=3 $ 3 fins: slvt tuning share, turns on low in the window; l=40n for flicker
Nfootw1 foot1 vctrl vss vss nmos_lvt l=40n nfin=2 $ 2 fins: lvt tuning share, turns on late: local Kvco under 4.5 GHz/V and reach at the window top
Nfoota1 foot1 vdd vss vss nmos_rvt l=40n nfin=4 $ 4 fins: always on: sets the band floor (light starving), keeps the pull-down at vctrl = 0 V
Cw_foot1 foot1 vss {cwire*cscale}

* stage into n2 (a2)
Nstagen2 n2 n6 foot2 vss nmos_rvt l=40n nfin=12 $ 12 fins: pull-down that sets band 0 at ss, 2x minimum for spacing; l=40n for flicker
Nstagep2 n2 n5 vdd vdd pmos_rvt l=40n nfin=12 $ 12 fins: the whole pull-up skewed, gate one phase early (design review R16); as the NMOS for even edges
Nfootv2 foot2 vctrl vss vss nmos_slvt l=40n nfin=3 $ 3 fins: slvt tuning share, turns on low in the window; l=40n for flicker
Nfootw2 foot2 vctrl vss vss nmos_lvt l=40n nfin=2 $ 2 fins: lvt tuning share, turns on late: local Kvco under 4.5 GHz/V and reach at the window top
Nfoota2 foot2 vdd vss vss nmos_rvt l=40n nfin=4 $ 4 fins: always on: sets the band floor (light starving), keeps the pull-down at vctrl = 0 V
Cw_foot2 foot2 vss {cwire*cscale}

* stage into n3 (b3)
Nstagen3 n3 n7 foot3 vss nmos_rvt l=40n nfin=12 $ 12 fins: pull-down that sets band 0 at ss, 2x minimum for spacing; l=40n for flicker
Nstagep3 n3 n6 vdd vdd pmos_rvt l=40n nfin=12 $ 12 fins: the whole pull-up skewed, gate one phase early (design review R16); as the NMOS for even edges
Nfootv3 foot3 vctrl vss vss nmos_slvt l=40n nfin=3 $ 3 fins: slvt tuning share, turns on low in the window; l=40n for flicker
Nfootw3 foot3 vctrl vss vss nmos_lvt l=40n nfin=2 $ 2 fins: lvt tuning share, turns on late: local Kvco under 4.5 GHz/V and reach at the window top
Nfoota3 foot3 vdd vss vss nmos_rvt l=40n nfin=4 $ 4 fins: always on: sets the band floor (light starving), keeps the pull-down at vctrl = 0 V
Cw_foot3 foot3 vss {cwire*cscale}

* stage into n4 (a4)
Nstagen4 n4 n8 foot4 vss nmos_rvt l=40n nfin=12 $ 12 fins: pull-down that sets band 0 at ss, 2x minimum for spacing; l=40n for flicker
Nstagep4 n4 n7 vdd vdd pmos_rvt l=40n nfin=12 $ 12 fins: the whole pull-up skewed, gate one phase early (design review R16); as the NMOS for even edges
Nfootv4 foot4 vctrl vss vss nmos_slvt l=40n nfin=3 $ 3 fins: slvt tuning share, turns on low in the window; l=40n for flicker
Nfootw4 foot4 vctrl vss vss nmos_lvt l=40n nfin=2 $ 2 fins: lvt tuning share, turns on late: local Kvco under 4.5 GHz/V and reach at the window top
Nfoota4 foot4 vdd vss vss nmos_rvt l=40n nfin=4 $ 4 fins: always on: sets the band floor (light starving), keeps the pull-down at vctrl = 0 V
Cw_foot4 foot4 vss {cwire*cscale}

* stage into n5 (b0)
Nstagen5 n5 n9 foot5 vss nmos_rvt l=40n nfin=12 $ 12 fins: pull-down that sets band 0 at ss, 2x minimum for spacing; l=40n for flicker
Nstagep5 n5 n8 vdd vdd pmos_rvt l=40n nfin=12 $ 12 fins: the whole pull-up skewed, gate one phase early (design review R16); as the NMOS for even edges
Nfootv5 foot5 vctrl vss vss nmos_slvt l=40n nfin=3 $ 3 fins: slvt tuning share, turns on low in the window; l=40n for flicker
Nfootw5 foot5 vctrl vss vss nmos_lvt l=40n nfin=2 $ 2 fins: lvt tuning share, turns on late: local Kvco under 4.5 GHz/V and reach at the window top
Nfoota5 foot5 vdd vss vss nmos_rvt l=40n nfin=4 $ 4 fins: always on: sets the band floor (light starving), keeps the pull-down at vctrl = 0 V
Cw_foot5 foot5 vss {cwire*cscale}

* stage into n6 (a1)
Nstagen6 n6 n0 foot6 vss nmos_rvt l=40n nfin=12 $ 12 fins: pull-down that sets band 0 at ss, 2x minimum for spacing; l=40n for flicker
Nstagep6 n6 n9 vdd vdd pmos_rvt l=40n nfin=12 $ 12 fins: the whole pull-up skewed, gate one phase early (design review R16); as the NMOS for even edges
Nfootv6 foot6 vctrl vss vss nmos_slvt l=40n nfin=3 $ 3 fins: slvt tuning share, turns on low in the window; l=40n for flicker
Nfootw6 foot6 vctrl vss vss nmos_lvt l=40n nfin=2 $ 2 fins: lvt tuning share, turns on late: local Kvco under 4.5 GHz/V and reach at the window top
Nfoota6 foot6 vdd vss vss nmos_rvt l=40n nfin=4 $ 4 fins: always on: sets the band floor (light starving), keeps the pull-down at vctrl = 0 V
Cw_foot6 foot6 vss {cwire*cscale}

* stage into n7 (b2)
Nstagen7 n7 n1 foot7 vss nmos_rvt l=40n nfin=12 $ 12 fins: pull-down that sets band 0 at ss, 2x minimum for spacing; l=40n for flicker
Nstagep7 n7 n0 vdd vdd pmos_rvt l=40n nfin=12 $ 12 fins: the whole pull-up skewed, gate one phase early (design review R16); as the NMOS for even edges
Nfootv7 foot7 vctrl vss vss nmos_slvt l=40n nfin=3 $ 3 fins: slvt tuning share, turns on low in the window; l=40n for flicker
Nfootw7 foot7 vctrl vss vss nmos_lvt l=40n nfin=2 $ 2 fins: lvt tuning share, turns on late: local Kvco under 4.5 GHz/V and reach at the window top
Nfoota7 foot7 vdd vss vss nmos_rvt l=40n nfin=4 $ 4 fins: always on: sets the band floor (light starving), keeps the pull-down at vctrl = 0 V
Cw_foot7 foot7 vss {cwire*cscale}

* stage into n8 (a3)
Nstagen8 n8 n2 foot8 vss nmos_rvt l=40n nfin=12 $ 12 fins: pull-down that sets band 0 at ss, 2x minimum for spacing; l=40n for flicker
Nstagep8 n8 n1 vdd vdd pmos_rvt l=40n nfin=12 $ 12 fins: the whole pull-up skewed, gate one phase early (design review R16); as the NMOS for even edges
Nfootv8 foot8 vctrl vss vss nmos_slvt l=40n nfin=3 $ 3 fins: slvt tuning share, turns on low in the window; l=40n for flicker
Nfootw8 foot8 vctrl vss vss nmos_lvt l=40n nfin=2 $ 2 fins: lvt tuning share, turns on late: local Kvco under 4.5 GHz/V and reach at the window top
Nfoota8 foot8 vdd vss vss nmos_rvt l=40n nfin=4 $ 4 fins: always on: sets the band floor (light starving), keeps the pull-down at vctrl = 0 V
Cw_foot8 foot8 vss {cwire*cscale}

* stage into n9 (b4)
Nstagen9 n9 n3 foot9 vss nmos_rvt l=40n nfin=12 $ 12 fins: pull-down that sets band 0 at ss, 2x minimum for spacing; l=40n for flicker
Nstagep9 n9 n2 vdd vdd pmos_rvt l=40n nfin=12 $ 12 fins: the whole pull-up skewed, gate one phase early (design review R16); as the NMOS for even edges
Nfootv9 foot9 vctrl vss vss nmos_slvt l=40n nfin=3 $ 3 fins: slvt tuning share, turns on low in the window; l=40n for flicker
Nfootw9 foot9 vctrl vss vss nmos_lvt l=40n nfin=2 $ 2 fins: lvt tuning share, turns on late: local Kvco under 4.5 GHz/V and reach at the window top
Nfoota9 foot9 vdd vss vss nmos_rvt l=40n nfin=4 $ 4 fins: always on: sets the band floor (light starving), keeps the pull-down at vctrl = 0 V
Cw_foot9 foot9 vss {cwire*cscale}

* rail latches, n(j) against n(j+5)
Nlatchn0 n0 n5 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: a third of the stage, holds the rails in antiphase; 2x minimum for spacing
Nlatchp0 n0 n5 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nlatchn1 n1 n6 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: a third of the stage, holds the rails in antiphase; 2x minimum for spacing
Nlatchp1 n1 n6 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nlatchn2 n2 n7 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: a third of the stage, holds the rails in antiphase; 2x minimum for spacing
Nlatchp2 n2 n7 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nlatchn3 n3 n8 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: a third of the stage, holds the rails in antiphase; 2x minimum for spacing
Nlatchp3 n3 n8 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nlatchn4 n4 n9 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: a third of the stage, holds the rails in antiphase; 2x minimum for spacing
Nlatchp4 n4 n9 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nlatchn5 n5 n0 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: a third of the stage, holds the rails in antiphase; 2x minimum for spacing
Nlatchp5 n5 n0 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nlatchn6 n6 n1 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: a third of the stage, holds the rails in antiphase; 2x minimum for spacing
Nlatchp6 n6 n1 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nlatchn7 n7 n2 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: a third of the stage, holds the rails in antiphase; 2x minimum for spacing
Nlatchp7 n7 n2 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nlatchn8 n8 n3 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: a third of the stage, holds the rails in antiphase; 2x minimum for spacing
Nlatchp8 n8 n3 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS
Nlatchn9 n9 n4 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: a third of the stage, holds the rails in antiphase; 2x minimum for spacing
Nlatchp9 n9 n4 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as its NMOS

* start switches: ring_start high pulls n1..n5 low
* n6 then follows low through its own stage and the latches hold n7..n0 high: a running-wave snapshot.
Nstart1 n1 ring_start vss vss nmos_rvt l=20n nfin=12 $ 12 fins: outpulls the whole stage pull-up and a latch PMOS, held node under vdd/2 at every corner
Nstart2 n2 ring_start vss vss nmos_rvt l=20n nfin=12 $ 12 fins: outpulls the whole stage pull-up and a latch PMOS, held node under vdd/2 at every corner
Nstart3 n3 ring_start vss vss nmos_rvt l=20n nfin=12 $ 12 fins: outpulls the whole stage pull-up and a latch PMOS, held node under vdd/2 at every corner
Nstart4 n4 ring_start vss vss nmos_rvt l=20n nfin=12 $ 12 fins: outpulls the whole stage pull-up and a latch PMOS, held node under vdd/2 at every corner
Nstart5 n5 ring_start vss vss nmos_rvt l=20n nfin=12 $ 12 fins: outpulls the whole stage pull-up and a latch PMOS, held node under vdd/2 at every corner
* matching off switches, equal load on every node
Nstartoff6 n6 vss vss vss nmos_rvt l=20n nfin=12 $ 12 fins: same drain load as Nstart1
Nstartoff7 n7 vss vss vss nmos_rvt l=20n nfin=12 $ 12 fins: same drain load as Nstart1
Nstartoff8 n8 vss vss vss nmos_rvt l=20n nfin=12 $ 12 fins: same drain load as Nstart1
Nstartoff9 n9 vss vss vss nmos_rvt l=20n nfin=12 $ 12 fins: same drain load as Nstart1
Nstartoff0 n0 vss vss vss nmos_rvt l=20n nfin=12 $ 12 fins: same drain load as Nstart1
Cw_ring_start ring_start vss {cwire*cscale}

* switched gate loads, bit i adds 2^i units
* A unit is a 2-fin long-gate NMOS and PMOS gate on the node. Each channel forms only when its line
* (source and drain) sits at the band-on level, so an off unit leaves only overlap and fringe, which do
* not grow with the gate length; the length sets the on/off ratio that the bank span needs.
* 2 fins at l=140n: steps of 8 to 13 % at code 0 and about 4 % at code 15; band 0 top to band 15 bottom
* spans 2.8:1 at ss, 125 C, which covers the ff/ss speed ratio of 1.6 to 2.0.
Nloadn0_0 bandb0 n0 bandb0 vss nmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadp0_0 bandt0 n0 bandt0 vdd pmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadn0_1 bandb1 n0 bandb1 vss nmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadp0_1 bandt1 n0 bandt1 vdd pmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadn0_2 bandb2 n0 bandb2 vss nmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadp0_2 bandt2 n0 bandt2 vdd pmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadn0_3 bandb3 n0 bandb3 vss nmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadp0_3 bandt3 n0 bandt3 vdd pmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadn1_0 bandb0 n1 bandb0 vss nmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadp1_0 bandt0 n1 bandt0 vdd pmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadn1_1 bandb1 n1 bandb1 vss nmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadp1_1 bandt1 n1 bandt1 vdd pmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadn1_2 bandb2 n1 bandb2 vss nmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadp1_2 bandt2 n1 bandt2 vdd pmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadn1_3 bandb3 n1 bandb3 vss nmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadp1_3 bandt3 n1 bandt3 vdd pmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadn2_0 bandb0 n2 bandb0 vss nmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadp2_0 bandt0 n2 bandt0 vdd pmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadn2_1 bandb1 n2 bandb1 vss nmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadp2_1 bandt1 n2 bandt1 vdd pmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadn2_2 bandb2 n2 bandb2 vss nmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadp2_2 bandt2 n2 bandt2 vdd pmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadn2_3 bandb3 n2 bandb3 vss nmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadp2_3 bandt3 n2 bandt3 vdd pmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadn3_0 bandb0 n3 bandb0 vss nmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadp3_0 bandt0 n3 bandt0 vdd pmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadn3_1 bandb1 n3 bandb1 vss nmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadp3_1 bandt1 n3 bandt1 vdd pmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadn3_2 bandb2 n3 bandb2 vss nmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadp3_2 bandt2 n3 bandt2 vdd pmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadn3_3 bandb3 n3 bandb3 vss nmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadp3_3 bandt3 n3 bandt3 vdd pmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadn4_0 bandb0 n4 bandb0 vss nmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadp4_0 bandt0 n4 bandt0 vdd pmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadn4_1 bandb1 n4 bandb1 vss nmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadp4_1 bandt1 n4 bandt1 vdd pmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadn4_2 bandb2 n4 bandb2 vss nmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadp4_2 bandt2 n4 bandt2 vdd pmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadn4_3 bandb3 n4 bandb3 vss nmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadp4_3 bandt3 n4 bandt3 vdd pmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadn5_0 bandb0 n5 bandb0 vss nmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadp5_0 bandt0 n5 bandt0 vdd pmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadn5_1 bandb1 n5 bandb1 vss nmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadp5_1 bandt1 n5 bandt1 vdd pmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadn5_2 bandb2 n5 bandb2 vss nmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadp5_2 bandt2 n5 bandt2 vdd pmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadn5_3 bandb3 n5 bandb3 vss nmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadp5_3 bandt3 n5 bandt3 vdd pmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadn6_0 bandb0 n6 bandb0 vss nmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadp6_0 bandt0 n6 bandt0 vdd pmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadn6_1 bandb1 n6 bandb1 vss nmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadp6_1 bandt1 n6 bandt1 vdd pmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadn6_2 bandb2 n6 bandb2 vss nmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadp6_2 bandt2 n6 bandt2 vdd pmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadn6_3 bandb3 n6 bandb3 vss nmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadp6_3 bandt3 n6 bandt3 vdd pmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadn7_0 bandb0 n7 bandb0 vss nmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadp7_0 bandt0 n7 bandt0 vdd pmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadn7_1 bandb1 n7 bandb1 vss nmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadp7_1 bandt1 n7 bandt1 vdd pmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadn7_2 bandb2 n7 bandb2 vss nmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadp7_2 bandt2 n7 bandt2 vdd pmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadn7_3 bandb3 n7 bandb3 vss nmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadp7_3 bandt3 n7 bandt3 vdd pmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadn8_0 bandb0 n8 bandb0 vss nmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadp8_0 bandt0 n8 bandt0 vdd pmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadn8_1 bandb1 n8 bandb1 vss nmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadp8_1 bandt1 n8 bandt1 vdd pmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadn8_2 bandb2 n8 bandb2 vss nmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadp8_2 bandt2 n8 bandt2 vdd pmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadn8_3 bandb3 n8 bandb3 vss nmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadp8_3 bandt3 n8 bandt3 vdd pmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadn9_0 bandb0 n9 bandb0 vss nmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadp9_0 bandt0 n9 bandt0 vdd pmos_rvt l=140n nfin=2 $ 2 fins: 1 unit, bit 0
Nloadn9_1 bandb1 n9 bandb1 vss nmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadp9_1 bandt1 n9 bandt1 vdd pmos_rvt l=140n nfin=4 $ 4 fins: 2 units, bit 1
Nloadn9_2 bandb2 n9 bandb2 vss nmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadp9_2 bandt2 n9 bandt2 vdd pmos_rvt l=140n nfin=8 $ 8 fins: 4 units, bit 2
Nloadn9_3 bandb3 n9 bandb3 vss nmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3
Nloadp9_3 bandt3 n9 bandt3 vdd pmos_rvt l=140n nfin=16 $ 16 fins: 8 units, bit 3

* wire loads
Cw_n0 n0 vss {cwire*cscale}
Cw_n1 n1 vss {cwire*cscale}
Cw_n2 n2 vss {cwire*cscale}
Cw_n3 n3 vss {cwire*cscale}
Cw_n4 n4 vss {cwire*cscale}
Cw_n5 n5 vss {cwire*cscale}
Cw_n6 n6 vss {cwire*cscale}
Cw_n7 n7 vss {cwire*cscale}
Cw_n8 n8 vss {cwire*cscale}
Cw_n9 n9 vss {cwire*cscale}
.ends ring
