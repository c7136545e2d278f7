# DAC steering switch gate current

The first steering switches were W = 0.5 um, L = 1 um. The dac bench at tt then showed a regular pattern in the steps, in which the step into each higher bit grew by about 0.007 LSB per bit, and a DNL of 0.028 LSB without mismatch. The switch that connects a bit to `in` has its gate at vdd and its channel at vmid, and its gate current (about 8 pA, read from the step pattern) flows into `in` whenever the bit is set. Minimum switches (W = 0.15 um, L = 0.13 um) took the DNL without mismatch down to 0.0007 LSB at tt. They also put less channel charge onto the bit nodes at each code edge.
