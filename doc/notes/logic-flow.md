# Logic through the stock asap7 flow

`make flow` runs scripts/flow.py, which takes farpel_logic with all eight lanes through
the stock OpenROAD-flow-scripts flow in $FLOW_HOME for asap7, from synthesis to the final
report, and then times the routed design in OpenSTA at the slow and the fast corner, each
on its own, with the flow's SPEF and the 5 % derate of the SDC. The design's settings are
in flow/config.mk, its constraints in flow/constraint.sdc (in ps, as asap7 wants) and the
timing script in flow/corner_timing.tcl. The run folder is build/flow, or $SIGNOFF_DIR
when it is set. It holds ORFS's results, logs and reports, the make log of each stage
under make/ and the OpenSTA logs under timing/. The flow's `make lvs` fails as installed
and is not run, and no GDS is written, because no figure needs one.

The slow corner is the platform's SS library at 0.63 V and 100 °C, the fast corner its FF
library at 0.77 V and 25 °C. Synthesis maps for the slow corner, and every repair after it
works at both corners with 20 ps of setup and hold margin. The script prints its progress
to stderr and its figures to stdout, one `name = number` a line, and exits non-zero with a
one-line reason when a stage fails or a report or figure is missing.

## What the constraints leave untimed

A slack covers only the paths that OpenSTA times, so at each corner corner_timing.tcl also
counts what the constraints leave untimed, with flow/untimed.tcl, after the SDC and the SPEF
are read. It prints three figures:

| figure | what is counted |
|---|---|
| unclocked_pins | register and latch clock pins that no clock reaches, as `check_setup -no_clock` lists them |
| unconstrained_endpoints | endpoints that `check_setup -unconstrained_endpoints` lists, less those that the SDC's exceptions account for |
| clocks | clocks whose source is a port, with a `clock_port CLOCK PORT` line for each port |

Both lists come from sta::check_timing_cmd, the function behind check_setup, so they match
what `check_setup -verbose` writes above them in the log. The installed OpenSTA (3.1.0) also
lists an endpoint that has no clocked arrival when a `set_max_delay` from an input without
an input delay bounds every path into it, or when `set_false_path -from` or `-through` an
input cuts them. Such an endpoint is constrained on purpose, so untimed.tcl searches the
paths from each of its startpoints in turn and leaves it out of the count, with an
`excepted_endpoint` line, when none of them is unconstrained. The startpoints are searched
one at a time because OpenSTA reports no unconstrained path to an endpoint that also has a
bounded one. An endpoint that nothing drives is always counted. A virtual clock, or a clock
whose port pattern matched nothing (which OpenSTA makes virtual, with warning 366), is not
counted in clocks.

flow.py reads every figure of a corner's log with one reader (timing_report) and prints
unclocked_pins_slow, unconstrained_endpoints_slow, clocks_slow and the same three for fast
among its figures. After printing them it exits non-zero, with a one-line reason naming the
corner, unless at each corner both counts are 0, clocks is 9 and the clock_port lines put a
clock on clk and on each of lane_ck1[0] to lane_ck1[7]. A missing or repeated figure line, a
count that is not a whole number, an `Error` line, or a clocks figure that its clock_port
lines contradict fails at once, before any figure is printed, so a missing count never reads
as 0. The sign-off holds the six figures to rows of signoff/farpel.toml
(flow_unclocked_pins_* and flow_unconstrained_endpoints_* at most 0, flow_clocks_* at
exactly 9).

### Sideband exceptions

The sideband is to be timed as a toggle into a two-flop synchroniser, with a `set_max_delay`
of one period on the sideband inputs and a false path into the first flop. The counts were
checked against such constraints on a netlist of 21 asap7 cells with the logic's clock ports
and a sideband synchroniser, timed at the slow corner by corner_timing.tcl with
flow/constraint.sdc and the lines below (`.venv/bin/python scripts/flow_cases.py` on commit
d9161f9, logs under tests/cases/flow/). The same cases at the fast corner (`--corner fast`,
logs not kept) gave the same counts.

