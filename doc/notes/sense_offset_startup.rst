.. ==============================================================================
.. sense_offset_startup.rst    Start-up state of the offset testbench
.. ==============================================================================

Start-up state of the offset testbench
======================================

1. Failure
----------

The whole sign-off at the default tolerance noted that the sense_offset testbench found some of its operating points only through ngspice's transient fallback. In a nominal run at tt, 7 of the 9 bisection steps started that way, after gmin and source stepping had failed. The fallback left the output latch and the 16 bitcells in whatever state it ended in, and the amplifier's common source and tail, which float while the tail switch is off, unsettled. With those nodes set, the held data moved the nominal offset from +4.1 mV (latch output low) to -5.9 mV (latch output high). The nand2 set-reset latch loaded hi_n and lo_n unequally, depending on which of its outputs was high, so in the column the previous read's data biased the next decision. The 30 samples of the sign-off row mixed both start-up states.

2. Fix
------

The output latch (dout_latch) now has one inv_1 on each amplifier output, and the set-reset latch is made of two nor2_1 behind them. Each amplifier output drives exactly one inverter input, so both outputs see the same load whatever the latch holds. The ports of dout_latch are unchanged, and a falling hi_n still sets q.

The testbench instantiates dout_latch itself and sets every floating node by .ic: the amplifier's common source (0.9 V) and tail (0.3 V), the latch (q and qb), every bitcell (read stack on, as the 15 leaking cells of a held read) and the middle node of the reference's dummy stack. Moving the common source to 0.6 V and the tail to 0 V changed no result by more than one bisection step. The offset is searched twice in each run, first with q low and then with q high, and the run prints both (offset_q0_mv and offset_q1_mv) and their difference (latch_shift_mv). The second search starts from the first result and spans +-8 mV, so a larger shift would pin it at the edge of that window. offset_mv is the search with q low, which is the state left by a discharging read ahead of a held read, the read with the smaller margin. A run takes about 3.5 CPU-s at tt, because no step falls back to the transient operating point.

3. Results
----------

The nominal offsets, before and after the latch change, are listed in the following table. Both columns come from the new testbench on the schematic. The old latch was run from a copy of the testbench with the two nand2 cells in place of dout_latch and a window of +-16 mV for the second search.

======  =======================  =======================
Corner  nand2 latch, q0 / q1     inverters and nor2 latch
======  =======================  =======================
tt      +4.14 / -5.92 mV         -0.86 / -0.92 mV
ss      +3.20 / -5.23 mV         -1.02 / -0.95 mV
ff      +7.89 / -8.05 mV         -0.86 / -0.92 mV
======  =======================  =======================

The latch shift is now one bisection step (0.06 mV) at every corner, against 8.4 to 15.9 mV before. In the 30-sample runs at tt, ss and ff it stays within +-0.06 mV in every sample, and no step of any sample used the transient operating point.
