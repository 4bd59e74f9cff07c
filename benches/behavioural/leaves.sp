* behavioural stand-ins of the lane leaves

* logic helpers
.model bsw sw vt={vdd/2} vh=0.05 ron=50 roff=1e12

.subckt bbuf a y vdd vss
Bbuf yi vss V = v(vdd,vss) / (1 + exp(-(v(a,vss) - v(vdd,vss)/2) / 0.01))
Rbuf yi y 1k
Cbuf y vss 5f
.ends bbuf

.subckt binv a y vdd vss
Binv yi vss V = v(vdd,vss) / (1 + exp((v(a,vss) - v(vdd,vss)/2) / 0.01))
Rinv yi y 1k
Cinv y vss 5f
.ends binv

* edge-triggered flop from two sampling switches, reset to zero
.subckt bdff d clk rst q vdd vss
Xnclk clk clkn vdd vss binv
Smaster d master clkn vss bsw
Cmaster master vss 2f
Xmbuf master mb vdd vss bbuf
Sslave mb slave clk vss bsw
Cslave slave vss 2f
Sreset slave vss rst vss bsw
Smreset master vss rst vss bsw
Xqbuf slave q vdd vss bbuf
.ends bdff

* fixed delay of a clock
.subckt bdelay a y params: td=10p
Bin at 0 V = v(a)
Tdel at 0 yt 0 z0=50 td={td}
Rdel yt 0 50
Bdel y 0 V = v(yt)
.ends bdelay

.subckt bdiv2 ck rst q qb vdd vss
Xff qb ck rst q vdd vss bdff
Xinv q qb vdd vss binv
.ends bdiv2

.subckt tx_clkdiv ck8 ck8b rst ck4 ck4b ck2 ck2b ck1 ck1b vdd vss
X4 ck8 rst ck4 ck4b vdd vss bdiv2
X2 ck4 rst ck2 ck2b vdd vss bdiv2
X1 ck2 rst ck1 ck1b vdd vss bdiv2
.ends tx_clkdiv

.subckt rx_clkdiv ck8 ck8b rst ck4 ck4b ck2 ck2b ck1 ck1b vdd vss
X4 ck8 rst ck4 ck4b vdd vss bdiv2
X2 ck4 rst ck2 ck2b vdd vss bdiv2
X1 ck2 rst ck1 ck1b vdd vss bdiv2
.ends rx_clkdiv

* word register on ck1, then an 8-slot select on (ck1, ck2, ck4)
.subckt tx_ser16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ck1 ck1b ck2 ck2b ck4 ck4b ck8 ck8b even odd vdd vss
Xr0 d0 ck1 vss r0 vdd vss bdff
Xr1 d1 ck1 vss r1 vdd vss bdff
Xr2 d2 ck1 vss r2 vdd vss bdff
Xr3 d3 ck1 vss r3 vdd vss bdff
Xr4 d4 ck1 vss r4 vdd vss bdff
Xr5 d5 ck1 vss r5 vdd vss bdff
Xr6 d6 ck1 vss r6 vdd vss bdff
Xr7 d7 ck1 vss r7 vdd vss bdff
Xr8 d8 ck1 vss r8 vdd vss bdff
Xr9 d9 ck1 vss r9 vdd vss bdff
Xr10 d10 ck1 vss r10 vdd vss bdff
Xr11 d11 ck1 vss r11 vdd vss bdff
Xr12 d12 ck1 vss r12 vdd vss bdff
Xr13 d13 ck1 vss r13 vdd vss bdff
Xr14 d14 ck1 vss r14 vdd vss bdff
Xr15 d15 ck1 vss r15 vdd vss bdff
Bev ei vss V = v(ck1) > vdd/2 ? (v(ck2) > vdd/2 ? (v(ck4) > vdd/2 ? v(r0) : v(r2)) : (v(ck4) > vdd/2 ? v(r4) : v(r6)))
+ : (v(ck2) > vdd/2 ? (v(ck4) > vdd/2 ? v(r8) : v(r10)) : (v(ck4) > vdd/2 ? v(r12) : v(r14)))
Bod oi vss V = v(ck1) > vdd/2 ? (v(ck2) > vdd/2 ? (v(ck4) > vdd/2 ? v(r1) : v(r3)) : (v(ck4) > vdd/2 ? v(r5) : v(r7)))
+ : (v(ck2) > vdd/2 ? (v(ck4) > vdd/2 ? v(r9) : v(r11)) : (v(ck4) > vdd/2 ? v(r13) : v(r15)))
Xeb ei even vdd vss bbuf
Xob oi odd vdd vss bbuf
.ends tx_ser16

* replica delay and a binary-weighted 1.2 ps window
.subckt tx_pwm ck8 ck8b code4 code3 code2 code1 code0 ckr ckrb p pb vdd vss
Xrep ck8 ckr0 bdelay td=15p
Xckr ckr0 ckr vdd vss bbuf
Xckrb ckr ckrb vdd vss binv
Xd0 ckr0 a0 bdelay td=1.2p
B0 b0 vss V = v(code0) > vdd/2 ? v(a0) : v(ckr0)
Xd1 b0 a1 bdelay td=2.4p
B1 b1 vss V = v(code1) > vdd/2 ? v(a1) : v(b0)
Xd2 b1 a2 bdelay td=4.8p
B2 b2 vss V = v(code2) > vdd/2 ? v(a2) : v(b1)
Xd3 b2 a3 bdelay td=9.6p
B3 b3 vss V = v(code3) > vdd/2 ? v(a3) : v(b2)
Xd4 b3 a4 bdelay td=19.2p
B4 b4 vss V = v(code4) > vdd/2 ? v(a4) : v(b3)
Xdel b4 ckdel vdd vss bbuf
Bx pi vss V = (v(ckr) > vdd/2) != (v(ckdel) > vdd/2) ? vdd : 0
Xp pi p vdd vss bbuf
Xpb p pb vdd vss binv
.ends tx_pwm

