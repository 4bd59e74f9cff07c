* rx_demux8 testbench
.include {HEADER}
.include {ROOT}/circuits/rx_demux8.sp

vdd vdd 0 {vdd}
veven veven 0 {vdd}
vodd vodd 0 {vdd}

* bench inverters standing in for the delay line, the divider and the comparator latches
.subckt clkbuf a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
Cy y 0 0.15f
.ends clkbuf
.subckt divbuf a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
Cy y 0 0.15f
.ends divbuf
.subckt latchbuf a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin=1
Cy y 0 0.15f
.ends latchbuf

* sampling clock, ckd rising near 208 ps and every 125 ps after
* The sources are inverted, so each falls where its buffered clock rises.
vckd ckdsrc 0 pulse({vdd} 0 195p 10p 10p 52.5p 125p)
vckdb ckdbsrc 0 pulse({vdd} 0 257.5p 10p 10p 52.5p 125p)
Xckd ckdsrc ckd vdd clkbuf
Xckdb ckdbsrc ckdb vdd clkbuf
Cckd ckd 0 2f
Cckdb ckdb 0 2f

* divider stand-in
* ck4, ck2 and ck1 toggle 15, 30 and 45 ps after the ckd edge that moves them. They are held
* low as in reset until ckd edge 4, forced low again 80 ps after edge 100, and released at
* edge 111, three ckd periods off the first word boundary. Set divshift to move all three
* (the words stay correct from -15 to +30 ps and fail at -20 and +35 ps).
.param divshift=0
vck4 ck4src 0 pwl(
+ 0.0p {vdd} 710.0p {vdd} 720.0p 0 835.0p 0 845.0p {vdd} 960.0p {vdd} 970.0p 0 1085.0p 0
+ 1095.0p {vdd} 1210.0p {vdd} 1220.0p 0 1335.0p 0 1345.0p {vdd} 1460.0p {vdd} 1470.0p 0
+ 1585.0p 0 1595.0p {vdd} 1710.0p {vdd} 1720.0p 0 1835.0p 0 1845.0p {vdd} 1960.0p {vdd}
+ 1970.0p 0 2085.0p 0 2095.0p {vdd} 2210.0p {vdd} 2220.0p 0 2335.0p 0 2345.0p {vdd}
+ 2460.0p {vdd} 2470.0p 0 2585.0p 0 2595.0p {vdd} 2710.0p {vdd} 2720.0p 0 2835.0p 0
+ 2845.0p {vdd} 2960.0p {vdd} 2970.0p 0 3085.0p 0 3095.0p {vdd} 3210.0p {vdd} 3220.0p 0
+ 3335.0p 0 3345.0p {vdd} 3460.0p {vdd} 3470.0p 0 3585.0p 0 3595.0p {vdd} 3710.0p {vdd}
+ 3720.0p 0 3835.0p 0 3845.0p {vdd} 3960.0p {vdd} 3970.0p 0 4085.0p 0 4095.0p {vdd}
+ 4210.0p {vdd} 4220.0p 0 4335.0p 0 4345.0p {vdd} 4460.0p {vdd} 4470.0p 0 4585.0p 0
+ 4595.0p {vdd} 4710.0p {vdd} 4720.0p 0 4835.0p 0 4845.0p {vdd} 4960.0p {vdd} 4970.0p 0
+ 5085.0p 0 5095.0p {vdd} 5210.0p {vdd} 5220.0p 0 5335.0p 0 5345.0p {vdd} 5460.0p {vdd}
+ 5470.0p 0 5585.0p 0 5595.0p {vdd} 5710.0p {vdd} 5720.0p 0 5835.0p 0 5845.0p {vdd}
+ 5960.0p {vdd} 5970.0p 0 6085.0p 0 6095.0p {vdd} 6210.0p {vdd} 6220.0p 0 6335.0p 0
+ 6345.0p {vdd} 6460.0p {vdd} 6470.0p 0 6585.0p 0 6595.0p {vdd} 6710.0p {vdd} 6720.0p 0
+ 6835.0p 0 6845.0p {vdd} 6960.0p {vdd} 6970.0p 0 7085.0p 0 7095.0p {vdd} 7210.0p {vdd}
+ 7220.0p 0 7335.0p 0 7345.0p {vdd} 7460.0p {vdd} 7470.0p 0 7585.0p 0 7595.0p {vdd}
+ 7710.0p {vdd} 7720.0p 0 7835.0p 0 7845.0p {vdd} 7960.0p {vdd} 7970.0p 0 8085.0p 0
+ 8095.0p {vdd} 8210.0p {vdd} 8220.0p 0 8335.0p 0 8345.0p {vdd} 8460.0p {vdd} 8470.0p 0
+ 8585.0p 0 8595.0p {vdd} 8710.0p {vdd} 8720.0p 0 8835.0p 0 8845.0p {vdd} 8960.0p {vdd}
+ 8970.0p 0 9085.0p 0 9095.0p {vdd} 9210.0p {vdd} 9220.0p 0 9335.0p 0 9345.0p {vdd}
+ 9460.0p {vdd} 9470.0p 0 9585.0p 0 9595.0p {vdd} 9710.0p {vdd} 9720.0p 0 9835.0p 0
+ 9845.0p {vdd} 9960.0p {vdd} 9970.0p 0 10085.0p 0 10095.0p {vdd} 10210.0p {vdd} 10220.0p 0
+ 10335.0p 0 10345.0p {vdd} 10460.0p {vdd} 10470.0p 0 10585.0p 0 10595.0p {vdd} 10710.0p {vdd}
+ 10720.0p 0 10835.0p 0 10845.0p {vdd} 10960.0p {vdd} 10970.0p 0 11085.0p 0 11095.0p {vdd}
+ 11210.0p {vdd} 11220.0p 0 11335.0p 0 11345.0p {vdd} 11460.0p {vdd} 11470.0p 0 11585.0p 0
+ 11595.0p {vdd} 11710.0p {vdd} 11720.0p 0 11835.0p 0 11845.0p {vdd} 11960.0p {vdd} 11970.0p 0
+ 12085.0p 0 12095.0p {vdd} 12210.0p {vdd} 12220.0p 0 12335.0p 0 12345.0p {vdd} 12460.0p {vdd}
+ 12470.0p 0 12585.0p 0 12595.0p {vdd} 12710.0p {vdd} 12720.0p 0 12775.0p 0 12785.0p {vdd}
+ 14085.0p {vdd} 14095.0p 0 14210.0p 0 14220.0p {vdd} 14335.0p {vdd} 14345.0p 0 14460.0p 0
+ 14470.0p {vdd} 14585.0p {vdd} 14595.0p 0 14710.0p 0 14720.0p {vdd} 14835.0p {vdd} 14845.0p 0
+ 14960.0p 0 14970.0p {vdd} 15085.0p {vdd} 15095.0p 0 15210.0p 0 15220.0p {vdd} 15335.0p {vdd}
+ 15345.0p 0 15460.0p 0 15470.0p {vdd} 15585.0p {vdd} 15595.0p 0 15710.0p 0 15720.0p {vdd}
+ 15835.0p {vdd} 15845.0p 0 15960.0p 0 15970.0p {vdd} 16085.0p {vdd} 16095.0p 0 16210.0p 0
+ 16220.0p {vdd} 16335.0p {vdd} 16345.0p 0 16460.0p 0 16470.0p {vdd} 16585.0p {vdd} 16595.0p 0
+ 16710.0p 0 16720.0p {vdd} 16835.0p {vdd} 16845.0p 0 16960.0p 0 16970.0p {vdd} 17085.0p {vdd}
+ 17095.0p 0 17210.0p 0 17220.0p {vdd} 17335.0p {vdd} 17345.0p 0 17460.0p 0 17470.0p {vdd}
+ 17585.0p {vdd} 17595.0p 0 17710.0p 0 17720.0p {vdd} 17835.0p {vdd} 17845.0p 0 17960.0p 0
+ 17970.0p {vdd} 18085.0p {vdd} 18095.0p 0 18210.0p 0 18220.0p {vdd} 18335.0p {vdd} 18345.0p 0
+ 18460.0p 0 18470.0p {vdd} 18585.0p {vdd} 18595.0p 0 18710.0p 0 18720.0p {vdd} 18835.0p {vdd}
+ 18845.0p 0 18960.0p 0 18970.0p {vdd} 19085.0p {vdd} 19095.0p 0 19210.0p 0 19220.0p {vdd}
+ 19335.0p {vdd} 19345.0p 0 19460.0p 0 19470.0p {vdd} 19585.0p {vdd} 19595.0p 0 19710.0p 0
+ 19720.0p {vdd} 19835.0p {vdd} 19845.0p 0 19960.0p 0 19970.0p {vdd} 20085.0p {vdd} 20095.0p 0
+ 20210.0p 0 20220.0p {vdd} 20335.0p {vdd} 20345.0p 0 20460.0p 0 20470.0p {vdd} 20585.0p {vdd}
+ 20595.0p 0 20710.0p 0 20720.0p {vdd} 20835.0p {vdd} 20845.0p 0 20960.0p 0 20970.0p {vdd}
+ 21085.0p {vdd} 21095.0p 0 21210.0p 0 21220.0p {vdd} 21335.0p {vdd} 21345.0p 0 21460.0p 0
+ 21470.0p {vdd} 21585.0p {vdd} 21595.0p 0 21710.0p 0 21720.0p {vdd} 21835.0p {vdd} 21845.0p 0
+ 21960.0p 0 21970.0p {vdd} 22085.0p {vdd} 22095.0p 0 22210.0p 0 22220.0p {vdd} 22335.0p {vdd}
+ 22345.0p 0 22460.0p 0 22470.0p {vdd} 22585.0p {vdd} 22595.0p 0 22710.0p 0 22720.0p {vdd}
+ 22835.0p {vdd} 22845.0p 0 22960.0p 0 22970.0p {vdd} 23085.0p {vdd} 23095.0p 0 23210.0p 0
+ 23220.0p {vdd} 23335.0p {vdd} 23345.0p 0 23460.0p 0 23470.0p {vdd} 23585.0p {vdd} 23595.0p 0
+ 23710.0p 0 23720.0p {vdd} 23835.0p {vdd} 23845.0p 0 23960.0p 0 23970.0p {vdd} 24085.0p {vdd}
+ 24095.0p 0 24210.0p 0 24220.0p {vdd} 24335.0p {vdd} 24345.0p 0 24460.0p 0 24470.0p {vdd}
+ 24585.0p {vdd} 24595.0p 0) td={divshift}
vck2 ck2src 0 pwl(
+ 0.0p {vdd} 725.0p {vdd} 735.0p 0 975.0p 0 985.0p {vdd} 1225.0p {vdd} 1235.0p 0 1475.0p 0
+ 1485.0p {vdd} 1725.0p {vdd} 1735.0p 0 1975.0p 0 1985.0p {vdd} 2225.0p {vdd} 2235.0p 0
+ 2475.0p 0 2485.0p {vdd} 2725.0p {vdd} 2735.0p 0 2975.0p 0 2985.0p {vdd} 3225.0p {vdd}
+ 3235.0p 0 3475.0p 0 3485.0p {vdd} 3725.0p {vdd} 3735.0p 0 3975.0p 0 3985.0p {vdd}
+ 4225.0p {vdd} 4235.0p 0 4475.0p 0 4485.0p {vdd} 4725.0p {vdd} 4735.0p 0 4975.0p 0
+ 4985.0p {vdd} 5225.0p {vdd} 5235.0p 0 5475.0p 0 5485.0p {vdd} 5725.0p {vdd} 5735.0p 0
+ 5975.0p 0 5985.0p {vdd} 6225.0p {vdd} 6235.0p 0 6475.0p 0 6485.0p {vdd} 6725.0p {vdd}
+ 6735.0p 0 6975.0p 0 6985.0p {vdd} 7225.0p {vdd} 7235.0p 0 7475.0p 0 7485.0p {vdd}
+ 7725.0p {vdd} 7735.0p 0 7975.0p 0 7985.0p {vdd} 8225.0p {vdd} 8235.0p 0 8475.0p 0
+ 8485.0p {vdd} 8725.0p {vdd} 8735.0p 0 8975.0p 0 8985.0p {vdd} 9225.0p {vdd} 9235.0p 0
+ 9475.0p 0 9485.0p {vdd} 9725.0p {vdd} 9735.0p 0 9975.0p 0 9985.0p {vdd} 10225.0p {vdd}
+ 10235.0p 0 10475.0p 0 10485.0p {vdd} 10725.0p {vdd} 10735.0p 0 10975.0p 0 10985.0p {vdd}
+ 11225.0p {vdd} 11235.0p 0 11475.0p 0 11485.0p {vdd} 11725.0p {vdd} 11735.0p 0 11975.0p 0
+ 11985.0p {vdd} 12225.0p {vdd} 12235.0p 0 12475.0p 0 12485.0p {vdd} 12725.0p {vdd} 12735.0p 0
+ 12775.0p 0 12785.0p {vdd} 14100.0p {vdd} 14110.0p 0 14350.0p 0 14360.0p {vdd} 14600.0p {vdd}
+ 14610.0p 0 14850.0p 0 14860.0p {vdd} 15100.0p {vdd} 15110.0p 0 15350.0p 0 15360.0p {vdd}
+ 15600.0p {vdd} 15610.0p 0 15850.0p 0 15860.0p {vdd} 16100.0p {vdd} 16110.0p 0 16350.0p 0
+ 16360.0p {vdd} 16600.0p {vdd} 16610.0p 0 16850.0p 0 16860.0p {vdd} 17100.0p {vdd} 17110.0p 0
+ 17350.0p 0 17360.0p {vdd} 17600.0p {vdd} 17610.0p 0 17850.0p 0 17860.0p {vdd} 18100.0p {vdd}
+ 18110.0p 0 18350.0p 0 18360.0p {vdd} 18600.0p {vdd} 18610.0p 0 18850.0p 0 18860.0p {vdd}
+ 19100.0p {vdd} 19110.0p 0 19350.0p 0 19360.0p {vdd} 19600.0p {vdd} 19610.0p 0 19850.0p 0
+ 19860.0p {vdd} 20100.0p {vdd} 20110.0p 0 20350.0p 0 20360.0p {vdd} 20600.0p {vdd} 20610.0p 0
+ 20850.0p 0 20860.0p {vdd} 21100.0p {vdd} 21110.0p 0 21350.0p 0 21360.0p {vdd} 21600.0p {vdd}
+ 21610.0p 0 21850.0p 0 21860.0p {vdd} 22100.0p {vdd} 22110.0p 0 22350.0p 0 22360.0p {vdd}
+ 22600.0p {vdd} 22610.0p 0 22850.0p 0 22860.0p {vdd} 23100.0p {vdd} 23110.0p 0 23350.0p 0
+ 23360.0p {vdd} 23600.0p {vdd} 23610.0p 0 23850.0p 0 23860.0p {vdd} 24100.0p {vdd} 24110.0p 0
+ 24350.0p 0 24360.0p {vdd} 24600.0p {vdd} 24610.0p 0) td={divshift}
vck1 ck1src 0 pwl(
+ 0.0p {vdd} 740.0p {vdd} 750.0p 0 1240.0p 0 1250.0p {vdd} 1740.0p {vdd} 1750.0p 0 2240.0p 0
+ 2250.0p {vdd} 2740.0p {vdd} 2750.0p 0 3240.0p 0 3250.0p {vdd} 3740.0p {vdd} 3750.0p 0
+ 4240.0p 0 4250.0p {vdd} 4740.0p {vdd} 4750.0p 0 5240.0p 0 5250.0p {vdd} 5740.0p {vdd}
+ 5750.0p 0 6240.0p 0 6250.0p {vdd} 6740.0p {vdd} 6750.0p 0 7240.0p 0 7250.0p {vdd}
+ 7740.0p {vdd} 7750.0p 0 8240.0p 0 8250.0p {vdd} 8740.0p {vdd} 8750.0p 0 9240.0p 0
+ 9250.0p {vdd} 9740.0p {vdd} 9750.0p 0 10240.0p 0 10250.0p {vdd} 10740.0p {vdd} 10750.0p 0
+ 11240.0p 0 11250.0p {vdd} 11740.0p {vdd} 11750.0p 0 12240.0p 0 12250.0p {vdd} 12740.0p {vdd}
+ 12750.0p 0 12775.0p 0 12785.0p {vdd} 14115.0p {vdd} 14125.0p 0 14615.0p 0 14625.0p {vdd}
+ 15115.0p {vdd} 15125.0p 0 15615.0p 0 15625.0p {vdd} 16115.0p {vdd} 16125.0p 0 16615.0p 0
+ 16625.0p {vdd} 17115.0p {vdd} 17125.0p 0 17615.0p 0 17625.0p {vdd} 18115.0p {vdd} 18125.0p 0
+ 18615.0p 0 18625.0p {vdd} 19115.0p {vdd} 19125.0p 0 19615.0p 0 19625.0p {vdd} 20115.0p {vdd}
+ 20125.0p 0 20615.0p 0 20625.0p {vdd} 21115.0p {vdd} 21125.0p 0 21615.0p 0 21625.0p {vdd}
+ 22115.0p {vdd} 22125.0p 0 22615.0p 0 22625.0p {vdd} 23115.0p {vdd} 23125.0p 0 23615.0p 0
+ 23625.0p {vdd} 24115.0p {vdd} 24125.0p 0 24615.0p 0 24625.0p {vdd}) td={divshift}
Xck4 ck4src ck4 vdd divbuf
Xck2 ck2src ck2 vdd divbuf
Xck1 ck1src ck1 vdd divbuf
Cck4 ck4 0 1f
Cck2 ck2 0 1f
Cck1 ck1 0 1f

