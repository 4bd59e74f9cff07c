Design review
=============

The lane plan went through a design review before any circuit was drawn, by reviewers
who saw only the specification and the plan. Each finding below is a fault they showed with a worked case.
The plan was changed for every one of them, and no limit of the specification was eased.
A second reading of the plan added the cases R1 to R5, and the offset bench added R6.
A reading of the trained lane, with short runs on copies of the project, added DR15 to
DR28. A review of the margin scan, the two dies' resets and the flow added DR29 to DR34, and a
reading of their fixes DR35 and DR38. A check of the transistor lane through the logic's own
receive path added DR41, and the pwm bench's measurement at the pad DR42. Status says whether the part that
carries the fix is built in this tree and which test or run covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR1
     - Switched loads of ideal capacitors take cspread on top of the device spread, so at
       ff the sampling range falls to about 52 ps and c(31) to 23.7 ps, and at ss the
       largest delay step grows to 4.35 ps.
     - Blocks delay_range, delay_max_step and pw_min_width.
     - The switched loads of tx_pwm and rx_sdelay are transistor gates, so only the
       0.15 fF wire loads take cspread. Typical targets are set from the measured device
       factors (rx_sdelay at least 122 ps, c(31) 37 to 39 ps).
     - Built in tx_pwm and rx_sdelay. The pwm and sdelay benches run at all three corners
       in sign-off.
   * - DR2
     - The delay line spans more than one UI, so the error-free phases form two runs one
       UI apart. Scoring by the count of open codes centres the phase in the closed band.
     - Blocks lanes_trained and the PRBS rows.
     - Score the longest contiguous run, prefer runs that touch neither end, clamp the fine
       pass, and give rx_sdelay 1.5 UI at ff.
     - Built in train_search. Logic bench cases eye_split, eye_two_copies and
       eye_two_copies_narrow (model). The span at ff comes from the sdelay bench.
   * - DR3
     - After the trim search the shorted input is exactly zero and the simulators have no
       noise, so an output-toggle test never ends on a healthy comparator.
     - Blocks lanes_trained.
     - Bracket test: the majority output at the final code and the next code must differ.
       An end at code 0 or 63 without a sign change, or a search past its clock count,
       sets the timed-out error.
     - Built in offset_cal, whose last two trials now test codes 0 and 63 (R6). Logic
       bench cases train_tt, train_ss, train_ff and beyond_trim_high, beyond_trim_low
       (model), and the offset bench on transistors at every corner.
   * - DR4
     - With a bit offset k a received word is the tail of one sent word and the head of
       the next, so no rotation of one word aligns it unless k is 0.
     - Blocks lanes_trained once the final check runs.
     - word_align picks 16 consecutive bits from the previous and current words.
     - Built in word_align. Logic bench case word_offsets covers offsets 0 to 15 (model).
       The lane bench compares the interleaved bit stream at any bit offset.
   * - DR5
     - A reset that stops only the first divider stage leaves the later TSPC stages in
       their power-up state, so lane word clocks can start up to 750 ps apart.
     - Costs the retiming margin.
     - Every stage of tx_clkdiv and rx_clkdiv is reset while its clock runs.
     - Built. Divider benches from random internal states, and the lane run from random
       divider start states (``make lane-start``, seed 7, tt): 192 bits, no error.
   * - DR6
     - The model's random skew and offsets carried into the transistor lane make it sample
       off the eye for about half the seeds.
     - Blocks prbs7_errors_typical for about half the seeds.
     - Model lane 0 is the twin of the transistor lane, and the lane bench takes lane 0's
       codes.
     - Built. The lane bench trains eight lanes on the model at its own corner and runs
       the transistor lane at lane 0's codes, at every corner.
   * - DR7
     - The complement window opened d(0) plus a gate after the raw clock on which the mux
       switched, so a complement lasted c plus Delta before a toggle and c before a repeat.
     - Costs margin, risks model_eye_height_agreement.
     - tx_pwm brings out its replica clock ckr, tx_mux2 selects on it and latches the
       previous bit, and Delta stays within 2 ps.
     - Built. The pwm bench prints Delta at the loaded tx_driver input at every corner, and
       the model takes it.
   * - DR8
     - A backward jump of the sampling code releases edges already in rx_sdelay at code-0
       speed and shortens one ckd half period enough to slip a divider.
     - Costs the retiming margin.
     - Serpentine phase order and at most 4 codes of change a word clock.
     - rx_sdelay block bench with 4-code steps. The phase stepper of the logic, with a
       monitor on every logic bench case, and the fault phase_step_down.
   * - DR9
     - Counting only the lane runs left out block benches, model benches, wire2x and fault
       reruns, which bring CI to 60 to 94 minutes on 2 cores.
     - Costs CI time.
     - Codes stepped inside one transient, seeds as copies in one deck, wire2x at the slow
       corner only, faults on short benches, a CPU line for each bench.
     - Every bench prints its CPU seconds, and the README lists them. The wire2x bench is
       not built yet.
   * - R1
     - PRBS is self-synchronising and every shift of it is the same sequence, so the
       training data cannot reveal the word boundary and lanes can set done split across
       two words.
     - Blocks correct user data with every row passing.
     - After training the transmitting die repeats a 16-bit marker whose rotations all
       differ, commanded over the sideband, and word_align takes its offset from it.
     - Built in word_align with the marker 0xED14. Logic bench case word_offsets compares
       user words with those sent (model).
   * - R2
     - Retiming eight lanes into one word clock: a lane can lead lane 0 by 418 ps on one
       wake-up and lag by 418 ps on another at ss, leaving about 164 ps of capture window.
     - Corrupts words after some wake-ups.
     - A four-word buffer a lane, written by its own ck1 and read by the word clock, with
       the pointers centred after training.
     - Built in retime. Logic bench case skew_lead_lag (model).
   * - R3
     - Shorting the inputs removes the termination's differential feedback, so the offset
       calibrated shorted is about 2.4 times the offset present with data, and trim
       over-corrects by about 3.3 mV sigma.
     - Risks offset_after_trim.
     - Calibrate and measure the residual with the driver and line resistance connected,
       for example shorting behind a matching source resistance.
     - Built. rx_term's calibration gate is about 320 ohm, so each side sees about 160 ohm
       in calibration. The offset bench (farpel/offset.py) trims 20 seeds on transistors
       in the calibration state and measures the residual in the data state behind the
       driver and line resistance, at every corner. ``make offset-short`` calibrates one
       seed both ways and shows the residual that a hard short would leave.
   * - R4
     - Coarse phases 10.7 ps apart at ss give three error-free points for any eye from
       0.35 to 0.68 UI, so ties go to the lower code and a 0.4 UI eye can win over a
       0.55 UI one.
     - Eye below 0.5 UI on lanes 1 to 7 with the rows passing.
     - Spend the fine phases at both ends of each candidate's run and score the distance
       between the ends. Check all eight lanes' widths on the model.
     - Built in train_search. Logic bench case tie_wider_eye, a stand-in lane with a
       0.4 UI and a 0.55 UI eye of equal coarse score (model).
   * - R5
     - The pulse-width rows use the delay between the delayed and replica clock
       crossings, not the complement as transmitted, so uneven edges through the window
       gate and mux, or a complement too short to switch at low codes, go unseen.
     - Risks pw_min_width and pw_max_step.
     - For every code, measure the complement's equivalent width (area over swing) at
       the loaded tx_driver input, and take the step, reversal and minimum-width figures
       and the model's c(code) from it.
     - Built. The pwm bench takes every pulse-width figure from the equivalent width at
       the loaded tx_driver input, at every corner, and the model takes c(code) from the
       same measurement. tx_mux2 now forms the complement by the overlap of two clocks,
       so a short window no longer dies in a chain of gates.
   * - DR10
     - The trim codes span about 145 mV while the eye at the comparator input is 456 to
       756 mV, so a phase against offset-code scan is clipped at the trim range and its
       height cannot agree with the eye.
     - Blocks margin_scan_height_agreement.
     - Give the scan a threshold range wider than half the largest eye, or define the
       height where the eye lies within range, and say which in the datasheet.
     - Built. The scan measures the eye where it lies inside the trim range (see DR23),
       and the datasheet gives the definition and the trim span at each corner. The
       model bench prints scan_width_error_pct and scan_height_error_pct at the three
       corners, and tests/test_scan.py has a scan whose every band is clipped, which
       gives no height.
   * - DR11
     - Summed step responses ignore that rx_term limits on long runs, so the model's
       intersymbol interference comes out 11 to 30% low and it favours a smaller
       complement than the transistors.
     - Blocks model_eye_height_agreement.
     - The model takes the line as a source behind its measured impedance and rx_term as
       its own measured nonlinear stage (DC transfer, input current, output pole), and
       the complements from measured dips.
     - Built in farpel/model.py. The fit at pulse-width codes 16 and 22 at tt, and the lane
       bench's agreement rows at every corner.
   * - DR12
     - At 6.7 CPU seconds a simulated bit, the lane run with block measurements and
       training ahead of it passes 30 minutes on 8 cores and nears the limit on 2.
     - Costs CI time.
     - Check only the bits the rows need, release the receiver reset early, run block
       measurements as parallel workers, and print every bench's CPU seconds.
     - The lane run checks 8 words after the pipeline fills. CPU seconds of every bench
       are in the README and the CI log.
   * - DR13
     - A second wake-up finds the transmitting die still enabled at its trained code, so
       calibration follows the data through the calibration short.
     - Blocks offset_after_trim in use and lanes_trained after a retry.
     - Every wake-up first writes the output enable off over the sideband, and the 64
       power-up clocks cover the sideband latency and the line discharge.
     - Built in wake_seq. Logic bench cases reset_after_wakeup and restart_after_wakeup
       check that tx_oe stays off while cal is on and that the trims land at the model's
       offsets again.
   * - DR14
     - A model comparator with a dead band of a few mV makes the last two search codes
       repeat the same decision, so the bracket test flags healthy comparators.
     - Blocks lanes_trained.
     - The model decides by sign down to the input that the transistor comparator fails
       to resolve in its 62.5 ps evaluation, measured at each corner, and the bracket test
       uses codes k - 1 and k + 2.
     - Built in offset_cal and farpel/model.py (model part). The offset bench runs the
       search on transistors at every corner. It showed the carry of R6, so the last two
       trials now test codes 0 and 63 instead of k - 1 and k + 2.
   * - R6
     - Under the specification's mismatch the trim's carry from code 31 to 32 has a sigma
       of about two trim steps, because one fin of a trim sink is estimated to vary by 15% at its
       low overdrive. Searches end near code 32, so the bracket test at k - 1 and k + 2
       flagged 2 to 4 of 40 healthy comparators, and the carry sets the worst residual.
     - Most eight-lane links would fail calibration, and the residual comes within
       about 1 mV of offset_after_trim at ss.
     - The range test uses codes 0 and 63. A trim DAC with a carry sigma well below one
       step is not built (doc/notes/rx_cmp-trim-carry-mismatch.md).
     - Logic changed in offset_cal, checked by the logic bench and by the offset bench on
       transistors. The DAC stays open in signoff/pending.
   * - DR15
     - The forwarded clock's tx_driver takes the data enable oe, which every wake-up
       turns off for power-up and calibration, so no clock reaches the receiver (66 nV
       at the last spine tap against 714 mV with oe on). The model clocks its comparators
       whatever oe is, so lanes_trained reads 8.
     - Blocks lanes_trained on silicon, hidden by the model.
     - The clock driver gets its own enable ck_oe, raised at the transmitting die's reset
       release and never lowered by a wake-up; the model runs its comparators and
       dividers only while ck_oe is on.
     - Built. circuits/lane.sp drives the clock's tx_driver from ck_oe, and the clock
       receiver ties its rx_term on with the calibration short off, because the lane's
       cal also shorted the clock. farpel_logic raises ck_oe at reset release, and the
       model clocks its comparators and dividers only while ck_oe is on. The clock bench
       runs the calibration state at every corner (swing at the last tap, rx_clkdiv
       dividing by eight, both comparators deciding), and the logic bench case clock_off
       ends in cause 1 with every lane flagged.
   * - DR16
     - The lane, model and wire2x benches read one set of tables from a store under
       build/, and the offset and clock benches shared results the same way, so a seeded
       store entry gave an offset figure without any ngspice run.
     - Offset, clock, model and lane rows could read figures that no run of theirs made.
     - Both stores are removed. Every bench measures its tables, offsets and clock path in
       its own folder and prints the CPU seconds of each part. The cost comes down through
       KLU on the transient decks, a short mismatch run for the model's offsets and a
       shorter clock run.
     - Built. tests/test_bench.py checks that two benches at one corner each measure their
       own tables. The sign-off log prints each bench's CPU seconds.
   * - DR17
     - The logic bench accepts a trained phase anywhere in the run, and the tie case never
       ties.
     - Makes logic_failures hollow for DR2 and R4.
     - Cases check the phase within one code of the run's centre, and the tie stand-in
       puts its slips in the closed band.
     - Built. Every training case checks the phase: a stand-in lane within one code of
       its run's centre, a model lane within two codes of the centre of the widest
       interior run of an open-loop phase sweep (benches/logic/phase_sweep.py). The tie
       case ties on its coarse counts. With train_search's target at the left end of the
       run, eye_two_copies, tie_wider_eye and train_ss fail
       (doc/notes/logic-phase-centring.md).
   * - DR18
     - offset.vt_sigma_1fin_mv is printed from a constant, so offset_sigma cannot fail.
     - Makes offset_sigma hollow.
     - The offset bench measures the threshold shift that ngspice applies to devices drawn
       as in its copies, and prints the sigma from that measurement.
     - Built in farpel/offset.py (doc/notes/offset-sigma-measured.md), with tests in
       tests/test_offset.py.
   * - DR19
     - The logic bench reads committed corner tables that record only the command that
       made them, so they go stale after a circuit change.
     - Makes the logic rows stale.
     - Each committed table carries a digest of the circuits, route, measuring code and
       corner header, and a test fails when it no longer matches.
     - Built in farpel/digest.py, checked by tests/test_table_digest.py.
   * - DR20
     - The nets from tx_mux2 to tx_driver carry no wire load.
     - Breaks the wire-load rule and risks pw_max_step at ss.
     - Add the 0.15 fF loads in tx_mux2 and rerun the pwm bench at every corner.
     - Built in tx_mux2. The pwm bench at every corner gives a largest step of 2.111 /
       2.763 / 1.935 ps at tt / ss / ff (doc/notes/tx_mux2-output-wire-loads.md).
   * - DR21
     - The only constraint for the retime crossing made its paths false, and the plain
       Yosys reader stops at the package's functions.
     - Makes the flow's slack rows hollow for the crossing.
     - One clock on clk and one on each lane_ck1, a maximum delay without clock groups,
       the slang front end, and a flow that fails on an unclocked register.
     - Built in flow/constraint.sdc and scripts/flow.py: a clock on clk and one on each
       lane_ck1, a maximum delay of one word clock on the crossing with no hold check and
       no clock groups, and the slang front end. `make flow` on ead9ebb routed clean with
       non-negative slack at both corners (doc/notes/logic-flow.md). The flow is not yet a
       bench of the sign-off, so the flow rows stay in signoff/pending.
   * - DR22
     - No logic bench case reaches most cause codes or retries after a time-out.
     - Leaves the error paths of lanes_trained untested.
     - A case for each cause and one retry after a time-out.
     - Built. Logic bench cases clock_off and cause_cal_timeout, cause_no_eye,
       train_timeout_retry, cause_align_timeout, cause_check_timeout, cause_lane_order and
       cause_check_errors reach causes 1 and 3 to 9, the retry trains after a training
       time-out, and beyond_trim_high_ff and beyond_trim_low_ff end in the calibration
       error flag (STATUS bit 2) at ff.
   * - DR23
     - The trim span is a quarter or less of the eye at tt and ff, so a scan over trims
       alone reads the trim range, not the eye.
     - Blocks margin_scan_height_agreement.
     - The scan measures the band of error-free codes at each phase where the eye lies in
       range, leaves clipped points out and reports no height when nothing is unclipped.
     - Built in rtl/margin_scan.sv. Band ends at code 0 or 63 are left out and counted,
       and farpel/scan.py gives no height when no end is unclipped. The margin_scan case
       of the logic bench and the model bench at the three corners.
   * - DR24
     - The receiving die's power-up depends on the partner's reset, and a partner reset
       after done corrupts words in silence.
     - Fails an ordinary power-on and corrupts data after a partner reset.
     - Power-up waits for the partner's valid, then holds rx_rst for 8 clocks with the
       clock running; a loss of valid or a stopped write pointer ends done.
     - Built. Power-up waits for 40 clocks of the partner's valid with its own time-out
       and cause 10, then holds rx_rst for 8 clocks, and a loss of valid or a write pointer
       stopped for 4 clocks ends done with cause 11 or 12 and restarts the wake-up. Logic
       bench cases partner_late (partner released 200 clocks late) and
       partner_reset_pulse (partner reset after done), both on model lanes with user words
       checked and every divider reset while clocked, and partner_reset,
       cause_partner_timeout, cause_partner_lost and cause_lane_stopped. The note Power-up
       and the other die's reset in doc/notes shows the first two missing on the old RTL.
   * - DR25
     - A scan height taken as the distance between band ends reads the same with a
       reversed or shifted trim axis.
     - Makes both margin-scan rows hollow.
     - Compare the band ends with the model's at the same codes, on a lane trimmed 8 codes
       off the middle, and report the points each figure rests on.
     - Built. The model bench scans lane 1's even comparator with a fixed offset of 8 trim
       steps, compares each unclipped band end with the model's at the same phase in mV,
       and prints the rows that each flank rests on. tests/test_scan.py shows a reversed
       code axis missing by more than 50 %.
   * - DR26
     - The CPU table of the first fix was short on its own rows.
     - CI past its budget.
     - The table is rebuilt from the measured parts, and the 2-core time stays pending.
     - The README's CPU table gives each bench's CPU seconds from the sign-off run;
       ci_time stays in signoff/pending with its figure.
   * - DR27
     - A trapezoidal reference at 0.5 ps can't show trapezoidal ringing faster than
       0.25 ps, so a setting could flip a met row.
     - Puts pw_max_step and delay_max_step at risk.
     - The reference is gear and trapezoidal at 0.25 ps, agreeing first, and a setting is
       accepted only within a quarter of each row's margin at every corner.
     - Built as a comparison (scripts/solver_study.py, doc/notes/bench-solver-and-run-length.md)
       of the tables, a cut lane at three corners, the whole lane at tt and the wire2x lane
       at ss. The transistor lanes of the lane and wire2x benches run trapezoidal at
       1.5 ps, after the eye width was taken as the largest over the fold alignments, which
       brought the two references together at ff. The tables failed at ff with a timestep
       too small in rx_sdelay's decoder, so the tables and the block benches keep gear at
       1 ps.
   * - DR28
     - The short offset run measured each seed at one code, so the model's trim could
       never show the carry from code 31 to 32.
     - Makes lanes_trained hollow for a carry-sensitive calibration.
     - Measure each seed at codes 31 and 32 so that the model's trim carries the measured
       carry spread.
     - Built in farpel/mismatch.py and farpel/model.py
       (doc/notes/model-offsets-short-run.md).
   * - DR29
     - The scan comparison dropped an end whenever the scan's or the model's end sat at
       code 0 or 63, counted a row without a model band as clipped, and divided by the
       model's whole opening, so a scan stuck at 0 or 63 read 0 % and a 2-code shift 5.9
       to 9.5 %.
     - Makes margin_scan_height_agreement hollow.
     - An end is left out only where both ends sit at the same range edge, a one-sided clip
       counts its difference, and a searched row where only one of the two has a band is a
       miss.
     - Built in farpel/scan.py (doc/notes/scan-height-comparison.md). tests/test_scan.py
       on the committed tables at tt, ss and ff: every lower end at 0, every upper end at
       63, a 2-code shift and a reversed axis read 38 to 289 %. Model bench at the three
       corners.
   * - DR30
     - Every bench scanned the even comparator only, and a copy with the odd trim axis
       reversed passed the margin_scan case.
     - Makes the scan rows and logic_failures hollow for the odd comparators, which carry
       the clock's duty error.
     - The margin_scan case and the model bench scan both comparators of lane 1, the odd
       one at -8 steps, each against its own side of the model's eye, and the model bench
       prints the worse one and names it.
     - Built. Logic bench case margin_scan. Planted fault scan_trim_reversed_odd fails it
       (odd height 252.9 % on a copy). Model bench at the three corners.
   * - DR31
     - An SDC whose lane clock pattern matches no port leaves registers unclocked and
       endpoints unconstrained, and OpenSTA still prints a met setup slack (0.7118 ns on a
       small netlist), so the flow's slack rows pass.
     - Makes the flow's slack rows hollow.
     - corner_timing.tcl counts unclocked register pins, unconstrained endpoints (less those
       that the SDC's maximum delays bound or false paths cut) and clocks on ports
       (flow/untimed.tcl), and flow.py prints them and fails unless they are 0, 0 and 9 at
       both corners.
     - Built. tests/test_flow.py on OpenSTA logs of a small asap7 netlist written by
       scripts/flow_cases.py. Rows flow_unclocked_pins, flow_unconstrained_endpoints and
       flow_clocks at the slow and fast corners of the flow bench.
   * - DR32
     - wake_seq enabled the counters as soon as the PRBS hold bit was written in done,
       and margin_scan took a start then, though the PRBS reaches the checkers a sideband
       latency and a lane pipeline later. Every lane counted 12 to 21 errors on user words.
     - A false closed eye and error counts on healthy lanes.
     - The counters and the scan's ready bit (SCAN_STATUS bit 4) wait until the sideband
       has commanded the selected PRBS for the sideband settle count. A change of pattern
       starts the wait again.
     - Built in wake_seq and margin_scan (doc/notes/logic-scan-starts.md). Logic bench
       case scan_hold_in_done.
   * - DR33
     - margin_scan looked at a start only when idle, while regs took the lane and comparator
       of every SCAN write and read them back. A start during a scan was dropped unflagged,
       yet SCAN named its lane, and a refused start erased the last finished scan.
     - Results attributed to the wrong comparator.
     - A start while busy or not ready is refused and changes nothing else. regs keeps the
       lane and comparator only from a write with the start bit, and SCAN reads back those
       that margin_scan holds.
     - Built in margin_scan and regs (doc/notes/logic-scan-starts.md). Logic bench case
       scan_start_busy.
   * - DR34
     - sb_in from the other die went straight into functional registers and was timed as
       an input of clk, though the other die's clk has any phase. Nothing required a common
       reference, and at 100 ppm the four-word retime buffer slipped with done still set.
     - Metastable sideband captures on silicon and silent word slips.
     - The payload is set with its toggle and held for 5 clocks, and the toggle and the
       valid bit pass two-flop synchronisers. flow/constraint.sdc times sb_in against a
       virtual clock of the other die with a maximum delay of one period and a false path
       for hold into the first flop. The datasheet requires both dies to take their clocks
       from one reference. The logic bench's sideband is 32 plus 2 or 3 clocks at a
       fixed-seed phase.
     - Built (doc/notes/logic-sideband-crossing.md). Logic bench cases sideband_timing,
       retime_slow_lanes and retime_fast_lanes. The flow bench's untimed counts.
   * - DR35
     - Weighing each end by its distance from the trained threshold depended on the phase
       grid at ff, so a 2-code shift read 9 to 15 % and a correct scan up to 33 %.
     - Blocks or hollows margin_scan_height_agreement.
     - Judge the signed offset in codes, less the half code of rounding and the
       comparator's resolution, averaged over the ends paired at a phase, against 5 codes
       (one code reads 20 %), with the band height printed beside it.
     - Built in farpel/scan.py. tests/test_scan.py: 2-code shifts read 38.1 to 41.7 %,
       correct scans with random sub-code ends at most 7.1 %, and the logic's recorded
       scans 2.7 to 6.7 %.
   * - DR38
     - A four-word retime buffer that alarms within one entry fires on the synchroniser's
       one-count wobble of a lane whose write edge sits near a clk edge, and training's
       sweep of rx_sdelay gives any distance before centring.
     - Ends done on healthy lanes on silicon, invisible to the bench.
     - An eight-word buffer centred at 4 that alarms at a distance of 1 or less or 7 or
       more with cause 13, armed only after centring.
     - Built (doc/notes/logic-retime-slip.md). Logic bench cases retime_jitter (10,000
       clocks with 9,507 drawn synchroniser outcomes and distances of 4 and 5, no alarm),
       retime_slow_lanes and retime_fast_lanes (cause 13 after 2,027 and 2,208 words, no
       wrong word), in the sign-off run of 8790088.
   * - DR41
     - retime put even bit k first, but the odd rx_demux8 holds the earlier sample, so
       every pair reached the checkers swapped.
     - No transistor lane passes the logic.
     - Odd sample first in retime, offset_cal, model and stand-ins.
     - Built. Lane bench row prbs7_logic_checker_errors.
   * - DR42
     - tx_driver's gate stages dropped short complements, so the pad saw none below code
       10 and steps up to 5.8 ps.
     - Breaks pulse-width rows at the pad.
     - No gain stage, tx_mux2 drives the output gates, even tx_pwm units.
     - pwmpad bench pad rows; ss step pending.
