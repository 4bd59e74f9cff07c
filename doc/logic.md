# farpel logic

The farpel logic wakes up, calibrates and trains eight lanes and then carries user words across them. It is synthesisable SystemVerilog in rtl/, one module a file, and runs on one 1 GHz word clock `clk` with a 16-bit word a lane. The lane count is the parameter LANES of the top, 8 by default and at most 8. The same IP sits on both dies, so the top `farpel_logic` holds the receiving side of its own lanes and the transmitting side of the other die's lanes. The two sides talk only through the package sideband. Both dies must take their `clk` from one reference, so the two word clocks have the same frequency, but their phases may differ by any amount. A testbench models the sideband as a delay of SB_LATENCY (32) word clocks or a few more from `sb_out` to `sb_in`, at any phase to `clk`.

Constants that a testbench needs (sideband fields, register addresses, defaults, cause codes, state codes, the marker and the lane seeds) are in the package `farpel_pkg` (rtl/farpel_pkg.sv). Read them from there rather than copying numbers.

## Modules

| module | function |
|---|---|
| farpel_pkg | constants, lane seeds and the PRBS functions |
| farpel_logic | top, code overrides, phase stepping, sideband and the transmit side |
| wake_seq | wake-up sequence, time-outs, cause codes and lane error bits |
| offset_cal | trim search and range test of all 16 comparators at once |
| train_search | coarse-to-fine search of pulse-width code and sampling phase, all lanes at once |
| retime | eight-word buffer a lane from the lane's own `lane_ck1` to `clk`, with the watch of its pointer distance |
| word_align | marker search, 32-to-16 bit selection and lane-to-lane deskew |
| prbs_gen | PRBS7 and PRBS15 generator, 16 bits a clock, one seed a lane |
| prbs_chk | self-synchronising checker, lane order check and error counter |
| margin_scan | phase against trim scan of one comparator on command, with its rows and bitmap |
| regs | APB register block |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | word clock, 1 GHz |
| rst_n | in | 1 | reset, asserted low, released on `clk` through two flops |
| psel, penable, pwrite | in | 1 | APB |
| paddr | in | 8 | APB byte address |
| pwdata | in | 32 | APB write data |
| prdata | out | 32 | APB read data |
| pready, pslverr | out | 1 | APB, `pready` is always high |
| rx_rst | out | 1 | reset of every lane's rx_clkdiv, released 8 clocks after power-up has found the other die valid |
| term_en | out | 1 | rx_term feedback on |
| cal | out | 1 | rx_term calibration short |
| phase_code | out | LANES × 6 | rx_sdelay code, lane l at [6l+:6] |
| trim_even, trim_odd | out | LANES × 6 | rx_cmp trims, lane l at [6l+:6] |
| lane_ck1 | in | LANES | each lane's word clock from its rx_clkdiv |
| lane_even | in | LANES × 8 | even demultiplexer words (qe7 to qe0 of each lane), lane l at [8l+:8], bit 0 the earliest |
| lane_odd | in | LANES × 8 | odd demultiplexer words (qo7 to qo0), lane l at [8l+:8]; bit k is the sample taken one UI before lane_even bit k |
| rx_data | out | LANES × 16 | aligned received words, bit 0 first on the line |
| sb_out | out | SB_WIDTH | sideband to the other die, registered on `clk` |
| sb_in | in | SB_WIDTH | sideband from the other die, asynchronous to `clk` |
| tx_data | in | LANES × 16 | user words to send once the link is up |
| tx_word | out | LANES × 16 | words to the TX serialisers, bit 0 first on the line; launched on `clk` and not retimed to the lane's txck1, so each word must reach d15 to d0 while txck1 is high (the datasheet, Pins, Analog lane) |
| tx_pw_code | out | LANES × 5 | tx_pwm code of each lane, from `sb_in` |
| tx_oe | out | 1 | tx_driver output enable of the data lanes, from `sb_in` |
| ck_oe | out | 1 | tx_driver output enable of the forwarded clock, high from the release of `rst_n` on, so the other die's `lane_ck1` runs only while this die is out of reset |
| done, error | out | 1 | wake-up done, wake-up failed |

Every output comes from registers with an asynchronous reset or is a constant, so every output is known once `rst_n` has been asserted.

