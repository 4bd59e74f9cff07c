* link testbench: tx_driver, route, rx_term and two rx_cmp
.include {HEADER}
.include {ROOT}/circuits/tx_driver.sp
.include {ROOT}/circuits/rx_term.sp
.include {ROOT}/circuits/rx_cmp.sp
.include {ROOT}/channel/route.sp

.param wirescale=1
* complement width in percent of the UI: 0, 25, 35 or 45
.param complement=35
.param ui=62.5p period=125p
* sampling clock edge after the bit leaves its source, at the highest point of the eye
.param tedge={complement==0 ? 109p : complement==25 ? 92p : complement==35 ? 85p : 79.5p}
.param tfirst=200p tcheck=1200p
.param tstop={9075p+tedge+100p}

vdd vdd 0 {vdd}
vdd_tx vdd_tx 0 {vdd}
vdd_term vdd_term 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}

* stimulus and clock inverters, standing in for tx_mux2 and rx_sdelay
.subckt drive_inv a y vdd
Nn y a 0 0 nmos_lvt l=20n nfin=8
Np y a vdd vdd pmos_lvt l=20n nfin=10
Cy y 0 0.15f
.ends drive_inv

* PRBS7 from 200 ps, 143 bits, each bit for UI - c and its complement for c.
* One source pair for each complement width in series; the parameter sets
* the swing of the chosen pair to vdd and of the others to zero. Each pair is
* shifted by a further 0.1 ps, because edges of several sources at the same
* instant stall the time step.
.param on_0={complement==0 ? vdd : 0}
.param on_25={complement==25 ? vdd : 0}
.param on_35={complement==35 ? vdd : 0}
.param on_45={complement==45 ? vdd : 0}
vdp_0 dp dp_25 pwl(
+ 0.00p {on_0} 570.00p {on_0} 580.00p 0 632.50p 0 642.50p {on_0} 945.00p {on_0} 955.00p 0 1070.00p 0 1080.00p {on_0} 1320.00p {on_0} 1330.00p 0 1382.50p 0
+ 1392.50p {on_0} 1445.00p {on_0} 1455.00p 0 1507.50p 0 1517.50p {on_0} 1695.00p {on_0} 1705.00p 0 1945.00p 0 1955.00p {on_0} 2070.00p {on_0} 2080.00p 0 2132.50p 0
+ 2142.50p {on_0} 2320.00p {on_0} 2330.00p 0 2382.50p 0 2392.50p {on_0} 2445.00p {on_0} 2455.00p 0 2570.00p 0 2580.00p {on_0} 2695.00p {on_0} 2705.00p 0 2882.50p 0
+ 2892.50p {on_0} 2945.00p {on_0} 2955.00p 0 3007.50p 0 3017.50p {on_0} 3070.00p {on_0} 3080.00p 0 3132.50p 0 3142.50p {on_0} 3257.50p {on_0} 3267.50p 0 3570.00p 0
+ 3580.00p {on_0} 3632.50p {on_0} 3642.50p 0 3695.00p 0 3705.00p {on_0} 3945.00p {on_0} 3955.00p 0 4132.50p 0 4142.50p {on_0} 4320.00p {on_0} 4330.00p 0 4382.50p 0
+ 4392.50p {on_0} 4507.50p {on_0} 4517.50p 0 4570.00p 0 4580.00p {on_0} 4695.00p {on_0} 4705.00p 0 4820.00p 0 4830.00p {on_0} 4882.50p {on_0} 4892.50p 0 5007.50p 0
+ 5017.50p {on_0} 5070.00p {on_0} 5080.00p 0 5132.50p 0 5142.50p {on_0} 5195.00p {on_0} 5205.00p 0 5320.00p 0 5330.00p {on_0} 5382.50p {on_0} 5392.50p 0 5632.50p 0
+ 5642.50p {on_0} 5695.00p {on_0} 5705.00p 0 5820.00p 0 5830.00p {on_0} 6007.50p {on_0} 6017.50p 0 6132.50p 0 6142.50p {on_0} 6195.00p {on_0} 6205.00p 0 6257.50p 0
+ 6267.50p {on_0} 6382.50p {on_0} 6392.50p 0 6445.00p 0 6455.00p {on_0} 6507.50p {on_0} 6517.50p 0 6695.00p 0 6705.00p {on_0} 6757.50p {on_0} 6767.50p 0 6945.00p 0
+ 6955.00p {on_0} 7070.00p {on_0} 7080.00p 0 7195.00p 0 7205.00p {on_0} 7320.00p {on_0} 7330.00p 0 7382.50p 0 7392.50p {on_0} 7445.00p {on_0} 7455.00p 0 7507.50p 0
+ 7517.50p {on_0} 7570.00p {on_0} 7580.00p 0 7632.50p 0 7642.50p {on_0} 7695.00p {on_0} 7705.00p 0 8132.50p 0 8142.50p {on_0} 8507.50p {on_0} 8517.50p 0 8570.00p 0
+ 8580.00p {on_0} 8882.50p {on_0} 8892.50p 0 9007.50p 0 9017.50p {on_0})
vdp_25 dp_25 dp_35 pwl(
+ 0.00p {on_25} 241.98p {on_25} 251.97p 0 257.60p 0 267.60p {on_25} 304.48p {on_25} 314.47p 0 320.10p 0 330.10p {on_25} 366.98p {on_25} 376.98p 0 382.60p 0
+ 392.60p {on_25} 429.48p {on_25} 439.48p 0 445.10p 0 455.10p {on_25} 491.98p {on_25} 501.98p 0 507.60p 0 517.60p {on_25} 554.48p {on_25} 564.48p 0 616.98p 0
+ 626.98p {on_25} 679.48p {on_25} 689.48p 0 695.10p 0 705.10p {on_25} 741.98p {on_25} 751.98p 0 757.60p 0 767.60p {on_25} 804.48p {on_25} 814.48p 0 820.10p 0
+ 830.10p {on_25} 866.98p {on_25} 876.97p 0 882.60p 0 892.60p {on_25} 929.48p {on_25} 939.48p 0 991.98p 0 1001.98p {on_25} 1007.60p {on_25} 1017.60p 0 1054.47p 0
+ 1064.48p {on_25} 1116.98p {on_25} 1126.98p 0 1132.60p 0 1142.60p {on_25} 1179.47p {on_25} 1189.48p 0 1195.10p 0 1205.10p {on_25} 1241.97p {on_25} 1251.98p 0 1257.60p 0
+ 1267.60p {on_25} 1304.47p {on_25} 1314.48p 0 1366.98p 0 1376.98p {on_25} 1429.47p {on_25} 1439.48p 0 1491.97p 0 1501.98p {on_25} 1554.48p {on_25} 1564.48p 0 1570.10p 0
+ 1580.10p {on_25} 1616.97p {on_25} 1626.98p 0 1632.60p 0 1642.60p {on_25} 1679.47p {on_25} 1689.48p 0 1741.98p 0 1751.98p {on_25} 1757.60p {on_25} 1767.60p 0 1804.47p 0
+ 1814.48p {on_25} 1820.10p {on_25} 1830.10p 0 1866.98p 0 1876.97p {on_25} 1882.60p {on_25} 1892.60p 0 1929.48p 0 1939.48p {on_25} 1991.98p {on_25} 2001.97p 0 2007.60p 0
+ 2017.60p {on_25} 2054.48p {on_25} 2064.48p 0 2116.98p 0 2126.97p {on_25} 2179.47p {on_25} 2189.47p 0 2195.10p 0 2205.10p {on_25} 2241.98p {on_25} 2251.98p 0 2257.60p 0
+ 2267.60p {on_25} 2304.48p {on_25} 2314.47p 0 2366.97p 0 2376.97p {on_25} 2429.48p {on_25} 2439.48p 0 2491.98p 0 2501.98p {on_25} 2507.60p {on_25} 2517.60p 0 2554.47p 0
+ 2564.47p {on_25} 2616.98p {on_25} 2626.98p 0 2632.60p 0 2642.60p {on_25} 2679.48p {on_25} 2689.48p 0 2741.98p 0 2751.97p {on_25} 2757.60p {on_25} 2767.60p 0 2804.48p 0
+ 2814.48p {on_25} 2820.10p {on_25} 2830.10p 0 2866.98p 0 2876.98p {on_25} 2929.48p {on_25} 2939.47p 0 2991.98p 0 3001.98p {on_25} 3054.48p {on_25} 3064.48p 0 3116.98p 0
+ 3126.97p {on_25} 3179.48p {on_25} 3189.48p 0 3195.10p 0 3205.10p {on_25} 3241.98p {on_25} 3251.98p 0 3304.48p 0 3314.47p {on_25} 3320.10p {on_25} 3330.10p 0 3366.98p 0
+ 3376.98p {on_25} 3382.60p {on_25} 3392.60p 0 3429.48p 0 3439.48p {on_25} 3445.10p {on_25} 3455.10p 0 3491.98p 0 3501.97p {on_25} 3507.60p {on_25} 3517.60p 0 3554.48p 0
+ 3564.48p {on_25} 3616.98p {on_25} 3626.98p 0 3679.48p 0 3689.47p {on_25} 3741.98p {on_25} 3751.98p 0 3757.60p 0 3767.60p {on_25} 3804.48p {on_25} 3814.48p 0 3820.10p 0
+ 3830.10p {on_25} 3866.98p {on_25} 3876.97p 0 3882.60p 0 3892.60p {on_25} 3929.48p {on_25} 3939.48p 0 3991.98p 0 4001.98p {on_25} 4007.60p {on_25} 4017.60p 0 4054.48p 0
+ 4064.47p {on_25} 4070.10p {on_25} 4080.10p 0 4116.98p 0 4126.97p {on_25} 4179.48p {on_25} 4189.48p 0 4195.10p 0 4205.10p {on_25} 4241.98p {on_25} 4251.98p 0 4257.60p 0
+ 4267.60p {on_25} 4304.48p {on_25} 4314.47p 0 4366.98p 0 4376.98p {on_25} 4429.48p {on_25} 4439.48p 0 4445.10p 0 4455.10p {on_25} 4491.98p {on_25} 4501.97p 0 4554.48p 0
+ 4564.48p {on_25} 4616.98p {on_25} 4626.98p 0 4632.60p 0 4642.60p {on_25} 4679.48p {on_25} 4689.47p 0 4741.98p 0 4751.98p {on_25} 4757.60p {on_25} 4767.60p 0 4804.48p 0
+ 4814.48p {on_25} 4866.98p {on_25} 4876.97p 0 4929.48p 0 4939.48p {on_25} 4945.10p {on_25} 4955.10p 0 4991.98p 0 5001.98p {on_25} 5054.48p {on_25} 5064.48p 0 5116.98p 0
+ 5126.98p {on_25} 5179.48p {on_25} 5189.48p 0 5241.98p 0 5251.98p {on_25} 5257.60p {on_25} 5267.60p 0 5304.48p 0 5314.48p {on_25} 5366.98p {on_25} 5376.98p 0 5429.48p 0
+ 5439.48p {on_25} 5445.10p {on_25} 5455.10p 0 5491.98p 0 5501.98p {on_25} 5507.60p {on_25} 5517.60p 0 5554.48p 0 5564.48p {on_25} 5570.10p {on_25} 5580.10p 0 5616.98p 0
+ 5626.98p {on_25} 5679.48p {on_25} 5689.48p 0 5741.98p 0 5751.98p {on_25} 5757.60p {on_25} 5767.60p 0 5804.48p 0 5814.48p {on_25} 5866.98p {on_25} 5876.98p 0 5882.60p 0
+ 5892.60p {on_25} 5929.48p {on_25} 5939.48p 0 5945.10p 0 5955.10p {on_25} 5991.98p {on_25} 6001.98p 0 6054.48p 0 6064.48p {on_25} 6070.10p {on_25} 6080.10p 0 6116.98p 0
+ 6126.98p {on_25} 6179.48p {on_25} 6189.48p 0 6241.98p 0 6251.98p {on_25} 6304.48p {on_25} 6314.48p 0 6320.10p 0 6330.10p {on_25} 6366.98p {on_25} 6376.98p 0 6429.48p 0
+ 6439.47p {on_25} 6491.98p {on_25} 6501.98p 0 6554.48p 0 6564.48p {on_25} 6570.10p {on_25} 6580.10p 0 6616.98p 0 6626.97p {on_25} 6632.60p {on_25} 6642.60p 0 6679.48p 0
+ 6689.48p {on_25} 6741.98p {on_25} 6751.98p 0 6804.48p 0 6814.47p {on_25} 6820.10p {on_25} 6830.10p 0 6866.98p 0 6876.98p {on_25} 6882.60p {on_25} 6892.60p 0 6929.48p 0
+ 6939.48p {on_25} 6991.98p {on_25} 7001.97p 0 7007.60p 0 7017.60p {on_25} 7054.48p {on_25} 7064.48p 0 7116.98p 0 7126.98p {on_25} 7132.60p {on_25} 7142.60p 0 7179.48p 0
+ 7189.48p {on_25} 7241.98p {on_25} 7251.98p 0 7257.60p 0 7267.60p {on_25} 7304.48p {on_25} 7314.48p 0 7366.98p 0 7376.98p {on_25} 7429.48p {on_25} 7439.48p 0 7491.97p 0
+ 7501.98p {on_25} 7554.48p {on_25} 7564.48p 0 7616.98p 0 7626.98p {on_25} 7679.47p {on_25} 7689.48p 0 7741.98p 0 7751.98p {on_25} 7757.60p {on_25} 7767.60p 0 7804.48p 0
+ 7814.48p {on_25} 7820.10p {on_25} 7830.10p 0 7866.98p 0 7876.98p {on_25} 7882.60p {on_25} 7892.60p 0 7929.48p 0 7939.48p {on_25} 7945.10p {on_25} 7955.10p 0 7991.98p 0
+ 8001.98p {on_25} 8007.60p {on_25} 8017.60p 0 8054.48p 0 8064.48p {on_25} 8070.10p {on_25} 8080.10p 0 8116.98p 0 8126.98p {on_25} 8179.48p {on_25} 8189.48p 0 8195.10p 0
+ 8205.10p {on_25} 8241.98p {on_25} 8251.98p 0 8257.60p 0 8267.60p {on_25} 8304.48p {on_25} 8314.48p 0 8320.10p 0 8330.10p {on_25} 8366.98p {on_25} 8376.98p 0 8382.60p 0
+ 8392.60p {on_25} 8429.48p {on_25} 8439.48p 0 8445.10p 0 8455.10p {on_25} 8491.98p {on_25} 8501.98p 0 8554.48p 0 8564.48p {on_25} 8616.98p {on_25} 8626.98p 0 8632.60p 0
+ 8642.60p {on_25} 8679.48p {on_25} 8689.48p 0 8695.10p 0 8705.10p {on_25} 8741.98p {on_25} 8751.98p 0 8757.60p 0 8767.60p {on_25} 8804.48p {on_25} 8814.48p 0 8820.10p 0
+ 8830.10p {on_25} 8866.98p {on_25} 8876.98p 0 8929.48p 0 8939.48p {on_25} 8945.10p {on_25} 8955.10p 0 8991.98p 0 9001.98p {on_25} 9054.48p {on_25} 9064.48p 0 9070.10p 0
+ 9080.10p {on_25} 9116.98p {on_25} 9126.98p 0)
vdp_35 dp_35 dp_45 pwl(
+ 0.00p {on_35} 235.83p {on_35} 245.83p 0 257.70p 0 267.70p {on_35} 298.33p {on_35} 308.33p 0 320.20p 0 330.20p {on_35} 360.83p {on_35} 370.82p 0 382.70p 0
+ 392.70p {on_35} 423.33p {on_35} 433.32p 0 445.20p 0 455.20p {on_35} 485.83p {on_35} 495.83p 0 507.70p 0 517.70p {on_35} 548.33p {on_35} 558.33p 0 610.83p 0
+ 620.82p {on_35} 673.33p {on_35} 683.33p 0 695.20p 0 705.20p {on_35} 735.83p {on_35} 745.83p 0 757.70p 0 767.70p {on_35} 798.33p {on_35} 808.33p 0 820.20p 0
+ 830.20p {on_35} 860.82p {on_35} 870.82p 0 882.70p 0 892.70p {on_35} 923.33p {on_35} 933.33p 0 985.82p 0 995.83p {on_35} 1007.70p {on_35} 1017.70p 0 1048.32p 0
+ 1058.33p {on_35} 1110.83p {on_35} 1120.83p 0 1132.70p 0 1142.70p {on_35} 1173.33p {on_35} 1183.33p 0 1195.20p 0 1205.20p {on_35} 1235.82p {on_35} 1245.83p 0 1257.70p 0
+ 1267.70p {on_35} 1298.32p {on_35} 1308.33p 0 1360.83p 0 1370.83p {on_35} 1423.33p {on_35} 1433.33p 0 1485.82p 0 1495.83p {on_35} 1548.33p {on_35} 1558.33p 0 1570.20p 0
+ 1580.20p {on_35} 1610.83p {on_35} 1620.83p 0 1632.70p 0 1642.70p {on_35} 1673.32p {on_35} 1683.33p 0 1735.83p 0 1745.83p {on_35} 1757.70p {on_35} 1767.70p 0 1798.33p 0
+ 1808.33p {on_35} 1820.20p {on_35} 1830.20p 0 1860.82p 0 1870.82p {on_35} 1882.70p {on_35} 1892.70p 0 1923.33p 0 1933.33p {on_35} 1985.83p {on_35} 1995.83p 0 2007.70p 0
+ 2017.70p {on_35} 2048.33p {on_35} 2058.33p 0 2110.83p 0 2120.83p {on_35} 2173.33p {on_35} 2183.33p 0 2195.20p 0 2205.20p {on_35} 2235.83p {on_35} 2245.83p 0 2257.70p 0
+ 2267.70p {on_35} 2298.33p {on_35} 2308.33p 0 2360.83p 0 2370.83p {on_35} 2423.33p {on_35} 2433.33p 0 2485.83p 0 2495.83p {on_35} 2507.70p {on_35} 2517.70p 0 2548.33p 0
+ 2558.33p {on_35} 2610.83p {on_35} 2620.83p 0 2632.70p 0 2642.70p {on_35} 2673.33p {on_35} 2683.33p 0 2735.83p 0 2745.83p {on_35} 2757.70p {on_35} 2767.70p 0 2798.33p 0
+ 2808.33p {on_35} 2820.20p {on_35} 2830.20p 0 2860.83p 0 2870.83p {on_35} 2923.33p {on_35} 2933.33p 0 2985.83p 0 2995.83p {on_35} 3048.33p {on_35} 3058.33p 0 3110.83p 0
+ 3120.83p {on_35} 3173.33p {on_35} 3183.33p 0 3195.20p 0 3205.20p {on_35} 3235.83p {on_35} 3245.83p 0 3298.33p 0 3308.33p {on_35} 3320.20p {on_35} 3330.20p 0 3360.83p 0
+ 3370.83p {on_35} 3382.70p {on_35} 3392.70p 0 3423.33p 0 3433.33p {on_35} 3445.20p {on_35} 3455.20p 0 3485.83p 0 3495.83p {on_35} 3507.70p {on_35} 3517.70p 0 3548.33p 0
+ 3558.33p {on_35} 3610.83p {on_35} 3620.83p 0 3673.33p 0 3683.33p {on_35} 3735.83p {on_35} 3745.83p 0 3757.70p 0 3767.70p {on_35} 3798.32p {on_35} 3808.32p 0 3820.20p 0
+ 3830.20p {on_35} 3860.83p {on_35} 3870.82p 0 3882.70p 0 3892.70p {on_35} 3923.32p {on_35} 3933.32p 0 3985.83p 0 3995.83p {on_35} 4007.70p {on_35} 4017.70p 0 4048.33p 0
+ 4058.32p {on_35} 4070.20p {on_35} 4080.20p 0 4110.82p 0 4120.82p {on_35} 4173.33p {on_35} 4183.33p 0 4195.20p 0 4205.20p {on_35} 4235.83p {on_35} 4245.82p 0 4257.70p 0
+ 4267.70p {on_35} 4298.32p {on_35} 4308.32p 0 4360.83p 0 4370.83p {on_35} 4423.33p {on_35} 4433.32p 0 4445.20p 0 4455.20p {on_35} 4485.82p {on_35} 4495.82p 0 4548.33p 0
+ 4558.33p {on_35} 4610.83p {on_35} 4620.82p 0 4632.70p 0 4642.70p {on_35} 4673.32p {on_35} 4683.32p 0 4735.83p 0 4745.83p {on_35} 4757.70p {on_35} 4767.70p 0 4798.33p 0
+ 4808.32p {on_35} 4860.82p {on_35} 4870.82p 0 4923.33p 0 4933.33p {on_35} 4945.20p {on_35} 4955.20p 0 4985.83p 0 4995.82p {on_35} 5048.32p {on_35} 5058.32p 0 5110.83p 0
+ 5120.83p {on_35} 5173.33p {on_35} 5183.32p 0 5235.82p 0 5245.82p {on_35} 5257.70p {on_35} 5267.70p 0 5298.33p 0 5308.33p {on_35} 5360.83p {on_35} 5370.82p 0 5423.32p 0
+ 5433.32p {on_35} 5445.20p {on_35} 5455.20p 0 5485.83p 0 5495.83p {on_35} 5507.70p {on_35} 5517.70p 0 5548.33p 0 5558.32p {on_35} 5570.20p {on_35} 5580.20p 0 5610.82p 0
+ 5620.82p {on_35} 5673.33p {on_35} 5683.33p 0 5735.83p 0 5745.82p {on_35} 5757.70p {on_35} 5767.70p 0 5798.32p 0 5808.32p {on_35} 5860.83p {on_35} 5870.83p 0 5882.70p 0
+ 5892.70p {on_35} 5923.33p {on_35} 5933.33p 0 5945.20p 0 5955.20p {on_35} 5985.82p {on_35} 5995.82p 0 6048.33p 0 6058.33p {on_35} 6070.20p {on_35} 6080.20p 0 6110.83p 0
+ 6120.83p {on_35} 6173.33p {on_35} 6183.32p 0 6235.83p 0 6245.83p {on_35} 6298.33p {on_35} 6308.33p 0 6320.20p 0 6330.20p {on_35} 6360.83p {on_35} 6370.82p 0 6423.32p 0
+ 6433.32p {on_35} 6485.83p {on_35} 6495.83p 0 6548.33p 0 6558.32p {on_35} 6570.20p {on_35} 6580.20p 0 6610.82p 0 6620.82p {on_35} 6632.70p {on_35} 6642.70p 0 6673.33p 0
+ 6683.33p {on_35} 6735.83p {on_35} 6745.82p 0 6798.32p 0 6808.32p {on_35} 6820.20p {on_35} 6830.20p 0 6860.83p 0 6870.83p {on_35} 6882.70p {on_35} 6892.70p 0 6923.33p 0
+ 6933.32p {on_35} 6985.82p {on_35} 6995.82p 0 7007.70p 0 7017.70p {on_35} 7048.33p {on_35} 7058.33p 0 7110.83p 0 7120.82p {on_35} 7132.70p {on_35} 7142.70p 0 7173.32p 0
+ 7183.32p {on_35} 7235.83p {on_35} 7245.83p 0 7257.70p 0 7267.70p {on_35} 7298.33p {on_35} 7308.32p 0 7360.82p 0 7370.82p {on_35} 7423.33p {on_35} 7433.33p 0 7485.83p 0
+ 7495.83p {on_35} 7548.32p {on_35} 7558.32p 0 7610.82p 0 7620.83p {on_35} 7673.32p {on_35} 7683.33p 0 7735.82p 0 7745.83p {on_35} 7757.70p {on_35} 7767.70p 0 7798.32p 0
+ 7808.33p {on_35} 7820.20p {on_35} 7830.20p 0 7860.82p 0 7870.82p {on_35} 7882.70p {on_35} 7892.70p 0 7923.32p 0 7933.32p {on_35} 7945.20p {on_35} 7955.20p 0 7985.82p 0
+ 7995.82p {on_35} 8007.70p {on_35} 8017.70p 0 8048.32p 0 8058.33p {on_35} 8070.20p {on_35} 8080.20p 0 8110.82p 0 8120.83p {on_35} 8173.32p {on_35} 8183.33p 0 8195.20p 0
+ 8205.20p {on_35} 8235.82p {on_35} 8245.83p 0 8257.70p 0 8267.70p {on_35} 8298.32p {on_35} 8308.33p 0 8320.20p 0 8330.20p {on_35} 8360.82p {on_35} 8370.82p 0 8382.70p 0
+ 8392.70p {on_35} 8423.32p {on_35} 8433.32p 0 8445.20p 0 8455.20p {on_35} 8485.82p {on_35} 8495.83p 0 8548.32p 0 8558.33p {on_35} 8610.82p {on_35} 8620.83p 0 8632.70p 0
+ 8642.70p {on_35} 8673.32p {on_35} 8683.33p 0 8695.20p 0 8705.20p {on_35} 8735.82p {on_35} 8745.83p 0 8757.70p 0 8767.70p {on_35} 8798.32p {on_35} 8808.32p 0 8820.20p 0
+ 8830.20p {on_35} 8860.82p {on_35} 8870.83p 0 8923.32p 0 8933.33p {on_35} 8945.20p {on_35} 8955.20p 0 8985.82p 0 8995.83p {on_35} 9048.32p {on_35} 9058.33p 0 9070.20p 0
+ 9080.20p {on_35} 9110.82p {on_35} 9120.83p 0)
vdp_45 dp_45 0 pwl(
+ 0.00p {on_45} 229.68p {on_45} 239.68p 0 257.80p 0 267.80p {on_45} 292.18p {on_45} 302.18p 0 320.30p 0 330.30p {on_45} 354.68p {on_45} 364.68p 0 382.80p 0
+ 392.80p {on_45} 417.18p {on_45} 427.18p 0 445.30p 0 455.30p {on_45} 479.68p {on_45} 489.67p 0 507.80p 0 517.80p {on_45} 542.18p {on_45} 552.17p 0 604.68p 0
+ 614.68p {on_45} 667.18p {on_45} 677.17p 0 695.30p 0 705.30p {on_45} 729.68p {on_45} 739.68p 0 757.80p 0 767.80p {on_45} 792.18p {on_45} 802.18p 0 820.30p 0
+ 830.30p {on_45} 854.68p {on_45} 864.68p 0 882.80p 0 892.80p {on_45} 917.18p {on_45} 927.18p 0 979.68p 0 989.68p {on_45} 1007.80p {on_45} 1017.80p 0 1042.18p 0
+ 1052.18p {on_45} 1104.67p {on_45} 1114.68p 0 1132.80p 0 1142.80p {on_45} 1167.18p {on_45} 1177.18p 0 1195.30p 0 1205.30p {on_45} 1229.68p {on_45} 1239.68p 0 1257.80p 0
+ 1267.80p {on_45} 1292.17p {on_45} 1302.18p 0 1354.68p 0 1364.68p {on_45} 1417.18p {on_45} 1427.18p 0 1479.67p 0 1489.68p {on_45} 1542.18p {on_45} 1552.18p 0 1570.30p 0
+ 1580.30p {on_45} 1604.68p {on_45} 1614.68p 0 1632.80p 0 1642.80p {on_45} 1667.18p {on_45} 1677.18p 0 1729.68p 0 1739.68p {on_45} 1757.80p {on_45} 1767.80p 0 1792.18p 0
+ 1802.18p {on_45} 1820.30p {on_45} 1830.30p 0 1854.68p 0 1864.68p {on_45} 1882.80p {on_45} 1892.80p 0 1917.18p 0 1927.17p {on_45} 1979.68p {on_45} 1989.68p 0 2007.80p 0
+ 2017.80p {on_45} 2042.18p {on_45} 2052.17p 0 2104.68p 0 2114.68p {on_45} 2167.18p {on_45} 2177.17p 0 2195.30p 0 2205.30p {on_45} 2229.68p {on_45} 2239.67p 0 2257.80p 0
+ 2267.80p {on_45} 2292.18p {on_45} 2302.18p 0 2354.68p 0 2364.67p {on_45} 2417.18p {on_45} 2427.17p 0 2479.68p 0 2489.68p {on_45} 2507.80p {on_45} 2517.80p 0 2542.18p 0
+ 2552.17p {on_45} 2604.68p {on_45} 2614.68p 0 2632.80p 0 2642.80p {on_45} 2667.18p {on_45} 2677.18p 0 2729.68p 0 2739.67p {on_45} 2757.80p {on_45} 2767.80p 0 2792.18p 0
+ 2802.18p {on_45} 2820.30p {on_45} 2830.30p 0 2854.68p 0 2864.68p {on_45} 2917.18p {on_45} 2927.17p 0 2979.68p 0 2989.68p {on_45} 3042.18p {on_45} 3052.18p 0 3104.68p 0
+ 3114.67p {on_45} 3167.18p {on_45} 3177.18p 0 3195.30p 0 3205.30p {on_45} 3229.68p {on_45} 3239.68p 0 3292.18p 0 3302.17p {on_45} 3320.30p {on_45} 3330.30p 0 3354.68p 0
+ 3364.68p {on_45} 3382.80p {on_45} 3392.80p 0 3417.18p 0 3427.17p {on_45} 3445.30p {on_45} 3455.30p 0 3479.68p 0 3489.67p {on_45} 3507.80p {on_45} 3517.80p 0 3542.18p 0
+ 3552.18p {on_45} 3604.68p {on_45} 3614.67p 0 3667.18p 0 3677.18p {on_45} 3729.67p {on_45} 3739.67p 0 3757.80p 0 3767.80p {on_45} 3792.18p {on_45} 3802.18p 0 3820.30p 0
+ 3830.30p {on_45} 3854.68p {on_45} 3864.68p 0 3882.80p 0 3892.80p {on_45} 3917.18p {on_45} 3927.18p 0 3979.68p 0 3989.68p {on_45} 4007.80p {on_45} 4017.80p 0 4042.18p 0
+ 4052.18p {on_45} 4070.30p {on_45} 4080.30p 0 4104.68p 0 4114.68p {on_45} 4167.18p {on_45} 4177.18p 0 4195.30p 0 4205.30p {on_45} 4229.68p {on_45} 4239.68p 0 4257.80p 0
+ 4267.80p {on_45} 4292.18p {on_45} 4302.18p 0 4354.68p 0 4364.68p {on_45} 4417.18p {on_45} 4427.18p 0 4445.30p 0 4455.30p {on_45} 4479.68p {on_45} 4489.68p 0 4542.18p 0
+ 4552.18p {on_45} 4604.68p {on_45} 4614.68p 0 4632.80p 0 4642.80p {on_45} 4667.18p {on_45} 4677.18p 0 4729.68p 0 4739.68p {on_45} 4757.80p {on_45} 4767.80p 0 4792.18p 0
+ 4802.18p {on_45} 4854.68p {on_45} 4864.68p 0 4917.18p 0 4927.18p {on_45} 4945.30p {on_45} 4955.30p 0 4979.68p 0 4989.68p {on_45} 5042.18p {on_45} 5052.18p 0 5104.68p 0
+ 5114.68p {on_45} 5167.18p {on_45} 5177.18p 0 5229.68p 0 5239.68p {on_45} 5257.80p {on_45} 5267.80p 0 5292.18p 0 5302.18p {on_45} 5354.68p {on_45} 5364.68p 0 5417.18p 0
+ 5427.18p {on_45} 5445.30p {on_45} 5455.30p 0 5479.68p 0 5489.68p {on_45} 5507.80p {on_45} 5517.80p 0 5542.18p 0 5552.18p {on_45} 5570.30p {on_45} 5580.30p 0 5604.68p 0
+ 5614.68p {on_45} 5667.18p {on_45} 5677.18p 0 5729.68p 0 5739.68p {on_45} 5757.80p {on_45} 5767.80p 0 5792.18p 0 5802.18p {on_45} 5854.68p {on_45} 5864.68p 0 5882.80p 0
+ 5892.80p {on_45} 5917.18p {on_45} 5927.18p 0 5945.30p 0 5955.30p {on_45} 5979.68p {on_45} 5989.68p 0 6042.18p 0 6052.18p {on_45} 6070.30p {on_45} 6080.30p 0 6104.68p 0
+ 6114.68p {on_45} 6167.18p {on_45} 6177.18p 0 6229.68p 0 6239.68p {on_45} 6292.18p {on_45} 6302.18p 0 6320.30p 0 6330.30p {on_45} 6354.68p {on_45} 6364.68p 0 6417.18p 0
+ 6427.18p {on_45} 6479.68p {on_45} 6489.68p 0 6542.18p 0 6552.18p {on_45} 6570.30p {on_45} 6580.30p 0 6604.68p 0 6614.68p {on_45} 6632.80p {on_45} 6642.80p 0 6667.18p 0
+ 6677.18p {on_45} 6729.68p {on_45} 6739.68p 0 6792.18p 0 6802.18p {on_45} 6820.30p {on_45} 6830.30p 0 6854.68p 0 6864.68p {on_45} 6882.80p {on_45} 6892.80p 0 6917.18p 0
+ 6927.18p {on_45} 6979.68p {on_45} 6989.68p 0 7007.80p 0 7017.80p {on_45} 7042.18p {on_45} 7052.18p 0 7104.68p 0 7114.68p {on_45} 7132.80p {on_45} 7142.80p 0 7167.18p 0
+ 7177.18p {on_45} 7229.68p {on_45} 7239.68p 0 7257.80p 0 7267.80p {on_45} 7292.18p {on_45} 7302.18p 0 7354.68p 0 7364.68p {on_45} 7417.18p {on_45} 7427.18p 0 7479.67p 0
+ 7489.68p {on_45} 7542.17p {on_45} 7552.18p 0 7604.68p 0 7614.68p {on_45} 7667.17p {on_45} 7677.18p 0 7729.67p 0 7739.68p {on_45} 7757.80p {on_45} 7767.80p 0 7792.17p 0
+ 7802.18p {on_45} 7820.30p {on_45} 7830.30p 0 7854.67p 0 7864.68p {on_45} 7882.80p {on_45} 7892.80p 0 7917.17p 0 7927.18p {on_45} 7945.30p {on_45} 7955.30p 0 7979.67p 0
+ 7989.67p {on_45} 8007.80p {on_45} 8017.80p 0 8042.17p 0 8052.18p {on_45} 8070.30p {on_45} 8080.30p 0 8104.67p 0 8114.68p {on_45} 8167.17p {on_45} 8177.18p 0 8195.30p 0
+ 8205.30p {on_45} 8229.67p {on_45} 8239.68p 0 8257.80p 0 8267.80p {on_45} 8292.17p {on_45} 8302.17p 0 8320.30p 0 8330.30p {on_45} 8354.67p {on_45} 8364.67p 0 8382.80p 0
+ 8392.80p {on_45} 8417.17p {on_45} 8427.17p 0 8445.30p 0 8455.30p {on_45} 8479.67p {on_45} 8489.68p 0 8542.17p 0 8552.18p {on_45} 8604.67p {on_45} 8614.68p 0 8632.80p 0
+ 8642.80p {on_45} 8667.17p {on_45} 8677.17p 0 8695.30p 0 8705.30p {on_45} 8729.67p {on_45} 8739.67p 0 8757.80p 0 8767.80p {on_45} 8792.17p {on_45} 8802.17p 0 8820.30p 0
+ 8830.30p {on_45} 8854.67p {on_45} 8864.68p 0 8917.17p 0 8927.18p {on_45} 8945.30p {on_45} 8955.30p 0 8979.67p 0 8989.68p {on_45} 9042.17p {on_45} 9052.17p 0 9070.30p 0
+ 9080.30p {on_45} 9104.67p {on_45} 9114.67p 0)
vdn_0 dn dn_25 pwl(
+ 0.00p 0 570.00p 0 580.00p {on_0} 632.50p {on_0} 642.50p 0 945.00p 0 955.00p {on_0} 1070.00p {on_0} 1080.00p 0 1320.00p 0 1330.00p {on_0} 1382.50p {on_0}
+ 1392.50p 0 1445.00p 0 1455.00p {on_0} 1507.50p {on_0} 1517.50p 0 1695.00p 0 1705.00p {on_0} 1945.00p {on_0} 1955.00p 0 2070.00p 0 2080.00p {on_0} 2132.50p {on_0}
+ 2142.50p 0 2320.00p 0 2330.00p {on_0} 2382.50p {on_0} 2392.50p 0 2445.00p 0 2455.00p {on_0} 2570.00p {on_0} 2580.00p 0 2695.00p 0 2705.00p {on_0} 2882.50p {on_0}
+ 2892.50p 0 2945.00p 0 2955.00p {on_0} 3007.50p {on_0} 3017.50p 0 3070.00p 0 3080.00p {on_0} 3132.50p {on_0} 3142.50p 0 3257.50p 0 3267.50p {on_0} 3570.00p {on_0}
+ 3580.00p 0 3632.50p 0 3642.50p {on_0} 3695.00p {on_0} 3705.00p 0 3945.00p 0 3955.00p {on_0} 4132.50p {on_0} 4142.50p 0 4320.00p 0 4330.00p {on_0} 4382.50p {on_0}
+ 4392.50p 0 4507.50p 0 4517.50p {on_0} 4570.00p {on_0} 4580.00p 0 4695.00p 0 4705.00p {on_0} 4820.00p {on_0} 4830.00p 0 4882.50p 0 4892.50p {on_0} 5007.50p {on_0}
+ 5017.50p 0 5070.00p 0 5080.00p {on_0} 5132.50p {on_0} 5142.50p 0 5195.00p 0 5205.00p {on_0} 5320.00p {on_0} 5330.00p 0 5382.50p 0 5392.50p {on_0} 5632.50p {on_0}
+ 5642.50p 0 5695.00p 0 5705.00p {on_0} 5820.00p {on_0} 5830.00p 0 6007.50p 0 6017.50p {on_0} 6132.50p {on_0} 6142.50p 0 6195.00p 0 6205.00p {on_0} 6257.50p {on_0}
+ 6267.50p 0 6382.50p 0 6392.50p {on_0} 6445.00p {on_0} 6455.00p 0 6507.50p 0 6517.50p {on_0} 6695.00p {on_0} 6705.00p 0 6757.50p 0 6767.50p {on_0} 6945.00p {on_0}
+ 6955.00p 0 7070.00p 0 7080.00p {on_0} 7195.00p {on_0} 7205.00p 0 7320.00p 0 7330.00p {on_0} 7382.50p {on_0} 7392.50p 0 7445.00p 0 7455.00p {on_0} 7507.50p {on_0}
+ 7517.50p 0 7570.00p 0 7580.00p {on_0} 7632.50p {on_0} 7642.50p 0 7695.00p 0 7705.00p {on_0} 8132.50p {on_0} 8142.50p 0 8507.50p 0 8517.50p {on_0} 8570.00p {on_0}
+ 8580.00p 0 8882.50p 0 8892.50p {on_0} 9007.50p {on_0} 9017.50p 0)
vdn_25 dn_25 dn_35 pwl(
+ 0.00p 0 241.98p 0 251.97p {on_25} 257.60p {on_25} 267.60p 0 304.48p 0 314.47p {on_25} 320.10p {on_25} 330.10p 0 366.98p 0 376.98p {on_25} 382.60p {on_25}
+ 392.60p 0 429.48p 0 439.48p {on_25} 445.10p {on_25} 455.10p 0 491.98p 0 501.98p {on_25} 507.60p {on_25} 517.60p 0 554.48p 0 564.48p {on_25} 616.98p {on_25}
+ 626.98p 0 679.48p 0 689.48p {on_25} 695.10p {on_25} 705.10p 0 741.98p 0 751.98p {on_25} 757.60p {on_25} 767.60p 0 804.48p 0 814.48p {on_25} 820.10p {on_25}
+ 830.10p 0 866.98p 0 876.97p {on_25} 882.60p {on_25} 892.60p 0 929.48p 0 939.48p {on_25} 991.98p {on_25} 1001.98p 0 1007.60p 0 1017.60p {on_25} 1054.47p {on_25}
+ 1064.48p 0 1116.98p 0 1126.98p {on_25} 1132.60p {on_25} 1142.60p 0 1179.47p 0 1189.48p {on_25} 1195.10p {on_25} 1205.10p 0 1241.97p 0 1251.98p {on_25} 1257.60p {on_25}
+ 1267.60p 0 1304.47p 0 1314.48p {on_25} 1366.98p {on_25} 1376.98p 0 1429.47p 0 1439.48p {on_25} 1491.97p {on_25} 1501.98p 0 1554.48p 0 1564.48p {on_25} 1570.10p {on_25}
+ 1580.10p 0 1616.97p 0 1626.98p {on_25} 1632.60p {on_25} 1642.60p 0 1679.47p 0 1689.48p {on_25} 1741.98p {on_25} 1751.98p 0 1757.60p 0 1767.60p {on_25} 1804.47p {on_25}
+ 1814.48p 0 1820.10p 0 1830.10p {on_25} 1866.98p {on_25} 1876.97p 0 1882.60p 0 1892.60p {on_25} 1929.48p {on_25} 1939.48p 0 1991.98p 0 2001.97p {on_25} 2007.60p {on_25}
+ 2017.60p 0 2054.48p 0 2064.48p {on_25} 2116.98p {on_25} 2126.97p 0 2179.47p 0 2189.47p {on_25} 2195.10p {on_25} 2205.10p 0 2241.98p 0 2251.98p {on_25} 2257.60p {on_25}
+ 2267.60p 0 2304.48p 0 2314.47p {on_25} 2366.97p {on_25} 2376.97p 0 2429.48p 0 2439.48p {on_25} 2491.98p {on_25} 2501.98p 0 2507.60p 0 2517.60p {on_25} 2554.47p {on_25}
+ 2564.47p 0 2616.98p 0 2626.98p {on_25} 2632.60p {on_25} 2642.60p 0 2679.48p 0 2689.48p {on_25} 2741.98p {on_25} 2751.97p 0 2757.60p 0 2767.60p {on_25} 2804.48p {on_25}
+ 2814.48p 0 2820.10p 0 2830.10p {on_25} 2866.98p {on_25} 2876.98p 0 2929.48p 0 2939.47p {on_25} 2991.98p {on_25} 3001.98p 0 3054.48p 0 3064.48p {on_25} 3116.98p {on_25}
+ 3126.97p 0 3179.48p 0 3189.48p {on_25} 3195.10p {on_25} 3205.10p 0 3241.98p 0 3251.98p {on_25} 3304.48p {on_25} 3314.47p 0 3320.10p 0 3330.10p {on_25} 3366.98p {on_25}
+ 3376.98p 0 3382.60p 0 3392.60p {on_25} 3429.48p {on_25} 3439.48p 0 3445.10p 0 3455.10p {on_25} 3491.98p {on_25} 3501.97p 0 3507.60p 0 3517.60p {on_25} 3554.48p {on_25}
+ 3564.48p 0 3616.98p 0 3626.98p {on_25} 3679.48p {on_25} 3689.47p 0 3741.98p 0 3751.98p {on_25} 3757.60p {on_25} 3767.60p 0 3804.48p 0 3814.48p {on_25} 3820.10p {on_25}
+ 3830.10p 0 3866.98p 0 3876.97p {on_25} 3882.60p {on_25} 3892.60p 0 3929.48p 0 3939.48p {on_25} 3991.98p {on_25} 4001.98p 0 4007.60p 0 4017.60p {on_25} 4054.48p {on_25}
+ 4064.47p 0 4070.10p 0 4080.10p {on_25} 4116.98p {on_25} 4126.97p 0 4179.48p 0 4189.48p {on_25} 4195.10p {on_25} 4205.10p 0 4241.98p 0 4251.98p {on_25} 4257.60p {on_25}
+ 4267.60p 0 4304.48p 0 4314.47p {on_25} 4366.98p {on_25} 4376.98p 0 4429.48p 0 4439.48p {on_25} 4445.10p {on_25} 4455.10p 0 4491.98p 0 4501.97p {on_25} 4554.48p {on_25}
+ 4564.48p 0 4616.98p 0 4626.98p {on_25} 4632.60p {on_25} 4642.60p 0 4679.48p 0 4689.47p {on_25} 4741.98p {on_25} 4751.98p 0 4757.60p 0 4767.60p {on_25} 4804.48p {on_25}
+ 4814.48p 0 4866.98p 0 4876.97p {on_25} 4929.48p {on_25} 4939.48p 0 4945.10p 0 4955.10p {on_25} 4991.98p {on_25} 5001.98p 0 5054.48p 0 5064.48p {on_25} 5116.98p {on_25}
+ 5126.98p 0 5179.48p 0 5189.48p {on_25} 5241.98p {on_25} 5251.98p 0 5257.60p 0 5267.60p {on_25} 5304.48p {on_25} 5314.48p 0 5366.98p 0 5376.98p {on_25} 5429.48p {on_25}
+ 5439.48p 0 5445.10p 0 5455.10p {on_25} 5491.98p {on_25} 5501.98p 0 5507.60p 0 5517.60p {on_25} 5554.48p {on_25} 5564.48p 0 5570.10p 0 5580.10p {on_25} 5616.98p {on_25}
+ 5626.98p 0 5679.48p 0 5689.48p {on_25} 5741.98p {on_25} 5751.98p 0 5757.60p 0 5767.60p {on_25} 5804.48p {on_25} 5814.48p 0 5866.98p 0 5876.98p {on_25} 5882.60p {on_25}
+ 5892.60p 0 5929.48p 0 5939.48p {on_25} 5945.10p {on_25} 5955.10p 0 5991.98p 0 6001.98p {on_25} 6054.48p {on_25} 6064.48p 0 6070.10p 0 6080.10p {on_25} 6116.98p {on_25}
+ 6126.98p 0 6179.48p 0 6189.48p {on_25} 6241.98p {on_25} 6251.98p 0 6304.48p 0 6314.48p {on_25} 6320.10p {on_25} 6330.10p 0 6366.98p 0 6376.98p {on_25} 6429.48p {on_25}
+ 6439.47p 0 6491.98p 0 6501.98p {on_25} 6554.48p {on_25} 6564.48p 0 6570.10p 0 6580.10p {on_25} 6616.98p {on_25} 6626.97p 0 6632.60p 0 6642.60p {on_25} 6679.48p {on_25}
+ 6689.48p 0 6741.98p 0 6751.98p {on_25} 6804.48p {on_25} 6814.47p 0 6820.10p 0 6830.10p {on_25} 6866.98p {on_25} 6876.98p 0 6882.60p 0 6892.60p {on_25} 6929.48p {on_25}
+ 6939.48p 0 6991.98p 0 7001.97p {on_25} 7007.60p {on_25} 7017.60p 0 7054.48p 0 7064.48p {on_25} 7116.98p {on_25} 7126.98p 0 7132.60p 0 7142.60p {on_25} 7179.48p {on_25}
+ 7189.48p 0 7241.98p 0 7251.98p {on_25} 7257.60p {on_25} 7267.60p 0 7304.48p 0 7314.48p {on_25} 7366.98p {on_25} 7376.98p 0 7429.48p 0 7439.48p {on_25} 7491.97p {on_25}
+ 7501.98p 0 7554.48p 0 7564.48p {on_25} 7616.98p {on_25} 7626.98p 0 7679.47p 0 7689.48p {on_25} 7741.98p {on_25} 7751.98p 0 7757.60p 0 7767.60p {on_25} 7804.48p {on_25}
+ 7814.48p 0 7820.10p 0 7830.10p {on_25} 7866.98p {on_25} 7876.98p 0 7882.60p 0 7892.60p {on_25} 7929.48p {on_25} 7939.48p 0 7945.10p 0 7955.10p {on_25} 7991.98p {on_25}
+ 8001.98p 0 8007.60p 0 8017.60p {on_25} 8054.48p {on_25} 8064.48p 0 8070.10p 0 8080.10p {on_25} 8116.98p {on_25} 8126.98p 0 8179.48p 0 8189.48p {on_25} 8195.10p {on_25}
+ 8205.10p 0 8241.98p 0 8251.98p {on_25} 8257.60p {on_25} 8267.60p 0 8304.48p 0 8314.48p {on_25} 8320.10p {on_25} 8330.10p 0 8366.98p 0 8376.98p {on_25} 8382.60p {on_25}
+ 8392.60p 0 8429.48p 0 8439.48p {on_25} 8445.10p {on_25} 8455.10p 0 8491.98p 0 8501.98p {on_25} 8554.48p {on_25} 8564.48p 0 8616.98p 0 8626.98p {on_25} 8632.60p {on_25}
+ 8642.60p 0 8679.48p 0 8689.48p {on_25} 8695.10p {on_25} 8705.10p 0 8741.98p 0 8751.98p {on_25} 8757.60p {on_25} 8767.60p 0 8804.48p 0 8814.48p {on_25} 8820.10p {on_25}
+ 8830.10p 0 8866.98p 0 8876.98p {on_25} 8929.48p {on_25} 8939.48p 0 8945.10p 0 8955.10p {on_25} 8991.98p {on_25} 9001.98p 0 9054.48p 0 9064.48p {on_25} 9070.10p {on_25}
+ 9080.10p 0 9116.98p 0 9126.98p {on_25})
vdn_35 dn_35 dn_45 pwl(
+ 0.00p 0 235.83p 0 245.83p {on_35} 257.70p {on_35} 267.70p 0 298.33p 0 308.33p {on_35} 320.20p {on_35} 330.20p 0 360.83p 0 370.82p {on_35} 382.70p {on_35}
+ 392.70p 0 423.33p 0 433.32p {on_35} 445.20p {on_35} 455.20p 0 485.83p 0 495.83p {on_35} 507.70p {on_35} 517.70p 0 548.33p 0 558.33p {on_35} 610.83p {on_35}
+ 620.82p 0 673.33p 0 683.33p {on_35} 695.20p {on_35} 705.20p 0 735.83p 0 745.83p {on_35} 757.70p {on_35} 767.70p 0 798.33p 0 808.33p {on_35} 820.20p {on_35}
+ 830.20p 0 860.82p 0 870.82p {on_35} 882.70p {on_35} 892.70p 0 923.33p 0 933.33p {on_35} 985.82p {on_35} 995.83p 0 1007.70p 0 1017.70p {on_35} 1048.32p {on_35}
+ 1058.33p 0 1110.83p 0 1120.83p {on_35} 1132.70p {on_35} 1142.70p 0 1173.33p 0 1183.33p {on_35} 1195.20p {on_35} 1205.20p 0 1235.82p 0 1245.83p {on_35} 1257.70p {on_35}
+ 1267.70p 0 1298.32p 0 1308.33p {on_35} 1360.83p {on_35} 1370.83p 0 1423.33p 0 1433.33p {on_35} 1485.82p {on_35} 1495.83p 0 1548.33p 0 1558.33p {on_35} 1570.20p {on_35}
+ 1580.20p 0 1610.83p 0 1620.83p {on_35} 1632.70p {on_35} 1642.70p 0 1673.32p 0 1683.33p {on_35} 1735.83p {on_35} 1745.83p 0 1757.70p 0 1767.70p {on_35} 1798.33p {on_35}
+ 1808.33p 0 1820.20p 0 1830.20p {on_35} 1860.82p {on_35} 1870.82p 0 1882.70p 0 1892.70p {on_35} 1923.33p {on_35} 1933.33p 0 1985.83p 0 1995.83p {on_35} 2007.70p {on_35}
+ 2017.70p 0 2048.33p 0 2058.33p {on_35} 2110.83p {on_35} 2120.83p 0 2173.33p 0 2183.33p {on_35} 2195.20p {on_35} 2205.20p 0 2235.83p 0 2245.83p {on_35} 2257.70p {on_35}
+ 2267.70p 0 2298.33p 0 2308.33p {on_35} 2360.83p {on_35} 2370.83p 0 2423.33p 0 2433.33p {on_35} 2485.83p {on_35} 2495.83p 0 2507.70p 0 2517.70p {on_35} 2548.33p {on_35}
+ 2558.33p 0 2610.83p 0 2620.83p {on_35} 2632.70p {on_35} 2642.70p 0 2673.33p 0 2683.33p {on_35} 2735.83p {on_35} 2745.83p 0 2757.70p 0 2767.70p {on_35} 2798.33p {on_35}
+ 2808.33p 0 2820.20p 0 2830.20p {on_35} 2860.83p {on_35} 2870.83p 0 2923.33p 0 2933.33p {on_35} 2985.83p {on_35} 2995.83p 0 3048.33p 0 3058.33p {on_35} 3110.83p {on_35}
+ 3120.83p 0 3173.33p 0 3183.33p {on_35} 3195.20p {on_35} 3205.20p 0 3235.83p 0 3245.83p {on_35} 3298.33p {on_35} 3308.33p 0 3320.20p 0 3330.20p {on_35} 3360.83p {on_35}
+ 3370.83p 0 3382.70p 0 3392.70p {on_35} 3423.33p {on_35} 3433.33p 0 3445.20p 0 3455.20p {on_35} 3485.83p {on_35} 3495.83p 0 3507.70p 0 3517.70p {on_35} 3548.33p {on_35}
+ 3558.33p 0 3610.83p 0 3620.83p {on_35} 3673.33p {on_35} 3683.33p 0 3735.83p 0 3745.83p {on_35} 3757.70p {on_35} 3767.70p 0 3798.32p 0 3808.32p {on_35} 3820.20p {on_35}
+ 3830.20p 0 3860.83p 0 3870.82p {on_35} 3882.70p {on_35} 3892.70p 0 3923.32p 0 3933.32p {on_35} 3985.83p {on_35} 3995.83p 0 4007.70p 0 4017.70p {on_35} 4048.33p {on_35}
+ 4058.32p 0 4070.20p 0 4080.20p {on_35} 4110.82p {on_35} 4120.82p 0 4173.33p 0 4183.33p {on_35} 4195.20p {on_35} 4205.20p 0 4235.83p 0 4245.82p {on_35} 4257.70p {on_35}
+ 4267.70p 0 4298.32p 0 4308.32p {on_35} 4360.83p {on_35} 4370.83p 0 4423.33p 0 4433.32p {on_35} 4445.20p {on_35} 4455.20p 0 4485.82p 0 4495.82p {on_35} 4548.33p {on_35}
+ 4558.33p 0 4610.83p 0 4620.82p {on_35} 4632.70p {on_35} 4642.70p 0 4673.32p 0 4683.32p {on_35} 4735.83p {on_35} 4745.83p 0 4757.70p 0 4767.70p {on_35} 4798.33p {on_35}
+ 4808.32p 0 4860.82p 0 4870.82p {on_35} 4923.33p {on_35} 4933.33p 0 4945.20p 0 4955.20p {on_35} 4985.83p {on_35} 4995.82p 0 5048.32p 0 5058.32p {on_35} 5110.83p {on_35}
+ 5120.83p 0 5173.33p 0 5183.32p {on_35} 5235.82p {on_35} 5245.82p 0 5257.70p 0 5267.70p {on_35} 5298.33p {on_35} 5308.33p 0 5360.83p 0 5370.82p {on_35} 5423.32p {on_35}
+ 5433.32p 0 5445.20p 0 5455.20p {on_35} 5485.83p {on_35} 5495.83p 0 5507.70p 0 5517.70p {on_35} 5548.33p {on_35} 5558.32p 0 5570.20p 0 5580.20p {on_35} 5610.82p {on_35}
+ 5620.82p 0 5673.33p 0 5683.33p {on_35} 5735.83p {on_35} 5745.82p 0 5757.70p 0 5767.70p {on_35} 5798.32p {on_35} 5808.32p 0 5860.83p 0 5870.83p {on_35} 5882.70p {on_35}
+ 5892.70p 0 5923.33p 0 5933.33p {on_35} 5945.20p {on_35} 5955.20p 0 5985.82p 0 5995.82p {on_35} 6048.33p {on_35} 6058.33p 0 6070.20p 0 6080.20p {on_35} 6110.83p {on_35}
+ 6120.83p 0 6173.33p 0 6183.32p {on_35} 6235.83p {on_35} 6245.83p 0 6298.33p 0 6308.33p {on_35} 6320.20p {on_35} 6330.20p 0 6360.83p 0 6370.82p {on_35} 6423.32p {on_35}
+ 6433.32p 0 6485.83p 0 6495.83p {on_35} 6548.33p {on_35} 6558.32p 0 6570.20p 0 6580.20p {on_35} 6610.82p {on_35} 6620.82p 0 6632.70p 0 6642.70p {on_35} 6673.33p {on_35}
+ 6683.33p 0 6735.83p 0 6745.82p {on_35} 6798.32p {on_35} 6808.32p 0 6820.20p 0 6830.20p {on_35} 6860.83p {on_35} 6870.83p 0 6882.70p 0 6892.70p {on_35} 6923.33p {on_35}
+ 6933.32p 0 6985.82p 0 6995.82p {on_35} 7007.70p {on_35} 7017.70p 0 7048.33p 0 7058.33p {on_35} 7110.83p {on_35} 7120.82p 0 7132.70p 0 7142.70p {on_35} 7173.32p {on_35}
+ 7183.32p 0 7235.83p 0 7245.83p {on_35} 7257.70p {on_35} 7267.70p 0 7298.33p 0 7308.32p {on_35} 7360.82p {on_35} 7370.82p 0 7423.33p 0 7433.33p {on_35} 7485.83p {on_35}
+ 7495.83p 0 7548.32p 0 7558.32p {on_35} 7610.82p {on_35} 7620.83p 0 7673.32p 0 7683.33p {on_35} 7735.82p {on_35} 7745.83p 0 7757.70p 0 7767.70p {on_35} 7798.32p {on_35}
+ 7808.33p 0 7820.20p 0 7830.20p {on_35} 7860.82p {on_35} 7870.82p 0 7882.70p 0 7892.70p {on_35} 7923.32p {on_35} 7933.32p 0 7945.20p 0 7955.20p {on_35} 7985.82p {on_35}
+ 7995.82p 0 8007.70p 0 8017.70p {on_35} 8048.32p {on_35} 8058.33p 0 8070.20p 0 8080.20p {on_35} 8110.82p {on_35} 8120.83p 0 8173.32p 0 8183.33p {on_35} 8195.20p {on_35}
+ 8205.20p 0 8235.82p 0 8245.83p {on_35} 8257.70p {on_35} 8267.70p 0 8298.32p 0 8308.33p {on_35} 8320.20p {on_35} 8330.20p 0 8360.82p 0 8370.82p {on_35} 8382.70p {on_35}
+ 8392.70p 0 8423.32p 0 8433.32p {on_35} 8445.20p {on_35} 8455.20p 0 8485.82p 0 8495.83p {on_35} 8548.32p {on_35} 8558.33p 0 8610.82p 0 8620.83p {on_35} 8632.70p {on_35}
+ 8642.70p 0 8673.32p 0 8683.33p {on_35} 8695.20p {on_35} 8705.20p 0 8735.82p 0 8745.83p {on_35} 8757.70p {on_35} 8767.70p 0 8798.32p 0 8808.32p {on_35} 8820.20p {on_35}
+ 8830.20p 0 8860.82p 0 8870.83p {on_35} 8923.32p {on_35} 8933.33p 0 8945.20p 0 8955.20p {on_35} 8985.82p {on_35} 8995.83p 0 9048.32p 0 9058.33p {on_35} 9070.20p {on_35}
+ 9080.20p 0 9110.82p 0 9120.83p {on_35})
vdn_45 dn_45 0 pwl(
+ 0.00p 0 229.68p 0 239.68p {on_45} 257.80p {on_45} 267.80p 0 292.18p 0 302.18p {on_45} 320.30p {on_45} 330.30p 0 354.68p 0 364.68p {on_45} 382.80p {on_45}
+ 392.80p 0 417.18p 0 427.18p {on_45} 445.30p {on_45} 455.30p 0 479.68p 0 489.67p {on_45} 507.80p {on_45} 517.80p 0 542.18p 0 552.17p {on_45} 604.68p {on_45}
+ 614.68p 0 667.18p 0 677.17p {on_45} 695.30p {on_45} 705.30p 0 729.68p 0 739.68p {on_45} 757.80p {on_45} 767.80p 0 792.18p 0 802.18p {on_45} 820.30p {on_45}
+ 830.30p 0 854.68p 0 864.68p {on_45} 882.80p {on_45} 892.80p 0 917.18p 0 927.18p {on_45} 979.68p {on_45} 989.68p 0 1007.80p 0 1017.80p {on_45} 1042.18p {on_45}
+ 1052.18p 0 1104.67p 0 1114.68p {on_45} 1132.80p {on_45} 1142.80p 0 1167.18p 0 1177.18p {on_45} 1195.30p {on_45} 1205.30p 0 1229.68p 0 1239.68p {on_45} 1257.80p {on_45}
+ 1267.80p 0 1292.17p 0 1302.18p {on_45} 1354.68p {on_45} 1364.68p 0 1417.18p 0 1427.18p {on_45} 1479.67p {on_45} 1489.68p 0 1542.18p 0 1552.18p {on_45} 1570.30p {on_45}
+ 1580.30p 0 1604.68p 0 1614.68p {on_45} 1632.80p {on_45} 1642.80p 0 1667.18p 0 1677.18p {on_45} 1729.68p {on_45} 1739.68p 0 1757.80p 0 1767.80p {on_45} 1792.18p {on_45}
+ 1802.18p 0 1820.30p 0 1830.30p {on_45} 1854.68p {on_45} 1864.68p 0 1882.80p 0 1892.80p {on_45} 1917.18p {on_45} 1927.17p 0 1979.68p 0 1989.68p {on_45} 2007.80p {on_45}
+ 2017.80p 0 2042.18p 0 2052.17p {on_45} 2104.68p {on_45} 2114.68p 0 2167.18p 0 2177.17p {on_45} 2195.30p {on_45} 2205.30p 0 2229.68p 0 2239.67p {on_45} 2257.80p {on_45}
+ 2267.80p 0 2292.18p 0 2302.18p {on_45} 2354.68p {on_45} 2364.67p 0 2417.18p 0 2427.17p {on_45} 2479.68p {on_45} 2489.68p 0 2507.80p 0 2517.80p {on_45} 2542.18p {on_45}
+ 2552.17p 0 2604.68p 0 2614.68p {on_45} 2632.80p {on_45} 2642.80p 0 2667.18p 0 2677.18p {on_45} 2729.68p {on_45} 2739.67p 0 2757.80p 0 2767.80p {on_45} 2792.18p {on_45}
+ 2802.18p 0 2820.30p 0 2830.30p {on_45} 2854.68p {on_45} 2864.68p 0 2917.18p 0 2927.17p {on_45} 2979.68p {on_45} 2989.68p 0 3042.18p 0 3052.18p {on_45} 3104.68p {on_45}
+ 3114.67p 0 3167.18p 0 3177.18p {on_45} 3195.30p {on_45} 3205.30p 0 3229.68p 0 3239.68p {on_45} 3292.18p {on_45} 3302.17p 0 3320.30p 0 3330.30p {on_45} 3354.68p {on_45}
+ 3364.68p 0 3382.80p 0 3392.80p {on_45} 3417.18p {on_45} 3427.17p 0 3445.30p 0 3455.30p {on_45} 3479.68p {on_45} 3489.67p 0 3507.80p 0 3517.80p {on_45} 3542.18p {on_45}
+ 3552.18p 0 3604.68p 0 3614.67p {on_45} 3667.18p {on_45} 3677.18p 0 3729.67p 0 3739.67p {on_45} 3757.80p {on_45} 3767.80p 0 3792.18p 0 3802.18p {on_45} 3820.30p {on_45}
+ 3830.30p 0 3854.68p 0 3864.68p {on_45} 3882.80p {on_45} 3892.80p 0 3917.18p 0 3927.18p {on_45} 3979.68p {on_45} 3989.68p 0 4007.80p 0 4017.80p {on_45} 4042.18p {on_45}
+ 4052.18p 0 4070.30p 0 4080.30p {on_45} 4104.68p {on_45} 4114.68p 0 4167.18p 0 4177.18p {on_45} 4195.30p {on_45} 4205.30p 0 4229.68p 0 4239.68p {on_45} 4257.80p {on_45}
+ 4267.80p 0 4292.18p 0 4302.18p {on_45} 4354.68p {on_45} 4364.68p 0 4417.18p 0 4427.18p {on_45} 4445.30p {on_45} 4455.30p 0 4479.68p 0 4489.68p {on_45} 4542.18p {on_45}
+ 4552.18p 0 4604.68p 0 4614.68p {on_45} 4632.80p {on_45} 4642.80p 0 4667.18p 0 4677.18p {on_45} 4729.68p {on_45} 4739.68p 0 4757.80p 0 4767.80p {on_45} 4792.18p {on_45}
+ 4802.18p 0 4854.68p 0 4864.68p {on_45} 4917.18p {on_45} 4927.18p 0 4945.30p 0 4955.30p {on_45} 4979.68p {on_45} 4989.68p 0 5042.18p 0 5052.18p {on_45} 5104.68p {on_45}
+ 5114.68p 0 5167.18p 0 5177.18p {on_45} 5229.68p {on_45} 5239.68p 0 5257.80p 0 5267.80p {on_45} 5292.18p {on_45} 5302.18p 0 5354.68p 0 5364.68p {on_45} 5417.18p {on_45}
+ 5427.18p 0 5445.30p 0 5455.30p {on_45} 5479.68p {on_45} 5489.68p 0 5507.80p 0 5517.80p {on_45} 5542.18p {on_45} 5552.18p 0 5570.30p 0 5580.30p {on_45} 5604.68p {on_45}
+ 5614.68p 0 5667.18p 0 5677.18p {on_45} 5729.68p {on_45} 5739.68p 0 5757.80p 0 5767.80p {on_45} 5792.18p {on_45} 5802.18p 0 5854.68p 0 5864.68p {on_45} 5882.80p {on_45}
+ 5892.80p 0 5917.18p 0 5927.18p {on_45} 5945.30p {on_45} 5955.30p 0 5979.68p 0 5989.68p {on_45} 6042.18p {on_45} 6052.18p 0 6070.30p 0 6080.30p {on_45} 6104.68p {on_45}
+ 6114.68p 0 6167.18p 0 6177.18p {on_45} 6229.68p {on_45} 6239.68p 0 6292.18p 0 6302.18p {on_45} 6320.30p {on_45} 6330.30p 0 6354.68p 0 6364.68p {on_45} 6417.18p {on_45}
+ 6427.18p 0 6479.68p 0 6489.68p {on_45} 6542.18p {on_45} 6552.18p 0 6570.30p 0 6580.30p {on_45} 6604.68p {on_45} 6614.68p 0 6632.80p 0 6642.80p {on_45} 6667.18p {on_45}
+ 6677.18p 0 6729.68p 0 6739.68p {on_45} 6792.18p {on_45} 6802.18p 0 6820.30p 0 6830.30p {on_45} 6854.68p {on_45} 6864.68p 0 6882.80p 0 6892.80p {on_45} 6917.18p {on_45}
+ 6927.18p 0 6979.68p 0 6989.68p {on_45} 7007.80p {on_45} 7017.80p 0 7042.18p 0 7052.18p {on_45} 7104.68p {on_45} 7114.68p 0 7132.80p 0 7142.80p {on_45} 7167.18p {on_45}
+ 7177.18p 0 7229.68p 0 7239.68p {on_45} 7257.80p {on_45} 7267.80p 0 7292.18p 0 7302.18p {on_45} 7354.68p {on_45} 7364.68p 0 7417.18p 0 7427.18p {on_45} 7479.67p {on_45}
+ 7489.68p 0 7542.17p 0 7552.18p {on_45} 7604.68p {on_45} 7614.68p 0 7667.17p 0 7677.18p {on_45} 7729.67p {on_45} 7739.68p 0 7757.80p 0 7767.80p {on_45} 7792.17p {on_45}
+ 7802.18p 0 7820.30p 0 7830.30p {on_45} 7854.67p {on_45} 7864.68p 0 7882.80p 0 7892.80p {on_45} 7917.17p {on_45} 7927.18p 0 7945.30p 0 7955.30p {on_45} 7979.67p {on_45}
+ 7989.67p 0 8007.80p 0 8017.80p {on_45} 8042.17p {on_45} 8052.18p 0 8070.30p 0 8080.30p {on_45} 8104.67p {on_45} 8114.68p 0 8167.17p 0 8177.18p {on_45} 8195.30p {on_45}
+ 8205.30p 0 8229.67p 0 8239.68p {on_45} 8257.80p {on_45} 8267.80p 0 8292.17p 0 8302.17p {on_45} 8320.30p {on_45} 8330.30p 0 8354.67p 0 8364.67p {on_45} 8382.80p {on_45}
+ 8392.80p 0 8417.17p 0 8427.17p {on_45} 8445.30p {on_45} 8455.30p 0 8479.67p 0 8489.68p {on_45} 8542.17p {on_45} 8552.18p 0 8604.67p 0 8614.68p {on_45} 8632.80p {on_45}
+ 8642.80p 0 8667.17p 0 8677.17p {on_45} 8695.30p {on_45} 8705.30p 0 8729.67p 0 8739.67p {on_45} 8757.80p {on_45} 8767.80p 0 8792.17p 0 8802.17p {on_45} 8820.30p {on_45}
+ 8830.30p 0 8854.67p 0 8864.68p {on_45} 8917.17p {on_45} 8927.18p 0 8945.30p 0 8955.30p {on_45} 8979.67p {on_45} 8989.68p 0 9042.17p 0 9052.17p {on_45} 9070.30p {on_45}
+ 9080.30p 0 9104.67p 0 9114.67p {on_45})
Xdrive_p dp inp vdd drive_inv
Xdrive_n dn inn vdd drive_inv

