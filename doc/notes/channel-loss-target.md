# Route loss below target at 110 ohm and 1 pF

The first route model used 110 Ω DC resistance and 1 pF to ground a line, with the same skin, dielectric and 0.3 nH series branches as now. The channel bench gave 12.63 dB of differential loss at 8 GHz, below the 14.0 dB minimum.

With 50 Ω at both ends, a pure RC line of 110 Ω and 1 pF loses only about 13.0 dB at 8 GHz. Series inductance lowers the loss further, and the skin branches bring their own low-frequency inductance (about 0.48 nH a line), which cancels most of the resistance they add at 8 GHz.

The fix raises the totals to 123 Ω and 1.1 pF a line. With the 0.093 pF mutual capacitance in place the bench gives 14.255 dB at 8 GHz.
