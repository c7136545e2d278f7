# DAC bits of many units in one instance

The dac bench's 30 mismatch samples gave a worst DNL of 0.81 LSB (three samples over 0.5 LSB) once the
reference loops were added, against 0.44 LSB before. The sinks had not changed. Only the order of the
random draws had, so the earlier pass was a matter of which draws fell on the large bits.

The step from code 31 to 32 had a spread of 0.21 LSB before and 0.29 LSB after, twice the 0.12 LSB that
63 independent units with the bit-0 spread (1.5 %) would give. The kit's sg13_lv_nmos scales the threshold
and mobility mismatch of an instance by 1/sqrt(m), but it draws one width error (4 nm) and one length error
for the whole instance. On a 0.4 um unit the width error alone is 1 %, and with bit 5 as one instance of 32
units all of them moved together, which separate units in a layout never do.

Each bit of eight units or more is now drawn as instances of four units. The width error of a group of
four still moves its four units together, so the schematic stays pessimistic against separate units. The
30 samples then gave a spread of 0.13 LSB for the mid-code step and a worst DNL of 0.25 LSB (sample 18).
The channel runs carry 11 more devices.