| sideband constraints | listed by check_setup | unconstrained_endpoints |
|---|---|---|
| max delay from sb_in, `set_false_path -to` the first flop's D pin | none | 0 |
| the same, with the false path to the first flop's cell | none | 0 |
| the same, with no input delay on sb_in | the first flop's D | 0 |
| no input delay on sb_in, max delay from it | the first flop's D | 0 |
| `set_false_path -from` sb_in | the first flop's D | 0 |
| `set_false_path -through` sb_in | the first flop's D | 0 |
| no input delay on sb_in and no exception | the first flop's D | 1 |
| sb_in and pwdata into the first flop through a gate, neither with an input delay, max delay from sb_in only | the first flop's D | 1 |

Each of these spellings of the sideband exceptions passes, while an input that is left out
of the input delays, on its own or next to a bounded one, is still counted.

tests/test_flow.py feeds these logs to the reader, and also ones with an unclocked register
pin, a lane clock on a port that does not exist and a missing figure line, each of which
fails. The logs do not come from the routed design, and the full flow has not been run with
these counts, so no count of the routed design is given here.

## Figures

These are from `make flow` on commit 4f03c02, with NUM_CORES = 4 on a shared 8-core
machine that ran other benches at the same time.

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | 0.049 |
| hold_slack_slow_ns | 0.0536 |
| setup_slack_fast_ns | 0.4602 |
| hold_slack_fast_ns | 0.0224 |
| derate_pct | 5 |
| die_area_um2 | 11,870.3 |
| core_area_um2 | 11,403 |
| cell_count | 40,317 |
| register_count | 5,215 |
| power_mw | 21.7 |
| cpu_seconds | 6,121.8 |
| wall_seconds | 1,933.6 |

The cell count is that of the routed netlist without fill and tap cells. It includes
1,088 hold buffers, the clock trees and one tie cell for every register, because every
register is a DFFASRHQNx1 whose unused asynchronous set or reset input is tied high. The
power is the flow's final report at the fast corner, with OpenSTA's default activity. The
worst setup path at the slow corner runs in train_search (training.code_index[1] to
training.candidate[68]), and the worst hold path at both corners is in word_align
(rx_lane[4].align.delayed[63] to delayed[47]).

| stage | CPU seconds | wall seconds |
|---|---|---|
| synthesis | 58.9 | 58.2 |
| floorplan | 50.1 | 45.5 |
| placement | 222.3 | 132.2 |
| clock tree synthesis | 49.3 | 34.7 |
| global routing | 589.7 | 184.4 |
| detailed routing and fill cells | 4,995.5 | 1,351.3 |
| final report with extraction | 129.5 | 100.8 |
| OpenSTA at both corners | 25.6 | 25.7 |
| whole run | 6,121.8 | 1,933.6 |

The detailed router took five iterations, 1,888, 2,026, 761 and 222 CPU seconds for the
first four, which ended with 8,567, 688, 332 and 3 violations, and peaked at 12.2 GB of
memory. Global routing spent 493 CPU seconds of its 590 on pin access.

## Constraints

| clock | port | period |
|---|---|---|
| clk | clk | 1000 ps |
| lane_ck1_0 to lane_ck1_7 | lane_ck1[n] | 1000 ps |

Every input but the clocks and the demultiplexer words, and every output, has 200 ps of
input or output delay against clk. The words lane_even and lane_odd of lane n have
200 ps against lane_ck1_n.

The retime buffer and its write pointer cross from each lane clock into clk. These paths
carry `set_max_delay 1000 -ignore_clock_latency`, one word, and `set_false_path -hold`,
because the read pointer takes an entry written one to three words earlier, which stays
unchanged for at least a word on either side of the read. No clock groups are set, since
they would make the crossing false and drop the bound. The reset release into the lane
clocks is a false path, because rx_rst holds every receive divider until after reset_n
is released. The SDC bounds every net to 16 loads and sets the derate with
`set_timing_derate -early 0.95` and `-late 1.05`.

## Failures met

### CPU budget

