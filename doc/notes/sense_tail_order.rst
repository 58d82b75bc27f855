.. ==============================================================================
.. sense_tail_order.rst    Order of the tail switch and the VCAS device
.. ==============================================================================

Tail switch order
=================

The specification places the biased transistor as a cascode on the clocked tail switch. With SAE low the switch is off and the cascode's source floats up, so each firing builds the cascode's inversion charge from VCAS. The sense_bias testbench at ss measured a VCAS kick of 83 mV at 0 C and 93 mV at 85 C from 16 amplifiers, against the bias block's 30 mV budget, and sense_decision at ss took 0.56 ns against the amplifier's 0.5 ns budget.

For a time the switch was placed above the VCAS device instead, which kept that device's channel formed through reset and cut the kick to 3 to 6 mV and the decision to 0.37 ns. That order is not the structure that the specification names, so the cascode on the switch was restored. The two budgets that it misses are the plan's own, not rows of the specification. The kick recovers within a few nanoseconds, long before the next SAE, and the decision time adds about 0.2 ns to an access time that stays well inside 6 ns. Both misses are listed in the design review table as open. A charge-cancelling dummy on VCAS that meets the kick budget with the cascode on the switch is described in the note on the VCAS kick from 16 firing amplifiers, and is not in the amplifier yet.