* comparator outputs
* PRBS7 (x^7 + x^6 + 1, all-ones seed) with bit 2k on de and bit 2k+1 on do. Each bit
* starts 10, 30 or 50 ps after its own clock edge at the pins (ckd for de, ckdb for do),
* drawn with seed 7. The source times are 4 ps later to make up for the faster data inverter.
vde desrc 0 pwl(
+ 0.0p {vdd} 623.3p {vdd} 633.3p 0 709.0p 0 719.0p {vdd} 998.3p {vdd} 1008.3p 0 1084.0p 0
+ 1094.0p {vdd} 1373.3p {vdd} 1383.3p 0 1623.3p 0 1633.3p {vdd} 1709.0p {vdd} 1719.0p 0
+ 1959.0p 0 1969.0p {vdd} 2104.0p {vdd} 2114.0p 0 2229.0p 0 2239.0p {vdd} 2334.0p {vdd}
+ 2344.0p 0 2584.0p 0 2594.0p {vdd} 2748.3p {vdd} 2758.3p 0 3209.0p 0 3219.0p {vdd}
+ 3334.0p {vdd} 3344.0p 0 3623.3p 0 3633.3p {vdd} 3998.3p {vdd} 4008.3p 0 4229.0p 0
+ 4239.0p {vdd} 4334.0p {vdd} 4344.0p 0 4459.0p 0 4469.0p {vdd} 4748.3p {vdd} 4758.3p 0
+ 4834.0p 0 4844.0p {vdd} 4979.0p {vdd} 4989.0p 0 5373.3p 0 5383.3p {vdd} 5459.0p {vdd}
+ 5469.0p 0 5873.3p 0 5883.3p {vdd} 6084.0p {vdd} 6094.0p 0 6373.3p 0 6383.3p {vdd}
+ 6623.3p {vdd} 6633.3p 0 6709.0p 0 6719.0p {vdd} 6854.0p {vdd} 6864.0p 0 6959.0p 0
+ 6969.0p {vdd} 7123.3p {vdd} 7133.3p 0 7248.3p 0 7258.3p {vdd} 7334.0p {vdd} 7344.0p 0
+ 8248.3p 0 8258.3p {vdd} 8979.0p {vdd} 8989.0p 0 9104.0p 0 9114.0p {vdd} 9709.0p {vdd}
+ 9719.0p 0 9979.0p 0 9989.0p {vdd} 10498.3p {vdd} 10508.3p 0 10604.0p 0 10614.0p {vdd}
+ 10729.0p {vdd} 10739.0p 0 10873.3p 0 10883.3p {vdd} 11248.3p {vdd} 11258.3p 0 11709.0p 0
+ 11719.0p {vdd} 11979.0p {vdd} 11989.0p 0 12084.0p 0 12094.0p {vdd} 12498.3p {vdd} 12508.3p 0
+ 12623.3p 0 12633.3p {vdd} 12729.0p {vdd} 12739.0p 0 12998.3p 0 13008.3p {vdd} 13248.3p {vdd}
+ 13258.3p 0 13604.0p 0 13614.0p {vdd} 13709.0p {vdd} 13719.0p 0 13834.0p 0 13844.0p {vdd}
+ 13979.0p {vdd} 13989.0p 0 14104.0p 0 14114.0p {vdd} 14373.3p {vdd} 14383.3p 0 14979.0p 0
+ 14989.0p {vdd} 15123.3p {vdd} 15133.3p 0 15248.3p 0 15258.3p {vdd} 15748.3p {vdd} 15758.3p 0
+ 16104.0p 0 16114.0p {vdd} 16479.0p {vdd} 16489.0p 0 16584.0p 0 16594.0p {vdd} 16834.0p {vdd}
+ 16844.0p 0 16979.0p 0 16989.0p {vdd} 17209.0p {vdd} 17219.0p 0 17459.0p 0 17469.0p {vdd}
+ 17623.3p {vdd} 17633.3p 0 17854.0p 0 17864.0p {vdd} 17979.0p {vdd} 17989.0p 0 18104.0p 0
+ 18114.0p {vdd} 18209.0p {vdd} 18219.0p 0 18479.0p 0 18489.0p {vdd} 18604.0p {vdd} 18614.0p 0
+ 19104.0p 0 19114.0p {vdd} 19248.3p {vdd} 19258.3p 0 19498.3p 0 19508.3p {vdd} 19873.3p {vdd}
+ 19883.3p 0 20084.0p 0 20094.0p {vdd} 20209.0p {vdd} 20219.0p 0 20334.0p 0 20344.0p {vdd}
+ 20584.0p {vdd} 20594.0p 0 20709.0p 0 20719.0p {vdd} 20873.3p {vdd} 20883.3p 0 21229.0p 0
+ 21239.0p {vdd} 21373.3p {vdd} 21383.3p 0 21729.0p 0 21739.0p {vdd} 21959.0p {vdd} 21969.0p 0
+ 22248.3p 0 22258.3p {vdd} 22498.3p {vdd} 22508.3p 0 22623.3p 0 22633.3p {vdd} 22729.0p {vdd}
+ 22739.0p 0 22834.0p 0 22844.0p {vdd} 22998.3p {vdd} 23008.3p 0 23123.3p 0 23133.3p {vdd}
+ 23248.3p {vdd} 23258.3p 0 24123.3p 0 24133.3p {vdd})
vdo dosrc 0 pwl(
+ 0.0p {vdd} 1021.5p {vdd} 1031.5p 0 1146.5p 0 1156.5p {vdd} 1810.8p {vdd} 1820.8p 0 2021.5p 0
+ 2031.5p {vdd} 2560.8p {vdd} 2570.8p 0 2646.5p 0 2656.5p {vdd} 2791.5p {vdd} 2801.5p 0
+ 2935.8p 0 2945.8p {vdd} 3271.5p {vdd} 3281.5p 0 3810.8p 0 3820.8p {vdd} 4041.5p {vdd}
+ 4051.5p 0 4185.8p 0 4195.8p {vdd} 4521.5p {vdd} 4531.5p 0 4646.5p 0 4656.5p {vdd}
+ 4791.5p {vdd} 4801.5p 0 5041.5p 0 5051.5p {vdd} 5291.5p {vdd} 5301.5p 0 5646.5p 0
+ 5656.5p {vdd} 5810.8p {vdd} 5820.8p 0 5916.5p 0 5926.5p {vdd} 6060.8p {vdd} 6070.8p 0
+ 6166.5p 0 6176.5p {vdd} 6435.8p {vdd} 6445.8p 0 7060.8p 0 7070.8p {vdd} 7166.5p {vdd}
+ 7176.5p 0 7271.5p 0 7281.5p {vdd} 7810.8p {vdd} 7820.8p 0 8146.5p 0 8156.5p {vdd}
+ 8560.8p {vdd} 8570.8p 0 8666.5p 0 8676.5p {vdd} 8916.5p {vdd} 8926.5p 0 9021.5p 0
+ 9031.5p {vdd} 9310.8p {vdd} 9320.8p 0 9541.5p 0 9551.5p {vdd} 9685.8p {vdd} 9695.8p 0
+ 9935.8p 0 9945.8p {vdd} 10021.5p {vdd} 10031.5p 0 10146.5p 0 10156.5p {vdd} 10291.5p {vdd}
+ 10301.5p 0 10521.5p 0 10531.5p {vdd} 10646.5p {vdd} 10656.5p 0 11185.8p 0 11195.8p {vdd}
+ 11271.5p {vdd} 11281.5p 0 11541.5p 0 11551.5p {vdd} 11896.5p {vdd} 11906.5p 0 12185.8p 0
+ 12195.8p {vdd} 12291.5p {vdd} 12301.5p 0 12416.5p 0 12426.5p {vdd} 12666.5p {vdd} 12676.5p 0
+ 12791.5p 0 12801.5p {vdd} 12896.5p {vdd} 12906.5p 0 13271.5p 0 13281.5p {vdd} 13416.5p {vdd}
+ 13426.5p 0 13771.5p 0 13781.5p {vdd} 14060.8p {vdd} 14070.8p 0 14271.5p 0 14281.5p {vdd}
+ 14560.8p {vdd} 14570.8p 0 14666.5p 0 14676.5p {vdd} 14810.8p {vdd} 14820.8p 0 14896.5p 0
+ 14906.5p {vdd} 15060.8p {vdd} 15070.8p 0 15146.5p 0 15156.5p {vdd} 15291.5p {vdd} 15301.5p 0
+ 16166.5p 0 16176.5p {vdd} 16935.8p {vdd} 16945.8p 0 17021.5p 0 17031.5p {vdd} 17646.5p {vdd}
+ 17656.5p 0 17935.8p 0 17945.8p {vdd} 18435.8p {vdd} 18445.8p 0 18560.8p 0 18570.8p {vdd}
+ 18666.5p {vdd} 18676.5p 0 18810.8p 0 18820.8p {vdd} 19185.8p {vdd} 19195.8p 0 19646.5p 0
+ 19656.5p {vdd} 19935.8p {vdd} 19945.8p 0 20021.5p 0 20031.5p {vdd} 20396.5p {vdd} 20406.5p 0
+ 20541.5p 0 20551.5p {vdd} 20646.5p {vdd} 20656.5p 0 20896.5p 0 20906.5p {vdd} 21146.5p {vdd}
+ 21156.5p 0 21521.5p 0 21531.5p {vdd} 21685.8p {vdd} 21695.8p 0 21791.5p 0 21801.5p {vdd}
+ 21916.5p {vdd} 21926.5p 0 22060.8p 0 22070.8p {vdd} 22271.5p {vdd} 22281.5p 0 22935.8p 0
+ 22945.8p {vdd} 23060.8p {vdd} 23070.8p 0 23185.8p 0 23195.8p {vdd} 23685.8p {vdd} 23695.8p 0
+ 24060.8p 0 24070.8p {vdd} 24396.5p {vdd} 24406.5p 0 24560.8p 0 24570.8p {vdd})
Xde desrc de vdd latchbuf
Xdo dosrc do vdd latchbuf

