.. ==============================================================================
.. seq_wake_window.rst    Sleep window of the seq_wake testbench
.. ==============================================================================

Sleep window of the seq_wake testbench
======================================

The seq_wake testbench releases RESET_N at 25 ns and averages the sequencer's current from 60 ns. With the reset synchroniser the release reaches the state flops at the edge at 50 ns, so the gated clock still falls at 60 ns, and the falling-edge flop and the gate's own switching landed at the start of the window. At ss the sleep current read 0.60 uA, where the sequencer without the synchroniser had read 0.31 uA, and the highest gated clock level in the window was 1.67 V. The window was moved to 70 to 230 ns, still eight periods. The same testbench then gives 0.40 uA at ff with the gated clock at 1.7 mV.
