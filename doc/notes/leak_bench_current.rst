.. ==============================================================================
.. leak_bench_current.rst    Hold leakage testbench measured the wrong branch
.. ==============================================================================

Hold leakage testbench
======================

The first array_leak testbench held RBL at the supply and reported the current in that source, with VDDP up and the write driver active. That is the read-stack leakage of an unselected cell during a read, not the retention current, and it never touched VDDA. The testbench was rewritten to ramp VDDP to 0 V, hold every wordline low, leave RBL, WBL and WBLB wherever the dead precharge and write driver put them, and measure the VDDA current of one cell in each state. It also reports whether either cell lost its data. A first run of the rewrite failed because a deck parameter such as {vdda} is not expanded inside the control block, so the half-supply threshold is now taken from a measure of v(vdda).
