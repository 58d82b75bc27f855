.. ==============================================================================
.. wordline_bench_edges.rst    Decoder testbench counted power-up edges
.. ==============================================================================

Decoder testbench edges
=======================

The first array_wordline testbench selected edges by count (rise=2, fall=1) from time zero. The address flops and predecoders settle at power-up into a state the operating point chooses, so an extra early edge was counted and two predecode delays came out near -19.8 ns at tt. Every trigger and target now carries a delay (td) that starts it just before the clock edge it belongs to, which makes the figures independent of the power-up state. The loaded rows also get initial conditions, because a symmetric latch can be left metastable by the operating point and would then load the read wordline with a half-on read stack.