* probe the even instance's input pins
vpd de dpin 0
vpck8 ckd ck8pin 0
vpck4 ck4 ck4pin 0
vpck2 ck2 ck2pin 0
vpck1 ck1 ck1pin 0

Xeven dpin ck8pin ckdb ck4pin ck2pin ck1pin qe7 qe6 qe5 qe4 qe3 qe2 qe1 qe0 veven 0 rx_demux8
Xodd do ckdb ckd ck4 ck2 ck1 qo7 qo6 qo5 qo4 qo3 qo2 qo1 qo0 vodd 0 rx_demux8

* word register inputs, a flop and its route each
Cqe0 qe0 0 2f
Cqe1 qe1 0 2f
Cqe2 qe2 0 2f
Cqe3 qe3 0 2f
Cqe4 qe4 0 2f
Cqe5 qe5 0 2f
Cqe6 qe6 0 2f
Cqe7 qe7 0 2f
Cqo0 qo0 0 2f
Cqo1 qo1 0 2f
Cqo2 qo2 0 2f
Cqo3 qo3 0 2f
Cqo4 qo4 0 2f
Cqo5 qo5 0 2f
Cqo6 qo6 0 2f
Cqo7 qo7 0 2f

.control
* start from zero, because the operating point of this deck does not converge
tran 1p 24.7n uic
echo progress: transient done, checking words