Only the control state is reset. The data registers have no reset: the retime buffers, the aligner's previous word and delay line, each checker's previous word, calibration's search codes and decision counts, and training's list of runs. Each of them is written before it is read. The aligner's and checkers' registers take their words from the retime read, which is zero in reset, so five clocks of `clk` in reset clear them in simulation. The reset test of the logic bench holds `rst_n` low for seven clocks.

The retime buffer captures `lane_even` and `lane_odd` on the rising edge of `lane_ck1`. A testbench must therefore change them away from that edge, for example on the falling edge. The odd rx_demux8 holds, as its bit k, the sample taken one UI before even bit k, so the logic interleaves the two words as `word[2k] = odd[k]` and `word[2k+1] = even[k]`. Any whole-bit shift of that stream is taken out by the word alignment. Calibration reads each comparator's decisions from the same word, the even comparator's at its odd bits.

## Wake-up

A wake-up starts when `rst_n` is released and again whenever you write 1 to the restart bit of CTRL. It runs the steps below in order. Each step has its own count in a register, and a step that fails sets `error`, the cause code and the lane error bits in STATUS. The sequence then stays in the error state until a restart or a reset, or until the other die's valid bit changes. After cause 10 the wake-up starts again by itself once the bit is 1, and after any other cause a fall of the bit returns the logic to the wait of power-up with cause 11 (see Losing the other die below). Every wake-up first writes the other die's output enable off over the sideband, so that a retry never calibrates on live data. The forwarded clock has its own enable, `ck_oe`, which the transmitting die raises when its reset is released and which no wake-up step lowers, so every lane's rx_clkdiv and comparators are clocked through power-up and calibration. The clock's rx_term is tied on with its calibration short off in the clock receiver, so `cal` does not reach it.

The two dies leave reset at their own times, and the clock that reaches `lane_ck1` comes from the other die's `ck_oe`. Power-up therefore first waits for the other die. The logic counts its own `clk`, which runs whatever the other die does, and it can't see the forwarded clock while `rx_rst` holds the dividers. It takes the valid bit of the other die's sideband as the sign that the clock runs, because the other die sets that bit on the same clock as `ck_oe`. The bit must be 1 for PARTNER_VALID_CLOCKS (43) clocks in a row, which is longer than the sideband latency and the synchroniser together, so that a bit still in flight from before a reset of the other die can't end the wait. `rx_rst` is then held for RX_RESET_CLOCKS (8) more clocks, so every rx_clkdiv stage is reset while its clock runs.

| state | step | what happens | length or time-out | cause on error |
|---|---|---|---|---|
| 1 | power-up | `tx_oe` off and PRBS7 go out on the sideband. The step waits for the other die's valid bit, holds `rx_rst` for 8 clocks after the wait and then releases it with `term_en` on. At the end every lane's `lane_ck1` must have been seen running, and every read pointer is centred. | TIMEOUT_PARTNER (2048) for the wait, then POWER_CLOCKS (64) | 10 (the other die did not become valid), 1 (a divider did not start) |
| 2 | calibration | `cal` on, trim search and range test | TIMEOUT_CAL (1024) | 2 (out of range), 3 (time-out) |
| 3 | driver enable | `cal` off, `tx_oe` on, PRBS7 | SETTLE sideband field (56) | none |
| 4 | training | coarse and fine search, then the read pointers are centred again and the slip watch is armed | TIMEOUT_TRAIN (8192) | 4 (a lane has no eye), 5 (time-out) |
| 5 | alignment | the other die repeats the marker, each lane locks to it | TIMEOUT_ALIGN (512) | 6 (time-out) |
| 6 | check | the other die restarts its PRBS from each lane's seed, the first word is compared and CHECK_WORDS words are counted, then the lanes are deskewed and user data is commanded | TIMEOUT_CHECK (256) for the first PRBS word, CHECK_WORDS (64) | 7 (no PRBS seen), 8 (lane order), 9 (bit errors) |
| 7 | done | `done` high, `rx_data` carries `tx_data` | | |
| 8 | error | `error` high, `cal` off | | |

Skip bits in CTRL leave out calibration or training. The codes then come from the override registers or keep the values that the last calibration or training left, whatever its outcome. After a reset these are the reset values (phase 32, trims 32, pulse-width code 0). A skipped training also leaves out the second centring of the read pointers, so the slip watch is armed at the centring of power-up, and the trained bits of STATUS stay clear.

