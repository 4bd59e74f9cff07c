# Data registers without a reset

The logic resets only its control state. The retime buffers, the aligner's previous word and
delay line, each checker's previous word, calibration's search codes and decision counts, and
training's list of runs have no reset. With the 64 flags that the retime buffers gained (see
Fix), the reset register bits that Yosys finds in the RTL (read_slang and proc on rtl/) fell
from 5,949 to 3,205. Each register that lost its reset is written before it is read, so no
behaviour changes. Without a reset, such a
register is x in Icarus until its first write, and the reset test of the logic bench fails on
any output bit that is x.

## Failure

The first version gave the retime read zeros until every entry of the buffer had been written
once, with one flag a lane that was set when the synchronised write pointer came round to
entry 0. The reset test and the logic bench passed. The lane bench's word check
(benches/lane/word_check.sv, which feeds the transistor lane's words through retime and
prbs_chk) centres the read pointer four clocks after the reset, before all eight entries have
been written, and its first words then read as zeros. tests/test_known_answers.py caught it:
a stream with two flipped bits gave 32 bit errors, and a stream with its pairs swapped gave 35
checker errors where at least 40 are expected.

## Fix

Each entry now has a flag, reset with the write pointer and set by the entry's first write on
`lane_ck1`, and an entry whose flag is clear reads as zero, as the reset buffer did. The flags
are 64 reset registers for eight lanes in place of 1,024. The aligner's and checkers'
registers take their words from the retime read, which is zero in reset, so five clocks of
`clk` in reset clear them.

## Runs

All on the working tree of this change, with the committed corner tables (model):

| run | result |
|---|---|
| `python -m pytest -q tests` | 416 passed |
| `python -m farpel.logic_bench` | 39 cases, 0 failures, 1 listed miss (skew_lead_lag), every case's figures equal to those of the logic bench in the CI run of 1134ac4 |
| `python scripts/record_scans.py` | the wake-ups, scans and words at tt, ss and ff equal to the committed files in tests/cases/scans, only `source_commit` different |

The flow's figures for this logic are those of the sign-off run named in README.md.
