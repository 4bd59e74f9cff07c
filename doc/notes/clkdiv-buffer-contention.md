# Divider output stuck near mid-rail

The first divider cut split the TSPC output q4 into the two output phases directly. q4 drove an inverter to one phase and a pass gate to the other, and a cross-coupled pair held the two phases together. In the testbench q4 rose only to about 0.35 V and ck4 did not toggle until several ck8 periods after the reset release.

The TSPC output is a dynamic node with a two-high pull-up. It had to pull the pass-gate side of the cross-coupled pair against the pair itself, and it lost.

The fix puts a 4-fin inverter (w4, w2, w1) between q and the phase splitter, so the splitter and its cross-coupled pair are driven from a static node. q now sees only one inverter input, and ck4 follows the first ck8 rising edge after the release.