A wake-up that times out waiting for the other die ends in error with cause 10. It starts again by itself once the valid bit is 1, so a die released long after its partner still brings the link up.

## Losing the other die

A reset of the other die stops the forwarded clock at once, and the retime read pointers would then slip against stopped write pointers while `done` stayed high. The sequencer therefore watches two things in every state, `done` included:

- the other die's valid bit, which must stay 1 from the end of the wait of power-up on;
- each lane's synchronised write pointer, which must move at least once in every STOP_CLOCKS (4) clocks from the lane's first move after the release of `rx_rst` on.

Either event ends the wake-up at once. The logic turns the far driver off, asserts `rx_rst` and returns to the wait of power-up, as it does on a restart, and STATUS shows cause 11 for the valid bit or cause 12 for a stopped pointer, with `done` and `error` both low. The lane error bits name the lanes whose pointer stopped first. The wake-up then runs again on its own once the valid bit has been 1 for 43 clocks in a row, and the cause is cleared when the wait ends. A loss of the valid bit in the error state also returns to the wait with cause 11, but the pointer watch is off in the error state.

A reset of the other die is seen first as stopped pointers, about 9 clocks later on the model lanes, because its valid bit takes a sideband delay to arrive. The wait for 43 clocks of valid bit then outlasts the valid bits that were sent before the reset. Calibration and training in progress are dropped whenever the wake-up starts again.

From the last centring of a wake-up on, the sequencer also watches each lane's retime distance (see Retiming below). A lane whose distance reaches RETIME_NEAR (1) or less, or RETIME_FAR (7) or more, ends the wake-up in error with cause 13 and its lane error bit, from any state, done included. This is the sign that the lane's word clock does not run at the frequency of `clk`, so the wake-up does not start again by itself. Write the restart bit once the clocks are mended.

Every wake-up start, by reset, restart or the loss of the other die, clears each lane's marker lock and deskew delay. Once a wake-up has ended in error, calibration and training stop where they are, so no code moves until the next wake-up starts.

The CTRL pattern bit selects PRBS7 or PRBS15 for the check. Training always uses PRBS7. With the hold bit set, the link keeps sending the selected PRBS after done instead of `tx_data`, and the checkers keep counting bits and errors. The counters start only once the sideband has commanded the selected PRBS for the sideband settle count, so that the PRBS has reached the checkers. With the hold bit set before the wake-up, that has happened by done. When you set the hold bit in done, or change the pattern with the hold bit set, the counters stay off for that count and a few clocks more, because until then the checkers see user words or the old pattern.

WAKE_CLOCKS counts the clocks from the start of the power-up step to done or error. With the default registers and all eight fine slots in use, the step lengths given below add up to about 7,300 clocks for a wake-up of eight lanes after a reset of both dies, against the specification's limit of 10 µs.

## Calibration

All 16 comparators are searched at once while the pair is shorted and the other die's driver is off. Each trial sets a trim, waits the trim settle count (12 clocks), and takes the majority of 32 decisions (4 words). A comparator outputs 1 while its input is above the threshold, and a higher trim raises the threshold. The search is a 6-bit binary search that keeps each trial bit whose majority is 1. It ends at the code k for which the balance lies between k and k + 1.

Two more trials then test the range. The majority at code 0 must be 1 and the majority at code 63 must be 0, so the input lies inside the trim range. A comparator that fails the test flags its lane, and the step ends with cause 2. An offset beyond the trim range fails it, and so does a comparator whose decision never changes. The final trim is k. Calibration takes 8 trials of 18 clocks at the default settle count.

The calibration error bit of STATUS is the timed-out error flag of the calibration step. It is set when the step ends in error, with cause 2 after the range test or cause 3 when TIMEOUT_CAL runs out, so an offset beyond the trim range raises it within TIMEOUT_CAL clocks of the start of calibration whichever cause comes with it. With the default registers the range test ends first, 8 trials of 18 clocks after calibration starts.

The range test does not use the codes next to k. A healthy comparator may repeat its last decision at k and k + 1 if both sit inside its dead band, and under mismatch the trim's carry from 31 to 32 can put code 31 above code 32 (doc/notes/rx_cmp-trim-carry-mismatch.md), so a test at k - 1 and k + 2 flagged healthy comparators in the offset bench.

## Training