* driver, route and termination; the aggressor pair is quiet, with one line
* held high and one low through 60 ohm and 47 ohm at its far ends
Xtx inp inn vdd 0 padp padn vdd_tx 0 tx_driver
Xroute padp padn aggr_p aggr_n farp farn far_aggr_p far_aggr_n route_lane
Raggr_p aggr_p vdd 60
Raggr_n aggr_n 0 60
vaggr_trip aggr_trip 0 0.34
Rfar_aggr_p far_aggr_p aggr_trip 47
Rfar_aggr_n far_aggr_n aggr_trip 47
Xrx farp farn vdd 0 0 vdd outp outn vdd_term 0 rx_term

* 8 GHz clock, ideal 10 ps edges into an inverter for each comparator; the
* even comparator samples bits 0, 2, 4 ... and the odd one bits 1, 3, 5 ...
vck ck_src 0 pulse({vdd} 0 {tfirst+tedge-9p} 10p 10p 52.5p {period})
vckb ckb_src 0 pulse(0 {vdd} {tfirst+tedge-9p} 10p 10p 52.5p {period})
Xck_even ck_src ck_even vdd drive_inv
Xck_odd ckb_src ck_odd vdd drive_inv
Xcmp_even outp outn ck_even vdd 0 0 0 0 0 q_even qb_even vdd_cmp 0 rx_cmp
Xcmp_odd outp outn ck_odd vdd 0 0 0 0 0 q_odd qb_odd vdd_cmp 0 rx_cmp
Cq_even q_even 0 1.5f
Cqb_even qb_even 0 1.5f
Cq_odd q_odd 0 1.5f
Cqb_odd qb_odd 0 1.5f

