# rx_demux8: one capture edge for both copies

## Failure

Three findings pointed at the capture register of rx_demux8, each a schematic run:

- The transistor lane at ss_0p665v_105c, at the codes trained on the model (pulse width 15,
  phase 10, trims 31), lost one bit in 128 while every comparator decision was right
  (doc/notes/lane-trained-code-ss.md).
- The crossing ss_0p665v_0c of the crossed-corner runs lost ones after zeros in the even
  copy with the stand-in ck4 16.4 ps after ckd (doc/notes/crossed-corners.md).
- At the fast crossings the odd copy kept only 2.9 to 4.2 ps of hold at its capture.

## Cause

Both copies captured on one edge, a fixed gate delay after ck4 fell, placed between a
shift of the even copy and the next shift of the odd copy. The two shifts are half a ckd
period (62.5 ps) apart at every corner, while the time a stage takes to settle after its
shift grows at slow conditions. The even copy's setup and the odd copy's hold therefore
shared about 62.5 ps less the settling time, and the divider delay, which moves the edge,
came on top: rx_back_tb.sp gave 21.9 ps of even setup at ss and 8.5 ps of odd hold at ff,
and the lane, whose ck4 is lighter loaded than the bench's, had less setup still at ss. No
position of that edge serves both copies at all corners (doc/notes/lane-slow-corner-demux.md,
Remaining margin).

## Fix

Each copy now times its capture from its own shift clock.

- The window (ck1 high, ck2 and ck4 low) still opens on a falling ck4 edge and lasts one
  ckd period. It no longer times the capture. A master-slave flop in each copy takes it on
  the rising edge of fck, the copy's sck delayed by two inverters. Exactly one fck edge of
  each copy falls inside the window.
- The capture register loads while the flop holds the window and dl7 (sck two stages
  early) is low. The capture edge is therefore half a ckd period after the copy's own
  shift at every corner, and the pulse ends 7 ps after the next shift edge, before the new
  stage outputs pass the master of the capture register.
- The two stages of fck centre the window over the corners. With the flop on sck itself
  the nearest window edge came 13.4 ps from a flop edge at ff, 19.6 ps at tt and 30.2 ps
  at ss, and with fck it comes 21.4, 30.2 and 17.1 ps from one.

Each copy now captures one shift later than before, so every q holds the bit one place
later in its copy (two places in the 16-bit stream) and q changes 440 to 530 ps after ck1
rises instead of about 380 ps. The lane bench reads the words at the word clock edge, where
the logic takes them, instead of 500 ps after it. rx_demux8 has 238 devices (220 before).

## Result

`.venv/bin/python -m farpel.sim benches/blocks/rx_back_tb.sp --corner CORNER`, schematic,
rx_demux8 with rx_clkdiv, before (the corner table of doc/notes/rx_demux8-design.md as it
stood) and after:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| even capture, setup and hold | 38.6, 75.6 ps | 45.3, 70.0 ps | 21.9, 86.8 ps | 41.4, 69.8 ps | 47.9, 69.0 ps | 50.4, 66.9 ps |
| odd capture, setup and hold | 100.8, 15.3 ps | 44.8, 70.8 ps | 84.4, 26.5 ps | 40.9, 70.5 ps | 110.0, 8.5 ps | 50.0, 67.6 ps |
| nearest window edge to a flop edge | | 30.2 ps | | 17.1 ps | | 21.4 ps |
| end of the capture pulse to the first new bit at a slave input | | 16.8 ps | | 27.2 ps | | 10.8 ps |
| words checked, bit errors | 21, 0 | 21, 0 | 21, 0 | 21, 0 | 21, 0 | 21, 0 |

The stand-in bench rx_demux8_tb.sp at tt, with ck4 16 ps after ckd, keeps 24.5 ps between
a window edge and the nearest flop edge. It stayed error-free with the three stand-in
clocks moved 25 ps earlier and failed, in the odd copy, with them 35 ps later, where a
window edge came 0.7 ps from the odd copy's flop edge. The four crossings of
scripts/crossed_corners.py each checked 21 words of rx_demux8_tb.sp with no bit error,
ss_0p665v_0c among them.

The transistor lane at the trained codes (`python -m farpel.lane --corner CORNER --pw 15
--phase PHASE --trim-even 31 --trim-odd 31`, schematic, phase 41, 10 and 37) checked 128
bits at each corner without an error. At ss that is the run that lost one bit before.

| corner | bit errors before | bit errors after | eye at the comparator input after | CPU |
|---|---|---|---|---|
| tt_0p70v_25c | 0 | 0 | 566.3 mV, 0.777 UI | 1,501 s |
| ss_0p665v_105c | 1 | 0 | 388.6 mV, 0.797 UI | 1,486 s |
| ff_0p735v_0c | 0 | 0 | 704.3 mV, 0.845 UI | 1,567 s |
