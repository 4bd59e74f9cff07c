* rx_cmp: StrongARM comparator with offset trim

.subckt rx_cmp inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* tail and input pair
Ntail s clk vss vss nmos_lvt l=20n nfin=48  $ twice the pair, holds s within 20 mV of vss
Nin_p xp inp s vss nmos_lvt l=20n nfin=24  $ nmos at the 0.35 V input level, 24 fins for offset and speed
Nin_n xn inn s vss nmos_lvt l=20n nfin=24  $ nmos at the 0.35 V input level, 24 fins for offset and speed

* regenerative latch
Nlat_np dp dn xp vss nmos_lvt l=20n nfin=8  $ regeneration gm against about 1 fF on dp
Nlat_nn dn dp xn vss nmos_lvt l=20n nfin=8  $ regeneration gm against about 1 fF on dn
Nlat_pp dp dn vdd vdd pmos_lvt l=20n nfin=8  $ restores the losing side to vdd
Nlat_pn dn dp vdd vdd pmos_lvt l=20n nfin=8  $ restores the losing side to vdd

* precharge while clk is low
Npre_xp xp clk vdd vdd pmos_lvt l=20n nfin=3  $ charges xp within the 62 ps precharge phase
Npre_xn xn clk vdd vdd pmos_lvt l=20n nfin=3  $ charges xn within the 62 ps precharge phase
Npre_dp dp clk vdd vdd pmos_lvt l=20n nfin=3  $ charges dp within the 62 ps precharge phase
Npre_dn dn clk vdd vdd pmos_lvt l=20n nfin=3  $ charges dn within the 62 ps precharge phase

* trim bias
Nbias_n vb vb vss vss nmos_lvt l=20n nfin=2  $ sets the 2.3 mV trim step
Nbias_p vb vb vdd vdd pmos_lvt l=20n nfin=2  $ reference current, about 11 uA

* Decouple vb with a capacitor, because a MOS capacitor (drain tied to
* source) leaves the model's internal nodes singular at the operating point.
Cbias vb vss {10f*cspread}

* trim sinks: a set bit moves its sink from xp to xn and raises the threshold.
* Every node of a sink carries the same 0.15 fF wire load, so the small
* switches are oversized to give every weight the same settling at s.
Nsnkp5 xp vb up5 vss nmos_lvt l=20n nfin=32  $ weight 32
Nswp5 up5 trim5_b s vss nmos_lvt l=20n nfin=32  $ settles up5 with s like the other weights
Noffp5 up5 trim5_b vdd vdd pmos_lvt l=20n nfin=1  $ parks up5 at vdd while off, static
Nsnkn5 xn vb un5 vss nmos_lvt l=20n nfin=32  $ weight 32
Nswn5 un5 trim5 s vss nmos_lvt l=20n nfin=32  $ settles un5 with s like the other weights
Noffn5 un5 trim5 vdd vdd pmos_lvt l=20n nfin=1  $ parks un5 at vdd while off, static
Nsnkp4 xp vb up4 vss nmos_lvt l=20n nfin=16  $ weight 16
Nswp4 up4 trim4_b s vss nmos_lvt l=20n nfin=18  $ settles up4 with s like the other weights
Noffp4 up4 trim4_b vdd vdd pmos_lvt l=20n nfin=1  $ parks up4 at vdd while off, static
Nsnkn4 xn vb un4 vss nmos_lvt l=20n nfin=16  $ weight 16
Nswn4 un4 trim4 s vss nmos_lvt l=20n nfin=18  $ settles un4 with s like the other weights
Noffn4 un4 trim4 vdd vdd pmos_lvt l=20n nfin=1  $ parks un4 at vdd while off, static
Nsnkp3 xp vb up3 vss nmos_lvt l=20n nfin=8  $ weight 8
Nswp3 up3 trim3_b s vss nmos_lvt l=20n nfin=10  $ settles up3 with s like the other weights
Noffp3 up3 trim3_b vdd vdd pmos_lvt l=20n nfin=1  $ parks up3 at vdd while off, static
Nsnkn3 xn vb un3 vss nmos_lvt l=20n nfin=8  $ weight 8
Nswn3 un3 trim3 s vss nmos_lvt l=20n nfin=10  $ settles un3 with s like the other weights
Noffn3 un3 trim3 vdd vdd pmos_lvt l=20n nfin=1  $ parks un3 at vdd while off, static
Nsnkp2 xp vb up2 vss nmos_lvt l=20n nfin=4  $ weight 4
Nswp2 up2 trim2_b s vss nmos_lvt l=20n nfin=6  $ settles up2 with s like the other weights
Noffp2 up2 trim2_b vdd vdd pmos_lvt l=20n nfin=1  $ parks up2 at vdd while off, static
Nsnkn2 xn vb un2 vss nmos_lvt l=20n nfin=4  $ weight 4
Nswn2 un2 trim2 s vss nmos_lvt l=20n nfin=6  $ settles un2 with s like the other weights
Noffn2 un2 trim2 vdd vdd pmos_lvt l=20n nfin=1  $ parks un2 at vdd while off, static
Nsnkp1 xp vb up1 vss nmos_lvt l=20n nfin=2  $ weight 2
Nswp1 up1 trim1_b s vss nmos_lvt l=20n nfin=4  $ settles up1 with s like the other weights
Noffp1 up1 trim1_b vdd vdd pmos_lvt l=20n nfin=1  $ parks up1 at vdd while off, static
Nsnkn1 xn vb un1 vss nmos_lvt l=20n nfin=2  $ weight 2
Nswn1 un1 trim1 s vss nmos_lvt l=20n nfin=4  $ settles un1 with s like the other weights
Noffn1 un1 trim1 vdd vdd pmos_lvt l=20n nfin=1  $ parks un1 at vdd while off, static
Nsnkp0 xp vb up0 vss nmos_lvt l=20n nfin=1  $ weight 1
Nswp0 up0 trim0_b s vss nmos_lvt l=20n nfin=4  $ settles up0 with s like the other weights
Noffp0 up0 trim0_b vdd vdd pmos_lvt l=20n nfin=1  $ parks up0 at vdd while off, static
Nsnkn0 xn vb un0 vss nmos_lvt l=20n nfin=1  $ weight 1
Nswn0 un0 trim0 s vss nmos_lvt l=20n nfin=4  $ settles un0 with s like the other weights
Noffn0 un0 trim0 vdd vdd pmos_lvt l=20n nfin=1  $ parks un0 at vdd while off, static
Nsnk_fix xp vb ufix vss nmos_lvt l=20n nfin=1  $ one unit on xp, centres code 32
Nsw_fix ufix vdd s vss nmos_lvt l=20n nfin=4  $ always on, matches the weight-1 switch