* wanted outputs, valid from 40 ps after each sampling edge
.param tw={tfirst+tedge+40p}
vwant_even want_even 0 pwl(
+ 0 0 {tw+370.00p} 0 {tw+380.00p} {vdd} {tw+495.00p} {vdd} {tw+505.00p} 0 {tw+745.00p} 0 {tw+755.00p} {vdd} {tw+870.00p} {vdd}
+ {tw+880.00p} 0 {tw+1120.00p} 0 {tw+1130.00p} {vdd} {tw+1370.00p} {vdd} {tw+1380.00p} 0 {tw+1495.00p} 0 {tw+1505.00p} {vdd} {tw+1745.00p} {vdd}
+ {tw+1755.00p} 0 {tw+1870.00p} 0 {tw+1880.00p} {vdd} {tw+1995.00p} {vdd} {tw+2005.00p} 0 {tw+2120.00p} 0 {tw+2130.00p} {vdd} {tw+2370.00p} {vdd}
+ {tw+2380.00p} 0 {tw+2495.00p} 0 {tw+2505.00p} {vdd} {tw+2995.00p} {vdd} {tw+3005.00p} 0 {tw+3120.00p} 0 {tw+3130.00p} {vdd} {tw+3370.00p} {vdd}
+ {tw+3380.00p} 0 {tw+3745.00p} 0 {tw+3755.00p} {vdd} {tw+3995.00p} {vdd} {tw+4005.00p} 0 {tw+4120.00p} 0 {tw+4130.00p} {vdd} {tw+4245.00p} {vdd}
+ {tw+4255.00p} 0 {tw+4495.00p} 0 {tw+4505.00p} {vdd} {tw+4620.00p} {vdd} {tw+4630.00p} 0 {tw+4745.00p} 0 {tw+4755.00p} {vdd} {tw+5120.00p} {vdd}
+ {tw+5130.00p} 0 {tw+5245.00p} 0 {tw+5255.00p} {vdd} {tw+5620.00p} {vdd} {tw+5630.00p} 0 {tw+5870.00p} 0 {tw+5880.00p} {vdd} {tw+6120.00p} {vdd}
+ {tw+6130.00p} 0 {tw+6370.00p} 0 {tw+6380.00p} {vdd} {tw+6495.00p} {vdd} {tw+6505.00p} 0 {tw+6620.00p} 0 {tw+6630.00p} {vdd} {tw+6745.00p} {vdd}
+ {tw+6755.00p} 0 {tw+6870.00p} 0 {tw+6880.00p} {vdd} {tw+6995.00p} {vdd} {tw+7005.00p} 0 {tw+7120.00p} 0 {tw+7130.00p} {vdd} {tw+7995.00p} {vdd}
+ {tw+8005.00p} 0 {tw+8745.00p} 0 {tw+8755.00p} {vdd} {tw+8870.00p} {vdd} {tw+8880.00p} 0)
vwant_odd want_odd 0 pwl(
+ 0 0 {tw+807.50p} 0 {tw+817.50p} {vdd} {tw+932.50p} {vdd} {tw+942.50p} 0 {tw+1557.50p} 0 {tw+1567.50p} {vdd} {tw+1807.50p} {vdd}
+ {tw+1817.50p} 0 {tw+2307.50p} 0 {tw+2317.50p} {vdd} {tw+2432.50p} {vdd} {tw+2442.50p} 0 {tw+2557.50p} 0 {tw+2567.50p} {vdd} {tw+2682.50p} {vdd}
+ {tw+2692.50p} 0 {tw+3057.50p} 0 {tw+3067.50p} {vdd} {tw+3557.50p} {vdd} {tw+3567.50p} 0 {tw+3807.50p} 0 {tw+3817.50p} {vdd} {tw+3932.50p} {vdd}
+ {tw+3942.50p} 0 {tw+4307.50p} 0 {tw+4317.50p} {vdd} {tw+4432.50p} {vdd} {tw+4442.50p} 0 {tw+4557.50p} 0 {tw+4567.50p} {vdd} {tw+4807.50p} {vdd}
+ {tw+4817.50p} 0 {tw+5057.50p} 0 {tw+5067.50p} {vdd} {tw+5432.50p} {vdd} {tw+5442.50p} 0 {tw+5557.50p} 0 {tw+5567.50p} {vdd} {tw+5682.50p} {vdd}
+ {tw+5692.50p} 0 {tw+5807.50p} 0 {tw+5817.50p} {vdd} {tw+5932.50p} {vdd} {tw+5942.50p} 0 {tw+6182.50p} 0 {tw+6192.50p} {vdd} {tw+6807.50p} {vdd}
+ {tw+6817.50p} 0 {tw+6932.50p} 0 {tw+6942.50p} {vdd} {tw+7057.50p} {vdd} {tw+7067.50p} 0 {tw+7557.50p} 0 {tw+7567.50p} {vdd} {tw+7932.50p} {vdd}
+ {tw+7942.50p} 0 {tw+8307.50p} 0 {tw+8317.50p} {vdd} {tw+8432.50p} {vdd} {tw+8442.50p} 0 {tw+8682.50p} 0 {tw+8692.50p} {vdd} {tw+8807.50p} {vdd}
+ {tw+8817.50p} 0)

