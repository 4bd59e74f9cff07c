# Lane bench run time

The transistor lane costs about 110 CPU seconds a simulated nanosecond on a loaded
machine, and the cost follows the simulated time. The first bench ran 15.6 ns for 192
checked bits, about 1,400 CPU seconds a corner in the sign-off run. The specification
needs 127 checked bits, so the bench now checks 128 bits (eight words) and stops soon
after they are delivered.

## Timeline

The serialiser puts word 0 on the line right after the first TX word clock edge, so the
line carries PRBS7 from about 0.5 ns. The RX dividers are released once ckd runs at its
full period, which it does from about 0.64 ns at ss_0p665v_105c in the runs below. The
bench then checks the last eight words that the RX word clock delivers before the end of
the run. In those runs the last of them came 0.57 ns before the end, which is the room
left for a later RX word clock.

| event | time |
|---|---|
| first ck8 rising edge | 40 ps |
| TX reset released (two ck8 periods and one UI later) | 352.5 ps |
| bit 0 of word 0 at the tx_driver input | 497 ps (tt run below) |
| RX reset released | 0.9 ns |
| end of the run (TX release, 11 words and 0.8 ns) | 12.15 ns |

At least two words (32 bits) must be sent ahead of the first checked bit, so that the line
and the termination carry a settled pattern, and the run fails if fewer were. In the runs
below 43 bits (ss) and 44 bits (tt) were sent ahead. That number moves with the RX word
boundary, which depends on the corner and the sampling phase. Energy is taken over the
eight word clock periods that end on the last checked word.

A 128-bit window of PRBS7 matches the sent stream at two places 127 bits apart. The bench
picks the one that agrees with the time the checked bits reach the comparator input, so
the index of the first checked bit is exact and the model can fold its eye over the same
bits.

## Aggressor seed

With the PRBS15 seed of the first bench (0x5A5A), the 128 checked bits of the first short
run at tt (phase code 17) saw only 48 aggressor edges, below the 50 that the specification
asks for. Some 128-bit stretches of that sequence hold as few as 46 edges. The aggressor
now starts from seed 0x27, whose every 128-bit window starting in its first 100 bits holds
60 to 72 edges, and tests/test_lane.py checks that property.

## Results

All runs are schematic runs of `python -m farpel.lane --corner CORNER --pw 20 --phase N
--trim-even 32 --trim-odd 32`. They were made while the machine carried 12 to 23
processes on 8 cores, and CPU seconds grow with that load, so compare only runs made side
by side. The two ss runs overlapped in time and used the rx_demux8 of the sign-off run.

| corner, phase code | bench | simulated | bits checked | CPU time | CPU a simulated ns |
|---|---|---|---|---|---|
| ss_0p665v_105c, 25 | 13 words | 15.6 ns | 192 | 1,695 s | 109 s |
| ss_0p665v_105c, 25 | 11 words | 12.15 ns | 128 | 1,299 s | 107 s |

The short run saves 23% of the CPU time. The run at tt below uses the new aggressor seed
and the rx_demux8 of the slow-corner fix, and its figures match those of the 13-word
sign-off run.

| figure | sign-off run, 13 words | short run |
|---|---|---|
| bits checked | 192 | 128 |
| bit errors | 0 | 0 |
| aggressor edges during the checked bits | 76 | 72 |
| eye height at the comparator input | 678 mV | 677.3 mV |
| eye width at the comparator input | 0.90 UI | 0.904 UI |
| energy, TX | 0.247 pJ/bit | 0.2471 pJ/bit |
| energy, RX | 0.117 pJ/bit | 0.1171 pJ/bit |
| energy, forwarded clock path divided by 8 | 0.039 pJ/bit | 0.0391 pJ/bit |
| energy per bit | 0.403 pJ/bit | 0.4032 pJ/bit |
| complement skew at the tx_driver input | 0.19 ps | 0.159 ps |
| first checked bit in the sent stream | | 44 |
| aggressor delay for the model | | -421.0 ps |
| CPU time | 1,407 s | 1,433 s |

The sign-off run had the three corners on 8 cores, while the short run shared them with
about 20 other processes, so its CPU time does not show the saving.

## What the bench returns

`run_lane(corner, workdir, codes)` takes the four codes (`pw_code`, `phase_code`,
`trim_even`, `trim_odd`) and returns the printed figures and a detail dictionary for the
model.

| key | content |
|---|---|
| sent | every bit sent, bit 0 first |
| start | index in sent of the first checked bit |
| checked | number of checked bits |
| aggressor_bits | every aggressor bit, bit 0 first |
| aggressor_delay_s | crossing of aggressor bit 0 at its driver input less that of sent bit 0 at the victim's tx_driver input, both measured |

Sent bit 0 is placed from the data edges of the bits around the checked words, each taken
back by its own number of UI, and aggressor bit 0 the same way from the aggressor's
crossings. The detail also holds the comparator order, the start of the folded eye and the
two bit 0 times.
