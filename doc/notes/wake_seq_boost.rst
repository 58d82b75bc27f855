.. ==============================================================================
.. wake_seq_boost.rst    Bias boost length in the sequencer
.. ==============================================================================

Bias boost length
=================

The first-cut sequencer formed boost as waking and not a copy of waking taken at the falling edge, so the bias was boosted only for the first half of WAKING (10 ns at 50 MHz). The bias block needs the boost for the whole of WAKING, which is one period, to bring VCAS back before the first access. The gate is removed and boost is taken straight from the WAKING state flop, which also leaves one flop less and no decode glitch on the output. Since the state recovery was added, boost is decoded as the WAKING flop set with the other three state flops clear, so a state that is not one-hot does not boost. A legal transition changes one other flop at the same edge, so the decode cannot pulse. The Icarus testbench now expects boost high exactly while its reference model is in WAKING, checks that boost moves only while CLK is high, and checks a pulse of one period. The seq_wake testbench on transistors measures a boost of 19.9 ns at ss, tt and ff.