The CI budget is 1,800 CPU seconds, and the run above took 6,122, of which the detailed
router took 82 %. An earlier run of the same settings, on the same machine under a heavier
load, took about 7,950 CPU seconds (6,449 in detailed routing), so the figure moves by
about a third with the load. Running pin access once and the metrics reports only at the
end saved about 1,000 CPU seconds, and no setting tried here brought the detailed router
near the budget. Its first
iteration alone took 1,888 CPU seconds, and the second, which repairs the 8,567 violations
that the first leaves on M2 (end-of-line keep-out, shorts and spacing), about as much. The
budget is not met.

### Adder cells in ripple chains

With the platform's ADDER_MAP_FILE, Yosys maps each adder to the half and full adder
cells of asap7 ahead of ABC, which cannot restructure them. The incrementer of wake_clocks
became a chain of 13 half adders and missed the slow corner by 370 ps after floorplan,
and the error counters of prbs_chk by up to 176 ps. flow/config.mk sets ADDER_MAP_FILE
empty, so ABC maps the adders for delay. The worst register path then had 129 ps of slack
after synthesis, and the netlist grew from 31,689 to 32,860 cells.

### Power-up compare

An earlier run of the flow missed the slow corner by 341 ps on the compare of power-up's
count with `power_clocks - 1` in wake_seq. wake_seq now registers `power_clocks - 1` in
power_last and compares the count with it. A write to POWER_CLOCKS therefore takes effect
a clock later. The logic bench passed all 31 cases with this change.

### Reset as a chain of buffers

reset_n drives about 5,200 registers. With no fanout bound, the placer's repair drove it
through a chain of BUFx24 cells, and recovery at the slow corner failed by 228 ps after
detailed placement. `set_max_fanout 16` makes the same repair build a tree, and recovery
then had 347 ps of slack after placement (336 ps after routing). No other net exceeds 16
loads, because ABC's own buffers keep them at 10.

### Placement without timing

With GPL_TIMING_DRIVEN off, 448 register paths (mostly in train_search) missed the slow
corner by up to 164 ps after placement, because the placer spread their logic. Removing
ABC's buffers at floorplan (REMOVE_ABC_BUFFERS) made it worse, with 511 ps missed. With
timing-driven placement every path met after placement (27 ps worst), for about 100 CPU
seconds more in global placement, and repair after clock tree synthesis had 5 endpoints
to fix. A placement density of 0.65 in place of 0.50 cut the global route by 8 % but left
7 ps of setup slack at the slow corner after global routing, against 20 ps.

### Hold buffers on the crossing

An earlier run without `set_false_path -hold` on the lane-clock crossing added 3,929 hold
buffers there. With it, clock tree synthesis adds 1,085 hold buffers on 482 endpoints,
nearly all on paths from ports (tx_data into tx_word, the sideband into tx_pw_code, the
APB into the registers), because the 200 ps input delay is shorter than clk's tree
latency of about 300 ps at the slow corner.

### Metrics reports

Each metrics report of ORFS runs `report_power` at both corners, which took 33 s on this
design, and the whole report added about a minute of CPU time to each step that writes
one (floorplan, global placement, resizing, detailed placement, clock tree synthesis and
global routing). flow.py sets SKIP_REPORT_METRICS on every stage but the final report,
whose metrics give the power and the areas.

### Pin access twice

Pin access took 8 to 12 CPU minutes (2 to 3 minutes on 4 threads) in global routing,
and the detailed router repeated it. DETAILED_ROUTE_ARGS adds `-no_pin_access`, so the detailed
router uses the access points that global routing stored. Its first iteration then ended
with 8,567 violations against 8,566 when it computed them again. The arguments list
`-droute_end_iter 64 -verbose 1` as well, which DETAILED_ROUTE_ARGS replaces. Fewer vias
between the M1 and M2 rails (a cut pitch of 1.08 µm, 149,000 V1 shapes against 1.29
million) shortened pin access by less than a fifth, so the stock grid is kept.

### Untimed paths