Training runs on all lanes at once, and each lane is scored on its own. A point is a pulse-width code and a phase code. At every point the logic waits for the phase to arrive, waits the phase settle count (12 clocks), and then looks for any checker error over 16 words (256 bits). A point is open if there is none. The checker is the self-synchronising PRBS7 checker, so it works at any bit offset.

The coarse pass tries the pulse-width codes 3, 7, 11, 15, 19, 23, 27 and 31 against the 17 phases 0, 4, 8 ... 60 and 63. Phases are swept up for even code indices and down for odd ones, so the phase never jumps between codes. After each code change the logic waits the sideband settle count (56 clocks) because the code travels over the sideband. The last point sits at phase 63 rather than 64 so that a run ending between 60 and 62 can be told from one that reaches the end of the scan. A run that touches neither phase 0 nor phase 63 is an interior run, and it is preferred to any run that does, because its true width is known.

A wide eye can leave a closed band between its two copies that is narrower than the coarse step, so two open points can lie on either side of it. The logic therefore also watches the checker while the phase moves from one point to the next. A step across a UI boundary slips the received stream by one bit, which the checker shows as errors during the move. Such errors between two open points end the run at the first point and start a new one at the second. A slip at the last point of a sweep drops the one-point run that it would start.

rx_sdelay spans up to about three UI, so each code can show two or three runs, one a copy of the eye. The copies of one eye differ in width only by the quantisation of the phase code, but a copy of 14 codes can hold four coarse points while one of 15 codes holds three. The coarse pass therefore keeps a list of runs for each lane rather than one run a code. Every run that ends is ranked by its key (interior first, then its count of points) and listed when its key is at least the lane's best key so far less one. A run that raises the best key drops every listed run more than one point below it. The list holds eight runs. When it is full, a run at the best key takes the place of the first run one point below it, and a run one point below the best is not listed.

A run with one point fewer than the best can still be the wider one, by at most two codes, but a run with two points fewer can't. The fine pass therefore measures every listed run, each copy of every code on its own, in slots. In each slot every lane takes its next listed run and tries the three phases below the run's first open phase and the three above its last, clamped to 0 to 63. The run's ends move out by the number of consecutive open fine phases, and the run is scored by the distance between its ends, an interior run ahead of any other. The widest run wins, and ties go to the lower code because it costs less energy. A tie between copies of one code goes to the copy measured first. The lane's code is the winning run's code and its phase is the centre of that run, so the lane ends at the widest copy of its code to one phase code. A lane without any open point ends training with cause 4.

The phase output never moves by more than 4 codes in one clock. A larger change of target is stepped, and the settle count starts after every lane's phase has arrived. The arrival flag lags a new target by one clock, so the clock after every move is not counted.

The coarse pass takes about 8 × (sideband settle + 20) + 128 × (phase settle + 20) clocks, which is 4,700 at the defaults. Each fine slot takes about sideband settle + 23 + 5 × (phase settle + 20) clocks plus the phase moves, about 240 at the defaults. A slot in which no lane changes its code waits the phase settle count instead of the sideband settle count, and a slot in which no lane has a run is passed over. The fine pass runs as many slots as the longest list, at most eight.

## Alignment, check and user data

After training the receiving die commands the marker mode over the sideband, and the other die repeats the marker `16'hED14` on every lane. Every rotation of the marker differs from it in at least 8 bits. word_align compares the 16 windows of 16 consecutive bits taken from the previous and current received words. A lane locks once the marker appears at the same offset in 8 consecutive words, and its offset (0 to 15) is then fixed and readable in ALIGN.

For the check the other die restarts each lane's generator from that lane's own seed. Each checker waits for the first word that is not the marker and compares it with its own lane's first PRBS word. A mismatch means that lanes are swapped and ends the wake-up with cause 8. The checkers then count CHECK_WORDS words, and any error ends the wake-up with cause 9. During the check the logic also counts, for each lane, by how many words its first PRBS word led the last lane's, and delays that lane by as many words (up to 3). After done every lane therefore has the same latency from `tx_data` to `rx_data`.

| lane | PRBS7 seed | PRBS15 seed | first PRBS7 word | first PRBS15 word |
|---|---|---|---|---|
| 0 | 7F | 7FFF | 3040 | 4000 |
| 1 | 55 | 5A5A | 103F | 7BBB |
| 2 | 3C | 3C3C | 5CD1 | D111 |
| 3 | 2B | 2B2B | 081F | 1F5F |
| 4 | 66 | 6666 | 3FAA | AAAA |
| 5 | 1E | 1E1E | B9A2 | A222 |
| 6 | 71 | 7171 | 6B64 | 64E4 |
| 7 | 0D | 0D0D | 6774 | 7474 |

