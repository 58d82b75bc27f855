.. ==============================================================================
.. output_set_delay.rst    Read output set delay at ss
.. ==============================================================================

Read output set delay
=====================

The top_output testbench drives the dout_latch and iso_out pair from kit buffers and loads DOUT with a capture flop and 50 fF of wire. With the first-cut nor2_2 in iso_out, a read of 1 took 0.93 ns at ss from HI_N falling to DOUT rising, against 0.28 ns for a read of 0. The cause is that the set path passes both latch gates before it reaches the nor2 through QB, and then rises DOUT through the nor2's series pmos. The output gate was changed to nor2_4, which gives 0.64 ns at ss, 0.59 ns at sf and 0.29 ns at ff for the set path, while the clear path stays below 0.3 ns. Its leakage on VDD with ISO high is below 0.4 nA a bit at ff, so the 16 gates add less than 7 nA to the sleep current.