corner_timing.tcl only listed what check_setup finds, and flow.py failed only on lines
starting with `Error` (DR31 in the design review). An SDC whose lane clock pattern matches
no port therefore passed, because OpenSTA makes the clock virtual and still prints a met
slack. On the small netlist of the sideband check above, with lane 7's clock created on
lane_ck1[8], OpenSTA warned of 1 unclocked register pin and 2 unconstrained endpoints and
printed a setup slack of 0.7118 ns, the same as with the clock on its port
(tests/cases/flow/missing_clock.log). The counts and the failure rule in "What the
constraints leave untimed" fix this, and that log now fails with 8 clocks on ports and no
clock on lane_ck1[7].

### Final SDC

The target of the final report (logs/.../6_report.log) writes 6_final.v and 6_final.spef
but not 6_final.sdc, which `make finish` copies, so the first timing step found no SDC.
flow.py now makes 6_final.sdc with the report.

### Mismatched libraries at the fast corner

The FF libraries of the platform name themselves with a later date than the SS ones
(asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407 against _SS_nldm_211120), and some arcs differ in
kind, so a session with both corners warns (STA-1111) that arcs of XOR2, XNOR2 and HA
cells are not found in the slow library. The figures come from OpenSTA runs with one
corner loaded, which these warnings do not touch.

## The flow as a bench of the sign-off

The flow is now the `flow` bench of signoff/farpel.toml, with no corners of its own
because it times the routed design at the flow's slow and fast corners. Its budget is
8,500 CPU seconds at 8 threads. `signoff sim signoff/farpel.toml flow --corner
tt_0p70v_25c` on 88dade7 (the logic with the margin scan, the sideband synchronisers, the
eight-word retime buffers and the widest-copy training) met every row of the bench, and
the logic bench ran beside it with two workers for its first 25 minutes:

| figure | value |
|---|---|
| route_violations | 0 |
| setup / hold slack, slow corner | 0.0189 / 0.0518 ns |
| setup / hold slack, fast corner | 0.4447 / 0.0183 ns |
| derate | 5 % |
| unclocked pins, unconstrained endpoints, clocks (both corners) | 0, 0, 9 |
| die area / core area | 15,574 / 15,046 µm² |
| cells, of which registers | 52,815, 6,706 |
| power at the fast corner, default activity | 25.4 mW |
| CPU seconds / wall seconds | 11,854 / 2,350 |

| stage | CPU seconds | wall seconds |
|---|---|---|
| synthesis | 98.9 | 93 |
| floorplan | 71.7 | 57.6 |
| placement | 1,082.4 | 324.4 |
| clock tree synthesis | 121.4 | 61.5 |
| global routing | 1,116.7 | 248.3 |
| detailed routing and fill cells | 9,097.5 | 1,374.4 |
| final report with extraction | 224 | 148.9 |
| OpenSTA at both corners | 40.5 | 40.5 |

The detailed router's first two iterations took 3,585 and 3,098 CPU seconds and left
12,104 and 1,079 violations. Against the 8,096 CPU seconds of 9b2c2bc (48,406 cells,
6,229 registers), the logic gained 4,409 cells and 477 registers, most of them the four
more words of every retime buffer and the synchronisers, and the run took 3,758 CPU
seconds more, so the budget of 8,500 is not met (signoff/pending, flow_cpu).

The flow bench of the sign-off run of 8790088, beside every other bench of `.ci/run`, gave
the same slack, counts, area, cells and power, and took 9,804 CPU seconds (7,412 in
detailed routing) and 3,225 s of wall time. Both runs are over the budget.

### Lower density

A copy with CORE_UTILIZATION 30 and PLACE_DENSITY 0.40 (against 40 and 0.50) was run
alone through the same bench, to give the detailed router more room. Its clock tree took
643 CPU seconds against 121, and the timing repair after global routing was still working
on a setup violation of 11.7 ps at `registers.prdata` after 880 of its iterations and 13
minutes, because the wires had grown longer. The run was stopped there, with no figures
for detailed routing, and the settings stay at 40 and 0.50. The leaner logic, which
resets only its control state and drops about 5,200 tie cells and reset leaves, is the
step that brings the flow inside its budget.

### Cell padding and sleeping threads