* trim bit inverters
Ntb5_n trim5_b trim5 vss vss nmos_lvt l=20n nfin=1  $ static
Ntb5_p trim5_b trim5 vdd vdd pmos_lvt l=20n nfin=1  $ static
Ntb4_n trim4_b trim4 vss vss nmos_lvt l=20n nfin=1  $ static
Ntb4_p trim4_b trim4 vdd vdd pmos_lvt l=20n nfin=1  $ static
Ntb3_n trim3_b trim3 vss vss nmos_lvt l=20n nfin=1  $ static
Ntb3_p trim3_b trim3 vdd vdd pmos_lvt l=20n nfin=1  $ static
Ntb2_n trim2_b trim2 vss vss nmos_lvt l=20n nfin=1  $ static
Ntb2_p trim2_b trim2 vdd vdd pmos_lvt l=20n nfin=1  $ static
Ntb1_n trim1_b trim1 vss vss nmos_lvt l=20n nfin=1  $ static
Ntb1_p trim1_b trim1 vdd vdd pmos_lvt l=20n nfin=1  $ static
Ntb0_n trim0_b trim0 vss vss nmos_lvt l=20n nfin=1  $ static
Ntb0_p trim0_b trim0 vdd vdd pmos_lvt l=20n nfin=1  $ static

* SR latch: dp low sets q, dn low clears it
Ndpb_n dpb dp vss vss nmos_lvt l=20n nfin=3  $ small load on dp
Ndpb_p dpb dp vdd vdd pmos_lvt l=20n nfin=4  $ small load on dp
Ndnb_n dnb dn vss vss nmos_lvt l=20n nfin=3  $ small load on dn
Ndnb_p dnb dn vdd vdd pmos_lvt l=20n nfin=4  $ small load on dn
Nset_p q dp vdd vdd pmos_lvt l=20n nfin=10  $ lifts q and 2 fF of demux in about 5 ps
Nset_n qb dpb vss vss nmos_lvt l=20n nfin=6  $ drops qb and 2 fF of demux in about 5 ps
Nclr_p qb dn vdd vdd pmos_lvt l=20n nfin=10  $ lifts qb and 2 fF of demux in about 5 ps
Nclr_n q dnb vss vss nmos_lvt l=20n nfin=6  $ drops q and 2 fF of demux in about 5 ps
Nkeep_qn q qb vss vss nmos_lvt l=20n nfin=1  $ weak keeper, holds q through precharge
Nkeep_qp q qb vdd vdd pmos_lvt l=20n nfin=1  $ weak keeper, holds q through precharge
Nkeep_bn qb q vss vss nmos_lvt l=20n nfin=1  $ weak keeper, holds qb through precharge
Nkeep_bp qb q vdd vdd pmos_lvt l=20n nfin=1  $ weak keeper, holds qb through precharge

* wire loads
Cs s vss {0.15f*cspread*wirescale}
Cxp xp vss {0.15f*cspread*wirescale}
Cxn xn vss {0.15f*cspread*wirescale}
Cdp dp vss {0.15f*cspread*wirescale}
Cdn dn vss {0.15f*cspread*wirescale}
Cvb vb vss {0.15f*cspread*wirescale}
Cup5 up5 vss {0.15f*cspread*wirescale}
Cun5 un5 vss {0.15f*cspread*wirescale}
Cup4 up4 vss {0.15f*cspread*wirescale}
Cun4 un4 vss {0.15f*cspread*wirescale}
Cup3 up3 vss {0.15f*cspread*wirescale}
Cun3 un3 vss {0.15f*cspread*wirescale}
Cup2 up2 vss {0.15f*cspread*wirescale}
Cun2 un2 vss {0.15f*cspread*wirescale}
Cup1 up1 vss {0.15f*cspread*wirescale}
Cun1 un1 vss {0.15f*cspread*wirescale}
Cup0 up0 vss {0.15f*cspread*wirescale}
Cun0 un0 vss {0.15f*cspread*wirescale}
Cufix ufix vss {0.15f*cspread*wirescale}
Ctrim5_b trim5_b vss {0.15f*cspread*wirescale}
Ctrim4_b trim4_b vss {0.15f*cspread*wirescale}
Ctrim3_b trim3_b vss {0.15f*cspread*wirescale}
Ctrim2_b trim2_b vss {0.15f*cspread*wirescale}
Ctrim1_b trim1_b vss {0.15f*cspread*wirescale}
Ctrim0_b trim0_b vss {0.15f*cspread*wirescale}
Cdpb dpb vss {0.15f*cspread*wirescale}
Cdnb dnb vss {0.15f*cspread*wirescale}
Cq q vss {0.15f*cspread*wirescale}
Cqb qb vss {0.15f*cspread*wirescale}
.ends rx_cmp
