# DAC bits of many units in one instance

The dac bench's 30 mismatch samples gave a worst DNL of 0.81 LSB (three samples over 0.5 LSB) once the
reference loops were added, against 0.44 LSB before. The sinks had not changed. Only the order of the
random draws had, so the earlier pass was a matter of which draws fell on the large bits.

The step from code 31 to 32 had a spread of 0.21 LSB before and 0.29 LSB after, twice the 0.12 LSB that
63 independent units with the bit-0 spread (1.5 %) would give. Each bit was one instance with m copies of the
0.4 um unit. The kit's sg13_lv_nmos scales the threshold and mobility mismatch of an instance by 1/sqrt(m),
but it draws one width error (4 nm) and one length error for the whole instance and applies it to every copy.
On a 0.4 um unit the width error alone is 1 %, and all 32 units of bit 5 moved together by it, which separate
units in a layout never do.

We first drew the bits of eight units or more as instances of four units (spread 0.13 LSB, worst DNL 0.25 LSB),
but the eleven extra devices made the model bench's transistor channel run 20 % longer (89 against 74 CPU
seconds at tt). Each copy is now a finger of one device instead, w = 0.4 um times the copies with as many
fingers, so that the kit draws the threshold and mobility mismatch for the whole gate area and one width error
for the whole width. Each finger keeps the unit's width for the model's narrow-width terms, and the nominal
sweep is the same to the last printed digit. The width error of a finger group is now averaged over its whole
width, slightly less than separate units would give, which is small beside the threshold term. The 30 samples
give a spread of 0.14 LSB for the mid-code step and a worst DNL of 0.35 LSB (sample 13).