In the clean-clone CI run of b42269f the flow bench took 13,542 CPU seconds and 5,376 s of
wall time beside every other bench, with placement at 979 CPU seconds, pin access at 255 s
of wall time and detailed routing at 10,739 CPU seconds (first iteration 4,232 CPU seconds
and 11,451 violations). A copy of the flow with one site of padding on each side of every
cell in detailed placement (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1) and OMP_WAIT_POLICY =
PASSIVE in OpenROAD's environment, so that its OpenMP threads sleep rather than spin while
they wait, ran through `python3 scripts/flow.py` on the logic of 1870817, beside `make
tables` (eight ngspice workers) for its first 25 minutes and alone after that:

| figure | value |
|---|---|
| route_violations | 0 |
| setup / hold slack, slow corner | 0.0321 / 0.051 ns |
| setup / hold slack, fast corner | 0.4425 / 0.0196 ns |
| unclocked pins, unconstrained endpoints, clocks (both corners) | 0, 0, 9 |
| die area / core area | 15,549 / 15,033 µm² |
| cells, of which registers | 52,700, 6,706 |
| power at the fast corner, default activity | 25.4 mW |
| CPU seconds / wall seconds | 7,886 / 1,959 |

| stage | CPU seconds | wall seconds |
|---|---|---|
| synthesis | 73.7 | 69.9 |
| floorplan | 53 | 69.7 |
| placement | 210.5 | 191.6 |
| clock tree synthesis | 91.6 | 56 |
| global routing, pin access 9 s of it | 206.3 | 108.3 |
| detailed routing and fill cells | 7,061.1 | 1,323 |
| final report with extraction | 159.7 | 110.8 |
| OpenSTA at both corners | 29.3 | 29.4 |

The detailed router's first iteration still ended with 11,791 violations, so the padding
did not make its routing easier; its four iterations took 2,812, 2,819, 1,015 and 287 CPU
seconds. The two settings were run together, so how much of the saving is the padding, how
much the sleeping threads and how much the lighter load is not separated. Both are now in
flow/config.mk and scripts/flow.py; the slow-corner setup slack fell from 0.038 to
0.0321 ns.

### Control state only in reset

The logic now resets only its control state (doc/notes/logic-reset-data-registers.md).
Synthesis maps 3,194 registers to DFFASRHQNx1, each with a tie cell and a reset leaf, against
5,938 before, and 3,576 to DFFHQx4, which need neither. `python3 scripts/flow.py` on the logic of 8a7a14e,
beside four single-thread ngspice runs for its first 17 minutes and alone after that, with
the settings above:

| figure | value |
|---|---|
| route_violations | 0 |
| setup / hold slack, slow corner | 0.0402 / 0.0497 ns |
| setup / hold slack, fast corner | 0.4341 / 0.0215 ns |
| unclocked pins, unconstrained endpoints, clocks (both corners) | 0, 0, 9 |
| die area / core area | 15,515 / 14,986 µm² |
| cells, of which registers | 49,703, 6,770 |
| power at the fast corner, default activity | 26.5 mW |
| CPU seconds / wall seconds | 10,802 / 2,252 |

| stage | CPU seconds | wall seconds |
|---|---|---|
| synthesis | 118.8 | 112.8 |
| floorplan | 63.4 | 52.7 |
| placement | 374.7 | 256.6 |
| clock tree synthesis | 229.2 | 104.8 |
| global routing | 375.3 | 154.5 |
| detailed routing and fill cells | 9,373 | 1,376.4 |
| final report with extraction | 219.4 | 146.1 |
| OpenSTA at both corners | 46.7 | 46.7 |

The netlist lost 3,000 cells, but detailed routing did not get cheaper. Its first iteration
ended with 10,598 violations against 11,791 on 1870817, and its iterations took 3,759,
3,594, 1,370, 462 and 6 CPU seconds, each about a third more than the 2,812, 2,819, 1,015
and 287 of the run on 1870817, which shared the machine with `make tables` for its first
25 minutes. Whether the difference comes from the load on the machine or from the design
was not separated. Any saving from the reset registers is smaller than that spread, and the
budget of 3,500 CPU seconds that the leaner logic was to reach is far off (signoff/pending,
flow_cpu).