The seeds are generator states with bit 0 the latest bit, as `farpel.prbs.prbs(order, count, seed)` takes them, and the first words are the first 16 bits it returns, bit 0 first. PRBS7 is x^7 + x^6 + 1 and PRBS15 is x^15 + x^14 + 1.

## Margin scan

The margin scan maps the opening that one comparator of one lane sees while the link runs. It needs the link in done with the PRBS held and arrived at the checkers, which the ready bit of SCAN_STATUS shows. Ready rises at done when the hold bit of CTRL was set before the wake-up. When you set the hold bit in done, ready rises once the sideband has commanded the selected PRBS for the sideband settle count, a clock before the counters start, and a change of the pattern with the hold bit set clears it for as long. Write SCAN with the start bit, the lane and the comparator. The other comparator of the lane stays at its own trim throughout.

A start is taken only while ready is set, no scan is busy and the lane is below LANES. A start that is taken clears done, refused, empty and every row. Any other start is refused. It sets the refused bit and changes nothing else, so a scan that is busy runs on with its own lane and comparator, and the rows, bitmaps, flags and start codes of the last scan stay readable. The lane and comparator fields of SCAN read back the scan that is busy or was last taken, not the last value written, and only a write with the start bit changes the lane and comparator that the next start takes. A scan that is busy is also ended as refused, without done, when ready falls (the wake-up leaves done, the hold bit falls or the pattern changes), and the rows it had filled stay.

A point is a phase of the lane and a trim of the scanned comparator. The scan waits for the phase to arrive and for the phase settle count (12 clocks), then watches the lane's checker for 16 words, and the point passes when no word shows an error. That is about 28 clocks a point.

The scan first steps the phase down from its starting value at the starting trim until a point fails or phase 0 passes, and then up from it until a point fails or phase 63 passes. The passing phases are the run, and SCAN_STATUS gives its first and last phase. If the starting phase itself fails, the scan ends with the empty bit set. The scan then searches the band row by row on two flanks, the lower flank from the first phase of the run upwards and the upper flank from the last phase downwards. At each row a binary search finds the lowest passing trim between 0 and the starting trim, and another the highest between the starting trim and 63. Each search assumes that the passing codes form one band. A flank ends after its 16th row, after the row at the starting phase, or after the first row whose band reaches both code 0 and code 63, because the rows further in are clipped too. The upper flank also ends, without a search, at a row that the lower flank has already searched.

When the scan ends, the phase returns to its trained target and the trim to its calibrated or overridden value, and busy falls once the phase is back and has settled. The bit and error counters do not count while a scan is busy, because the scan makes errors on purpose.

Each of the 64 rows keeps a kind and two ends. A row that was band searched gives its lowest and highest passing codes, a row that passed only at the starting trim gives that trim as both ends, and the other kinds read their ends as 0. SCAN_LOW and SCAN_HIGH return the row as a bitmap, built from the kind and the ends. The bit and error counters keep their values from before the scan. A scan of one comparator of one lane on the model at tt took 3,232 clocks (the margin_scan case of the logic bench).

## Retiming

Each lane writes its interleaved words into an eight-entry buffer on its own `lane_ck1`, and the logic reads every buffer on `clk`. Only the 3-bit write pointer crosses into the `clk` domain. It is Gray coded and passes through a two-flop synchroniser, so the synchronised value is always the old or the new pointer and never a mix. The read pointer advances by one entry every clock.

The distance of a lane is the synchronised write pointer less the read pointer of two clocks before, because the synchroniser makes the write pointer two clocks old. It is the age in words of the entry that the next read takes, or one less when the synchroniser kept the old pointer. Centring sets the read pointer for a distance of RETIME_CENTRE (4) on the next clock. An entry two to seven words old stays unchanged for at least one word on either side of the read, whatever the phase of `lane_ck1`, so the data words need no synchroniser of their own. At a distance of 4 a lane can lead or lag its centred phase by two words before a read is at risk, which covers the drift of up to 1.5 UI as the phase code moves and the one-count wobble of a synchroniser whose clocks have edges close together.

