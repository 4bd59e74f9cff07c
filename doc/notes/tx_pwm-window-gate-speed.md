# Complement window lost in the gates

The first tx_pwm cut built each window gate as a three-high AOI stack with the code-0 enable at the bottom, followed by one 4-fin inverter into the 1.5 fF tx_mux2 load. The gate node took about 25 ps to fall, so p stayed below 0.13 V for windows up to 13 ps. Wider devices still gave only a 0.47 V peak for a 17 ps window, and moving the enable into a NAND or NOR stage after a two-high gate added a stage that ate more of the window.

A window passes the gates only when each gate switches well inside c(code). The fix takes the enable out of the stacks. A 1-fin keeper holds pn high and pbn low at code 0, and each window node drives its output through one 6-fin inverter. The opening stacks are two high with 8-fin nmos and 9-fin pmos, and the last line stage (12 fins) drives them.

Short windows are still lost. p crosses half swing from code 7 (c = 8.7 ps) and reaches full swing from code 9, and its equivalent width is zero up to code 4. The testbench reports the width at half swing and the equivalent width next to c(code) for every code.

The window gates were later removed altogether, because the driver input showed no complement up to code 12 even with these sizes. The note "Complement lost below code 13" describes the clock-overlap stacks that replaced them.