compose even_bits values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0
compose odd_bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0
meas tran vsup find v(vdd) at=1n
let half = vsup / 2
meas tran tckd0 when v(ckd)=$&half rise=1
meas tran tckdb0 when v(ckdb)=$&half rise=1

* time the stand-in clocks and the comparator outputs
meas tran ck4_delay trig v(ckd) val=$&half rise=21 targ v(ck4) val=$&half cross=17
meas tran ck1_delay trig v(ckd) val=$&half rise=21 targ v(ck1) val=$&half rise=3
let d_min = 1
let d_max = 0
let j = 1
while j <= 30
  meas tran td when v(de)=$&half cross=$&j
  let k = floor((td - tckd0) / 125p)
  let tau = td - tckd0 - k * 125p
  let d_min = tau lt d_min ? tau : d_min
  let d_max = tau gt d_max ? tau : d_max
  meas tran td when v(do)=$&half cross=$&j
  let k = floor((td - tckdb0) / 125p)
  let tau = td - tckdb0 - k * 125p
  let d_min = tau lt d_min ? tau : d_min
  let d_max = tau gt d_max ? tau : d_max
  let j = j + 1
end

* compare every word with the bits sent, at three strobes around ck1 rising
* At the ck1 rising edge on ckd edge n, even qi holds the bit of ckd edge n-13+i and odd qi
* the bit of the ckdb edge after ckd edge n-14+i. Words 3 to 13 come after the first
* release and words 15 to 24 after the second. Word 14 still holds the last word before it.
* The q edges are timed from the previous ck1 rising edge, so only words whose predecessor
* was also checked are timed.
let words = 0
let errors = 0
let dq_min = 1
let dq_max = 0
let lat_min = 1
let lat_max = 0
let word = 3
while word <= 24
  if word ne 14
    meas tran tw when v(ck1)=$&half rise=$&word
    let prev = word - 1
    meas tran tp when v(ck1)=$&half rise=$&prev
    let n = floor((tw - tckd0) / 125p)
    let moved = (word ne 3) and (word ne 15)
    let i = 0
    while i < 8
      let ke = n - 13 + i
      let ko = n - 14 + i
      let we = even_bits[ke]
      let wo = odd_bits[ko]
      foreach offset -500e-12 0 300e-12
        let ts = tw + $offset
        meas tran qv find v(qe$&i) at=$&ts
        if (qv gt half) ne we
          let errors = errors + 1
          echo mismatch: word $&word even q$&i at $&ts
        end
        meas tran qv find v(qo$&i) at=$&ts
        if (qv gt half) ne wo
          let errors = errors + 1
          echo mismatch: word $&word odd q$&i at $&ts
        end
      end
      if moved
        if even_bits[ke - 8] ne we
          meas tran tq when v(qe$&i)=$&half cross=1 td=$&tp
          let dq = tq - tp
          let lat = tq - tckd0 - ke * 125p
          let dq_min = dq lt dq_min ? dq : dq_min
          let dq_max = dq gt dq_max ? dq : dq_max
          let lat_min = lat lt lat_min ? lat : lat_min
          let lat_max = lat gt lat_max ? lat : lat_max
        end
        if odd_bits[ko - 8] ne wo
          meas tran tq when v(qo$&i)=$&half cross=1 td=$&tp
          let dq = tq - tp
          let lat = tq - tckdb0 - ko * 125p
          let dq_min = dq lt dq_min ? dq : dq_min
          let dq_max = dq gt dq_max ? dq : dq_max
          let lat_min = lat lt lat_min ? lat : lat_min
          let lat_max = lat gt lat_max ? lat : lat_max
        end
      end
      let i = i + 1
    end
    let words = words + 1
    echo progress: word $&word checked, errors so far $&errors
  end
  let word = word + 1
