# Lane bench closed on behavioural leaves

The lane bench was first run with the behavioural stand-ins in benches/behavioural/leaves.sp
(`make lane-behavioural`) to debug the bench before the transistor leaves existed.

## Word period twice too long

The first run showed 117 errors in 240 bits. The word sources changed every 2 ns
instead of every 1 ns because the word period was written as twice the 16-UI word.
The fix sets the word period to 16 UI in the stimulus, the stop time and the energy span.

## Sent stream shorter than the received stream

With the period fixed, the received stream still could not be matched, because the
receiver keeps sampling after the last word the bench had generated, and the alignment
search ran out of sent bits. The bench now drives four more words than it checks, so every
received bit has its sent twin.

## Time step collapse in the stand-ins

Two of the behavioural runs stopped advancing (time step near 1e-20 s) at 7 to 9 ns. The
sampling switches of the stand-in flops chatter when their control sits near threshold.
The transistor lane does not use these stand-ins, so they were left as they are, and the
run that completed (pulse-width code 20, phase code 32) was used to check the bench: the
transmitted bits matched the PRBS7 source with no error, and the receiver matched it with
the even comparator ahead of the odd one and a fixed offset of 9 bits.