* Count wrong decisions: from tcheck on, each comparator output is compared
* with the wanted bit in a 30 ps window from 60 ps after its clock edge, and
* each wrong decision adds 1 V to the count.
vwin_even win_even 0 pulse(0 1 {tcheck+tedge+60p} 1p 1p 29p {period})
vwin_odd win_odd 0 pulse(0 1 {tcheck+tedge+ui+60p} 1p 1p 29p {period})
Cerr_even errors_even 0 1p
Rerr_even errors_even 0 1e12
Berr_even 0 errors_even i=1p/30p*u(abs(v(q_even)-v(want_even))-vdd/2)*v(win_even)
Cerr_odd errors_odd 0 1p
Rerr_odd errors_odd 0 1e12
Berr_odd 0 errors_odd i=1p/30p*u(abs(v(q_odd)-v(want_odd))-vdd/2)*v(win_odd)

* differential comparator input, for the eye
Bcmp_in cmp_in 0 v=v(outp)-v(outn)
Bterm_in term_in 0 v=v(farp)-v(farn)

.tran 0.5p {tstop}

* decisions and energy from bit 16 on
.meas tran errors_even find v(errors_even) at={tstop-1p}
.meas tran errors_odd find v(errors_odd) at={tstop-1p}
.meas tran bits_checked param='127'
.meas tran i_tx avg i(vdd_tx) from={tcheck} to={tstop}
.meas tran i_term avg i(vdd_term) from={tcheck} to={tstop}
.meas tran i_cmp avg i(vdd_cmp) from={tcheck} to={tstop}
.meas tran tx_pj_bit param='-i_tx*vdd*ui*1e12'
.meas tran term_pj_bit param='-i_term*vdd*ui*1e12'
.meas tran cmp_pj_bit param='-i_cmp*vdd*ui*1e12'
.end