end

* time the shift clock and the capture window inside the instances
meas tran tload when v(xeven.load)=$&half rise=3
let before = tload - 125p
meas tran tsck_even when v(xeven.sck)=$&half rise=1 td=$&before
meas tran tsck_odd when v(xodd.sck)=$&half rise=1 td=$&tload
let before = tload - 60p
meas tran tck4_open when v(ck4)=$&half fall=1 td=$&before
let before = tsck_even - 80p
meas tran tck8_fall when v(ckd)=$&half fall=1 td=$&before
let sck_delay = tsck_even - tck8_fall
let load_delay = tload - tck4_open
let even_to_load = tload - tsck_even
let load_to_odd = tsck_odd - tload
let tcq_min = 1
let tcq_max = 0
let j = 1
while j <= 20
  meas tran tsq when v(xeven.s0q)=$&half cross=$&j td=2n
  let k = floor((tsq - tsck_even) / 125p)
  let tcq = tsq - tsck_even - k * 125p
  let tcq_min = tcq lt tcq_min ? tcq : tcq_min
  let tcq_max = tcq gt tcq_max ? tcq : tcq_max
  let j = j + 1
end

* measure pin charge over one rising edge of each input
meas tran tr when v(ck8pin)=$&half rise=30
let lo = tr - 15p
let hi = tr + 35p
meas tran qpin integ i(vpck8) from=$&lo to=$&hi
let cin_ck8 = abs(qpin) / vsup * 1e15
meas tran tr when v(ck4pin)=$&half rise=12
let lo = tr - 15p
let hi = tr + 35p
meas tran qpin integ i(vpck4) from=$&lo to=$&hi
let cin_ck4 = abs(qpin) / vsup * 1e15
meas tran tr when v(ck2pin)=$&half rise=6
let lo = tr - 15p
let hi = tr + 35p
meas tran qpin integ i(vpck2) from=$&lo to=$&hi
let cin_ck2 = abs(qpin) / vsup * 1e15
meas tran tr when v(ck1pin)=$&half rise=4
let lo = tr - 15p
let hi = tr + 35p
meas tran qpin integ i(vpck1) from=$&lo to=$&hi
let cin_ck1 = abs(qpin) / vsup * 1e15
meas tran tr when v(dpin)=$&half rise=12
let lo = tr - 15p
let hi = tr + 35p
meas tran qpin integ i(vpd) from=$&lo to=$&hi
let cin_d = abs(qpin) / vsup * 1e15

