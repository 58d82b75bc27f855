.. ==============================================================================
.. column_bench_address.rst    Column bench address sequence
.. ==============================================================================

Column bench address sequence
=============================

The first column run counted 11 errors, and part of them came from the testbench. The address bit a2 was written as a piecewise-linear source that was high only for words 4 to 7 of each pass, so words 12 to 15 were never written and words 8 to 11 were written twice. The first clock edge after reset also performed an unplanned read, because EN was high from time zero. Every address bit now comes from a counter source, selected after the two leakage-pattern reads by a kit multiplexer, and EN rises after the first edge. The read-back measurement found the fault, because it plays every performed access against a model memory from the bench's own input waveforms.
