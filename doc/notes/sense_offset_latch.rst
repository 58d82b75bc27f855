.. ==============================================================================
.. sense_offset_latch.rst    Latch mismatch in the sense amplifier offset
.. ==============================================================================

Sense amplifier latch mismatch
==============================

The first cut sized only the input pair for offset (4.0/0.5) and kept the latch small (NMOS 2.0/0.15, PMOS 1.0/0.3). The 30-sample run of sense_offset at tt gave a sigma of 13.99 mV against the specification's 8 mV, although the input pair alone accounts for 3.96 mV. The latch was enlarged to NMOS 4.0/0.3 and PMOS 2.0/0.5 and the current source halved, which gave 8.66 mV in the second 30-sample run, with the decision at sf still 0.45 ns. Gate-shift runs without mismatch later showed that a latch NMOS shift reaches the input at 0.55 of its size and a latch PMOS shift at only 0.02, so the PMOS enlargement bought nothing.

The measured sigmas were then 1.3 to 1.7 times what the kit's coefficients and these weights predict. The cause was the output latch, not the amplifier's own latch. The nand2 output latch loaded the two amplifier outputs unequally and shifted the offset by about 10 mV with the held data, and the testbench left that latch in a random state, so the samples mixed two offsets (note on the start-up state of the offset testbench). With equal inverters between the amplifier and the output latch, and the testbench holding the latch in a known state, the 30-sample sigma at tt is 4.76 mV, below the 5.0 mV that the coefficients predict. The amplifier's own sizes are unchanged.