* average the supply over eight words
meas tran tfrom when v(ck1)=$&half rise=4
meas tran tto when v(ck1)=$&half rise=12
meas tran i_even avg i(veven) from=$&tfrom to=$&tto
meas tran i_odd avg i(vodd) from=$&tfrom to=$&tto

let ck4_delay_ps = ck4_delay * 1e12
let ck1_delay_ps = ck1_delay * 1e12
let d_min_ps = d_min * 1e12
let d_max_ps = d_max * 1e12
let dq_min_ps = dq_min * 1e12
let dq_max_ps = dq_max * 1e12
let lat_min_ps = lat_min * 1e12
let lat_max_ps = lat_max * 1e12
let sck_delay_ps = sck_delay * 1e12
let load_delay_ps = load_delay * 1e12
let even_to_load_ps = even_to_load * 1e12
let load_to_odd_ps = load_to_odd * 1e12
let tcq_min_ps = tcq_min * 1e12
let tcq_max_ps = tcq_max * 1e12
let power_even_uw = -i_even * vsup * 1e6
let power_odd_uw = -i_odd * vsup * 1e6
let energy_fj_per_bit = -(i_even + i_odd) * vsup / 16e9 * 1e15
echo words_checked = $&words
echo bit_errors = $&errors
echo ck4_delay_ps = $&ck4_delay_ps
echo ck1_delay_ps = $&ck1_delay_ps
echo d_delay_min_ps = $&d_min_ps
echo d_delay_max_ps = $&d_max_ps
echo q_change_after_ck1_min_ps = $&dq_min_ps
echo q_change_after_ck1_max_ps = $&dq_max_ps
echo latency_min_ps = $&lat_min_ps
echo latency_max_ps = $&lat_max_ps
echo sck_after_ck8_fall_ps = $&sck_delay_ps
echo load_after_ck4_fall_ps = $&load_delay_ps
echo even_shift_to_load_ps = $&even_to_load_ps
echo load_to_odd_shift_ps = $&load_to_odd_ps
echo shift_clock_to_q_min_ps = $&tcq_min_ps
echo shift_clock_to_q_max_ps = $&tcq_max_ps
echo cin_d_ff = $&cin_d
echo cin_ck8_ff = $&cin_ck8
echo cin_ck4_ff = $&cin_ck4
echo cin_ck2_ff = $&cin_ck2
echo cin_ck1_ff = $&cin_ck1
echo power_even_uw = $&power_even_uw
echo power_odd_uw = $&power_odd_uw
echo energy_fj_per_bit = $&energy_fj_per_bit
.endc
.end
