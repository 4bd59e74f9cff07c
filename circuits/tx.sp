* farpel transmitter
.subckt tx d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ck8 ck8b rst pw4 pw3 pw2 pw1 pw0 oe oeb padp padn ck1 vdd vss

* word clock and serialiser
Xdiv ck8 ck8b rst ck4 ck4b ck2 ck2b ck1 ck1b vdd vss tx_clkdiv
Xser d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ck1 ck1b ck2 ck2b ck4 ck4b ck8 ck8b even odd vdd vss tx_ser16

* pulse-width window and half-rate mux
Xpwm ck8 ck8b pw4 pw3 pw2 pw1 pw0 ckr ckrb p pb vdd vss tx_pwm
Xmux even odd ckr ckrb p pb mp mn vdd vss tx_mux2

* line driver
Xdrv mp mn oe oeb padp padn vdd vss tx_driver
.ends tx