The pointers are centred after the dividers start and again after training. Until the last centring the distances are not watched, because training's sweep of the phase code moves them. From then on a distance of 1 or less, or 7 or more, on a clock on which the lane's pointer moved ends the wake-up with cause 13. A lane whose word clock runs 1,000 ppm off `clk` reaches it 2,000 to 3,000 words after the centring, before any word is read twice or skipped. The logic bench on stand-in lanes gave 2,027 words for slow lanes and 2,208 for fast ones (cases retime_slow_lanes and retime_fast_lanes in the logic bench of the sign-off run of 8790088, model and stand-ins). A lane whose clock stops is reported as stopped (cause 12) instead, because its pointer no longer moves. The sequencer also takes each move of the synchronised write pointer as the sign that the lane's clock runs (see Losing the other die above).

The write pointer takes the same reset as the rest of the logic, without synchronisation to `lane_ck1`. This is harmless because `rx_rst` stops the dividers in reset and the read pointer is centred after they start. The buffer entries have no reset. A flag for each entry, reset with the write pointer and set by the entry's first write, makes the read give zeros for an entry not yet written, as a reset buffer would. The flags cross into the `clk` domain like the entries that they mark.

## Timing constraints

The logic is timed on `clk` with a period of 1 ns. Each `lane_ck1` runs at the same frequency with any phase to `clk`, so declare it as a clock of its own. Two kinds of path cross between them. The Gray write pointer goes to the first synchroniser flop, and the buffer entries go to the read multiplexer. An entry is read at least one word after it is written, so bound those paths with a maximum delay of one word clock and give them no hold check. Do not put the clocks in asynchronous clock groups, because that makes the paths false and drops the bound.

`sb_in` comes from the other die's `clk`, whose phase is unknown, so its input delay of 0 is set against a virtual clock of that die (`partner_clk`) and never against `clk`. Bound every path from `sb_in`, the valid bit, the toggle and the payload alike, to one period (1 ns) with a maximum delay. The payload's capture relies on that bound. It takes the payload two clocks after the synchroniser's first flop has taken the toggle, and the sender holds the payload for five clocks, so the payload must arrive within a clock of the toggle and the toggle within a clock of its launch. The paths into the synchronisers' first flops and the payload registers get a false path for hold only. A false path for setup would outrank the maximum delay and leave the toggle unbounded. The other die's own part of the path, from its `sb_out` register through the package, must fit the same budget, and `sb_out` is constrained against `clk` as an output. flow/constraint.sdc holds these constraints for the flow. The reset `rst_n` is released through two flops on `clk`, and every other flop takes the synchronised reset asynchronously.

## Sideband

The sideband is a parallel word of SB_WIDTH = 46 bits, registered in `sb_out`. The valid bit is a level. The sender sets it from the first clock after reset, the same clock on which it raises `ck_oe`, and the receiver passes it through a two-flop synchroniser. The other fields form the payload, which changes only together with the toggle bit SB_TOGGLE. The sender changes the payload and flips the toggle on the same clock and then holds both for SB_HOLD_CLOCKS (5) clocks. A change that the sequencer makes within that time waits for its end. The payload is also sent again, with a flip of the toggle, every SB_REFRESH_CLOCKS (16) clocks, so that a die reset on its own takes its partner's payload within 16 clocks.

The receiver passes the toggle through a two-flop synchroniser and takes the payload on the clock after the synchronised toggle changes. The payload has then been steady for at least a clock, so it needs no synchroniser. The transmitting side takes the fields only while the synchronised valid bit is 1, and it returns to its reset state (driver off, PRBS7, code 0) while the bit is 0, so a die in reset never leaves its partner's drivers on. A fall of the valid bit ends the receiving die's wake-up with cause 11.

A field change reaches `sb_out` on the next clock, or up to four clocks later while a hold runs. It reaches the other die's transmitting side three clocks after it arrives at `sb_in`, or four when the synchroniser resolves late. With a package of SB_LATENCY (32) clocks, a change therefore takes 36 or 37 clocks from the sequencer to the other die's transmitting side, and up to 41 with a hold. The sideband settle count (56) covers this with the lane and checker latency, and no count in the logic relies on a sideband of exactly 32 clocks.

