# Crosstalk too low with the first coupling guess

A mutual capacitance of 0.05 pF between the adjacent lines of the two pairs gave a far-end crosstalk of -42.4 dB at 8 GHz, outside the -40 to -38 dB window. Raising the route's loss to meet its target lowered the crosstalk further, to -44.0 dB, because the coupled signal travels the same lossy line.

The crosstalk scales close to linearly with the mutual capacitance, so 0.093 pF was chosen, which gives -39.03 dB. That capacitance also loads the adjacent victim line and adds about 0.3 dB to the victim's loss, so the DC resistance was set again afterwards (123 Ω). Loss and crosstalk must be tuned together.
