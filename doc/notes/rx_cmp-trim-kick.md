# Trim gate nodes kicked by the tail node

The second trim DAC turned each weighted source on by switching its gate between the bias and the supply through 1-fin gates. The tail node couples into every source gate through its gate-source capacitance at the start of each decision, and the largest device recovered slowest through its 1-fin gate. The 32 weight then counted for less than the five smaller weights together, and code 32 decided below code 31 by 1.5 mV.

Scaling the gates with the weight removed the reversal, but the fixed 0.15 fF wire load of each gate node still made the small weights relatively stronger. The trim gates now connect straight to the common bias node, and the bias node is decoupled with 10 fF, so every weight sees the same kick.