| bits | field | meaning |
|---|---|---|
| 0 | SB_TX_OE | tx_driver output enable |
| 2:1 | SB_MODE | 0 PRBS, 1 marker, 2 user data (3 is read as user data) |
| 3 | SB_PATTERN | 0 PRBS7, 1 PRBS15 |
| 4 | SB_VALID | the sender is out of reset, a level with its own synchroniser |
| 5 + 5l +: 5 | SB_PW_BASE | pulse-width code of lane l |
| 45 | SB_TOGGLE | flips whenever the payload is sent |

In marker mode every lane's generator is held at its seed for the selected pattern, so the PRBS that follows starts from the seed.

## Registers

Registers are 32 bits wide at word addresses. An access to any other address sets `pslverr`. Read data is taken in the setup phase of the read.

| address | register | field | bits | reset | access |
|---|---|---|---|---|---|
| 0x00 | CTRL | restart, write 1 to start a wake-up | 0 | 0 | W, reads 0 |
| | | clear the bit and error counters | 1 | 0 | W, reads 0 |
| | | pattern, 0 PRBS7, 1 PRBS15 | 2 | 0 | RW |
| | | hold the PRBS after done | 3 | 0 | RW |
| | | skip calibration | 4 | 0 | RW |
| | | skip training | 5 | 0 | RW |
| 0x04 | STATUS | done | 0 | 0 | R |
| | | error | 1 | 0 | R |
| | | calibration error, cause 2 or 3 | 2 | 0 | R |
| | | retime slip, cause 13 | 3 | 0 | R |
| | | cause code | 7:4 | 0 | R |
| | | state | 11:8 | 0 | R |
| | | trained, one bit a lane | 23:16 | 0 | R |
| | | lane error, one bit a lane | 31:24 | 0 | R |
| 0x08 | WAKE_CLOCKS | clocks of the current or last wake-up | 31:0 | 0 | R |
| 0x0C | POWER_CLOCKS | length of the power-up step | 15:0 | 64 | RW |
| 0x10 | TIMEOUT_CAL | calibration time-out | 15:0 | 1024 | RW |
| 0x14 | TIMEOUT_TRAIN | training time-out | 15:0 | 8192 | RW |
| 0x18 | TIMEOUT_ALIGN | alignment time-out | 15:0 | 512 | RW |
| 0x1C | TIMEOUT_CHECK | clocks to the first PRBS word of the check | 15:0 | 256 | RW |
| 0x20 | CHECK_WORDS | words counted in the check | 15:0 | 64 | RW |
| 0x24 | SETTLE | phase settle clocks | 7:0 | 12 | RW |
| | | trim settle clocks | 15:8 | 12 | RW |
| | | sideband settle clocks | 23:16 | 56 | RW |
| 0x28 | OVERRIDE | phase override enable, one bit a lane | 7:0 | 0 | RW |
| | | even trim override enable | 15:8 | 0 | RW |
| | | odd trim override enable | 23:16 | 0 | RW |
| | | pulse-width override enable | 31:24 | 0 | RW |
| 0x2C | BITS | bits checked on each lane, saturating | 31:0 | 0 | R |
| 0x30 | ALIGN | bit offset of lane l | 4l+3:4l | 0 | R |
| 0x34 | TIMEOUT_PARTNER | clocks that power-up waits for the other die's valid bit | 15:0 | 2048 | RW |
| 0x38 | SCAN | start, write 1 to start a scan | 0 | 0 | W, reads 0 |
| | | lane to scan, written with the start bit, reads the lane of the busy or last taken scan | 3:1 | 0 | RW |
| | | comparator, 0 even, 1 odd, written and read as the lane | 4 | 0 | RW |
| | | row, the phase that SCAN_LOW, SCAN_HIGH and SCAN_BAND return | 13:8 | 0 | RW |
| | | phase at the start of the last scan | 21:16 | 0 | R |
| 0x3C | SCAN_STATUS | busy, also on the clock of a start on its way | 0 | 0 | R |
| | | done, the rows hold a finished scan | 1 | 0 | R |
| | | refused, the last start was refused or its scan was ended early, cleared by a start that is taken | 2 | 0 | R |
| | | empty, the starting phase failed | 3 | 0 | R |
| | | ready, a start is taken unless a scan is busy | 4 | 0 | R |
| | | first phase of the run | 13:8 | 0 | R |
| | | last phase of the run | 21:16 | 0 | R |
| | | trim of the scanned comparator at the start | 29:24 | 0 | R |
| 0x40 + 4l | CODE_SET | phase override value of lane l | 5:0 | 32 | RW |
| | | even trim override value | 13:8 | 32 | RW |
| | | odd trim override value | 21:16 | 32 | RW |
| | | pulse-width override value | 28:24 | 0 | RW |
| 0x60 + 4l | CODE | codes in use for lane l, same fields as CODE_SET | | | R |
| 0x80 + 4l | ERRORS | bit errors of lane l, saturating | 31:0 | 0 | R |
| 0xA0 | SCAN_LOW | passing codes 0 to 31 of the selected row, bit c for code c | 31:0 | 0 | R |
| 0xA4 | SCAN_HIGH | passing codes 32 to 63 of the selected row | 31:0 | 0 | R |
| 0xA8 | SCAN_BAND | lowest passing code of the selected row | 5:0 | 0 | R |
| | | highest passing code | 13:8 | 0 | R |
| | | kind of the row, 0 not evaluated, 1 failed at the trim, 2 passed at the trim, 3 band searched | 17:16 | 0 | R |

