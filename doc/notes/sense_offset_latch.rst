.. ==============================================================================
.. sense_offset_latch.rst    Latch mismatch in the sense amplifier offset
.. ==============================================================================

Sense amplifier latch mismatch
==============================

The first cut sized only the input pair for offset (4.0/0.5) and kept the latch small (NMOS 2.0/0.15, PMOS 1.0/0.3). The 30-sample run of sense_offset at tt gave a sigma of 13.99 mV against the specification's 8 mV, although the input pair alone accounts for 3.96 mV. The latch was enlarged to NMOS 4.0/0.3 and PMOS 2.0/0.5 and the current source halved, which gave 8.66 mV in the second 30-sample run, with the decision at sf still 0.45 ns. Gate-shift runs without mismatch later showed that a latch NMOS shift reaches the input at 0.55 of its size and a latch PMOS shift at only 0.02, so the PMOS enlargement bought nothing. The measured sigmas are also 1.5 to 1.7 times what the kit's coefficients and these weights predict, for a reason not yet found. The row is still open at 0.7 mV over the limit, and the 6 mV target is 2.7 mV away.
