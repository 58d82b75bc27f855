.. ==============================================================================
.. vcas_settle_readback.rst    VCAS settling read across the sense kick
.. ==============================================================================

VCAS settling read across the sense kick
========================================

The retention bench at ss and 0 C printed vcas_settle_ns = 42.0 ns, where the same bench had given 11.0 ns. The run had the isolation guard and the new sequencer on the first build. VCAS itself came within 10 mV 10.9 ns after BIAS_EN at the first wake and 10.1 ns after it at the second.

The read-back takes the settled value of VCAS at the SAE crossing less 0.1 ns, by interpolation in the saved points. At the second wake the points either side of that instant were 513.20 ns (844 mV) and 513.38 ns (814 mV), the second one already inside the amplifiers' kick on VCAS. The interpolated value (834 mV) was therefore pulled 10 mV low, every earlier point counted as outside the band, and the figure became the whole time from BIAS_EN to SAE. Any change in the time steps near SAE can move the figure this way.

The settled value is now the last saved point before SAE leaves 10 % of the supply, so no point inside the kick enters it. A unit test of the read-back places a 30 mV kick inside one 0.4 ns step across the SAE edge and checks the settling time of a known exponential, which the old interpolation missed by 14 %.
