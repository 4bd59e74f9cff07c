# Segment delay depends on its loaded neighbours

With the fifteen segments on fifteen adjacent stages and the binary loads at the end of the line, segment 1 added 6.7 ps and every later segment 8.5 ps. A loaded node slows the edge into the next stage, and a stage with a slow input edge spends more time on its own load, so each load adds about 2 ps more when the node ahead of it is loaded too. Segment 1 was the only one switched on with an unloaded node ahead of it, so code 3 to 4 stepped by 0.3 ps. For the same reason the code 1 load added 3.6 ps at low codes and 5.3 ps at codes 60 to 63, where segment 15 sat next to it, which made a 3.0 ps step.

The fix gives every load a fixed neighbourhood:

- An always-on copy of a segment sits ahead of segment 1, so every segment is switched on with a loaded node ahead of it and an unloaded one behind it.
- The binary loads sit at the head of the line, separated from each other and from the dummy segment by unloaded stages.
- Two unloaded stages separate segment 15 from the output buffers and the output cross-coupling.

Sizing segment 1 up instead was tried and rejected, because the larger segment then changed the step of segment 2.

If you change the segment size, change the dummy segment with it.
