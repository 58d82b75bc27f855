.. ==============================================================================
.. sense_offset_startup.rst    Start-up state of the offset testbench
.. ==============================================================================

Start-up state of the offset testbench
======================================

The whole sign-off at the default tolerance noted that the sense_offset bench found some of its operating points only through ngspice's transient fallback. In a nominal run at tt, 7 of the 9 bisection steps started that way, after gmin and source stepping had failed. The bench holds 16 bitcells and a set-reset output latch, and each of them can settle in either state. The fallback leaves them wherever it ends.

The bench's answer follows that state. Nominal runs at tt, with the states set by .ic, gave these offsets:

- +4.0 mV with the latch output high, the same as the unchanged bench
- -1.5 mV with the latch output low
- +3.4 mV with every cell holding its read stack off
- -6.0 mV with the latch output low and every cell holding its read stack off

None of these removed the fallback, so another node also defeats the operating point. The amplifier's common source and tail float while the tail switch is off, and they are the next place to look.

Not fixed yet. The 30-sample sigma of 6.63 mV meets the specification's 8 mV, but each sample may start from another state. That can widen the spread, and it can also shift the mean, which is -4.2 mV. The bench must start from one defined state, and the effect of the held output data on the amplifier must be measured, before the plan's 6 mV budget is judged.
