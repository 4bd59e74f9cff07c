# Fixed wire loads skewed the binary weights

With the weight switches on the source side and sized in proportion to their weights, each switched node carries its 0.15 fF wire load on top of the device capacitance. The small weights settle with the tail node more slowly, so they counted for less than their share, and the step from code 31 to 32 was 5.9 mV against a mean of 2.3 mV.

The switches of the small weights are now oversized (4, 4, 6, 10, 18 and 32 fins for weights 1 to 32) so that every switched node settles alike. The testbench gives steps of 2.2 to 2.5 mV around code 32 and a mean step of 2.3 mV.
