.. ==============================================================================
.. pullup_leakage.rst    Bitcell pull-up leakage at ff
.. ==============================================================================

Bitcell pull-up leakage
=======================

The first-cut bitcell drew both pull-ups at the minimum length of 0.15 um. The array_leak testbench at ff (1.98 V, 85 C), with VDDP collapsed and the wordlines held low, measured 3.7 nA of VDDA current per cell, which is 0.95 uA for 256 cells. That is inside the 8 nA cell budget but takes half of the 2 uA array share of the sleep current. The cause is the off pull-up, because pfet_01v8 at L=0.15 leaks several hundred times more than at L=0.2. Both pull-ups were lengthened to 0.2 um at the same width. The same testbench now gives 0.28 nA per cell and 72 nA for the array at ff. At sf the write through the real driver settles to 90 % in 0.11 ns against 0.10 ns before, so write ability is unchanged.
