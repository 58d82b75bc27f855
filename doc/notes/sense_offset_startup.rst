.. ==============================================================================
.. sense_offset_startup.rst    Start-up state of the offset testbench
.. ==============================================================================

Start-up state of the offset testbench
======================================

The whole sign-off at the default tolerance noted that the sense_offset bench found some of its operating points only through ngspice's transient fallback. In a nominal run at tt, 7 of the 9 bisection steps started that way, after gmin and source stepping had failed. The fallback leaves the bench's set-reset output latch and its 16 bitcells in whatever state it ends in, and the amplifier's common source and tail, which float while the tail switch is off, unsettled. The nominal offset then moved from -6.0 to +4.0 mV with the states set by .ic on the latch and the cells.

The floating nodes defeat the operating point. With .ic on the amplifier's common source (0.9 V) and tail (0.3 V), no step of a nominal run at tt needed the fallback. These `signoff sim` runs then isolate the output latch:

- +4.1 mV with the latch output low (q = 0)
- -5.9 mV with the latch output high (q = 1)
- +0.1 mV with the latch left to the operating point, which is likely to be its metastable point
- -5.9 mV with q = 1 and every cell holding its read stack off, so the cells do not matter

The held data therefore shifts the amplifier by about 10 mV. The nand2 latch loads hi_n and lo_n unequally, depending on which of its outputs is high, so in the column the previous read's data biases the next decision.

Not fixed yet. The 30-sample sigma of 6.63 mV meets the specification's 8 mV, but its samples mix start-up states, and its mean of -4.2 mV may come from that mix. Before the plan's 6 mV budget is judged, two things are needed. The bench must name the amplifier's floating nodes and the latch state, and judge both latch states. The amplifier outputs need a load that does not follow the held data, for example equal inverters between the amplifier and the latch.