* even captured on ckr rising, odd on ckr falling, complement of the held bit while p
.subckt tx_mux2 even odd ckr ckrb p pb outp outn vdd vss
Xe even ckr vss e vdd vss bdff
Xo odd ckrb vss o vdd vss bdff
Bout oi vss V = v(ckr) > vdd/2 ? (v(p) > vdd/2 ? vdd - v(o) : v(e)) : (v(p) > vdd/2 ? vdd - v(e) : v(o))
Xop oi outp vdd vss bbuf
Xon oi outn vdd vss binv
.ends tx_mux2

* 60 ohm Thevenin driver
.subckt tx_driver inp inn oe oeb padp padn vdd vss
Bp xp vss V = v(oe) > vdd/2 ? v(vdd,vss) / (1 + exp(-(v(inp,vss) - v(vdd,vss)/2) / 0.02)) : v(vdd,vss)/2
Bn xn vss V = v(oe) > vdd/2 ? v(vdd,vss) / (1 + exp(-(v(inn,vss) - v(vdd,vss)/2) / 0.02)) : v(vdd,vss)/2
Rp xp padp 60
Rn xn padn 60
.ends tx_driver

* 50 ohm to mid-rail, unity buffer to the comparators
.subckt rx_term padp padn term_en term_enb cal cal_b outp outn vdd vss
Bmid mid vss V = v(vdd,vss)/2
Rtp padp mid 50
Rtn padn mid 50
Bop outp vss V = v(vdd,vss)/2 + v(padp) - v(mid)
Bon outn vss V = v(vdd,vss)/2 + v(padn) - v(mid)
.ends rx_term

* ideal decision on clk rising, 2 mV trim steps about code 32
.subckt rx_cmp inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
Bdec di vss V = (v(inp) - v(inn)) > 2m * ((v(trim5) > vdd/2) * 32 + (v(trim4) > vdd/2) * 16 + (v(trim3) > vdd/2) * 8
+ + (v(trim2) > vdd/2) * 4 + (v(trim1) > vdd/2) * 2 + (v(trim0) > vdd/2) - 32) ? vdd : 0
Xff di clk vss q vdd vss bdff
Xinv q qb vdd vss binv
.ends rx_cmp

* shift on ck8b, parallel load on ck1 rising, q0 the earliest bit
.subckt rx_demux8 d ck8 ck8b ck4 ck2 ck1 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
Xs0 d ck8b vss s0 vdd vss bdff
Xs1 s0 ck8b vss s1 vdd vss bdff
Xs2 s1 ck8b vss s2 vdd vss bdff
Xs3 s2 ck8b vss s3 vdd vss bdff
Xs4 s3 ck8b vss s4 vdd vss bdff
Xs5 s4 ck8b vss s5 vdd vss bdff
Xs6 s5 ck8b vss s6 vdd vss bdff
Xs7 s6 ck8b vss s7 vdd vss bdff
Xl0 s7 ck1 vss q0 vdd vss bdff
Xl1 s6 ck1 vss q1 vdd vss bdff
Xl2 s5 ck1 vss q2 vdd vss bdff
Xl3 s4 ck1 vss q3 vdd vss bdff
Xl4 s3 ck1 vss q4 vdd vss bdff
Xl5 s2 ck1 vss q5 vdd vss bdff
Xl6 s1 ck1 vss q6 vdd vss bdff
Xl7 s0 ck1 vss q7 vdd vss bdff
.ends rx_demux8

* ideal limiting amplifier
.subckt clk_rx_amp inp inn ck ckb vdd vss
Bck ci vss V = v(vdd,vss) / (1 + exp(-(v(inp) - v(inn)) / 0.005))
Xck ci ck vdd vss bbuf
Xckb ck ckb vdd vss binv
.ends clk_rx_amp

* 20 ps plus 2 ps a code
.subckt rx_sdelay ck ckb code5 code4 code3 code2 code1 code0 ckd ckdb vdd vss
Xd0 ck a0 bdelay td=2p
B0 b0 vss V = v(code0) > vdd/2 ? v(a0) : v(ck)
Xd1 b0 a1 bdelay td=4p
B1 b1 vss V = v(code1) > vdd/2 ? v(a1) : v(b0)
Xd2 b1 a2 bdelay td=8p
B2 b2 vss V = v(code2) > vdd/2 ? v(a2) : v(b1)
Xd3 b2 a3 bdelay td=16p
B3 b3 vss V = v(code3) > vdd/2 ? v(a3) : v(b2)
Xd4 b3 a4 bdelay td=32p
B4 b4 vss V = v(code4) > vdd/2 ? v(a4) : v(b3)
Xd5 b4 a5 bdelay td=64p
B5 b5 vss V = v(code5) > vdd/2 ? v(a5) : v(b4)
Xfix b5 a6 bdelay td=20p
Xo a6 ckd vdd vss bbuf
Xob ckd ckdb vdd vss binv
.ends rx_sdelay
