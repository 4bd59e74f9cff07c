# Rise and fall balance of the delay stages

With equal nmos and pmos fins in the delay stages, the rising edge of a node was slower than the falling one, so a segment on a node that rises for a ck rising edge added 8.9 ps to ckd rising and 8.2 ps to ckd falling, and the next segment the opposite. The ckd duty error then moved by 0.7 ps with every segment, and the code 1 load, which sat on one node, moved it by 0.6 ps alone.

The stages now have 2 nmos and 3 pmos fins, which leaves about 0.2 ps of imbalance a segment. The code 1 load is split into two halves on adjacent stages, so each half sits on one edge direction. The remaining fixed duty offset is trimmed with the fin ratios of the two output buffers. Cross-coupled inverters on every fourth stage removed the imbalance as well, but they made the segment delays depend on the position of the coupled nodes, and the steps spread from 7 to 9 ps.