An override replaces the code that the logic drives at all times, including during calibration and training, so set the skip bits when you override a code for a whole wake-up. A phase override still moves in steps of at most 4 codes a clock. The pulse-width code in CODE is the one sent on the sideband, which reaches `tx_pw_code` of the other die four or five clocks after the package's own latency, and up to four clocks more while a hold runs (see Sideband).

The settle counts must cover the latency from a code change to the checker. On the receiving side that latency is about 8 words (retime buffer, alignment and checker) plus the lane's own latency from `tx_word` and `phase_code` to `lane_even` and `lane_odd`. The sideband settle count must also cover the sideband's latency, its synchroniser and the sender's hold. It also sets the wait for the PRBS after the hold bit is set in done (see Margin scan).

## Cause codes

| code | name | meaning |
|---|---|---|
| 0 | CAUSE_NONE | no error |
| 1 | CAUSE_DIVIDER | a lane's `lane_ck1` was not seen running at the end of power-up |
| 2 | CAUSE_CAL_RANGE | a comparator failed the range test: an offset beyond the trim range, or a decision that never changes |
| 3 | CAUSE_CAL_TIMEOUT | calibration ran past TIMEOUT_CAL |
| 4 | CAUSE_TRAIN_NO_EYE | a lane found no open point |
| 5 | CAUSE_TRAIN_TIMEOUT | training ran past TIMEOUT_TRAIN |
| 6 | CAUSE_ALIGN_TIMEOUT | a lane did not lock to the marker within TIMEOUT_ALIGN |
| 7 | CAUSE_CHECK_TIMEOUT | a lane saw no PRBS word within TIMEOUT_CHECK |
| 8 | CAUSE_CHECK_ORDER | a lane's first PRBS word is not its own, so lanes are swapped |
| 9 | CAUSE_CHECK_ERRORS | a lane had bit errors during the check |
| 10 | CAUSE_PARTNER_TIMEOUT | the other die's valid bit did not hold for 43 clocks within TIMEOUT_PARTNER |
| 11 | CAUSE_PARTNER_LOST | the other die's valid bit fell after the wait of power-up |
| 12 | CAUSE_LANE_STOPPED | a running lane's synchronised write pointer did not move for 4 clocks |
| 13 | CAUSE_RETIME_SLIP | a lane's retime distance reached 1 or less, or 7 or more, after the last centring, so its word clock does not run at the frequency of `clk` |

The lane error bits of STATUS name the lanes that caused the error. After a time-out they name every lane that had not finished the step. Causes 10 and 11 flag no lane. Causes 11 and 12 are shown while power-up waits for the other die, with `error` low, and every other cause comes with `error` high. Cause 13 also sets the retime slip bit of STATUS.

## Checking the logic

You compile and run the logic with Icarus (`iverilog -g2012`) and lint it with `verilator --lint-only -Wall --top-module farpel_logic`, listing rtl/farpel_pkg.sv first. Icarus compiles it without a message, and Verilator reports no warning. The package turns off Verilator's report of unused constants, because every module imports the whole package. Synthesis is checked with `yosys -q -s scripts/synth_check.ys` from the project root, which reads the sources with read_slang, synthesises `farpel_logic`, fails on any latch or check problem and prints the cell count.
