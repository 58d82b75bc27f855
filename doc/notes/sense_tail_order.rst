.. ==============================================================================
.. sense_tail_order.rst    Tail switch above the VCAS current source
.. ==============================================================================

Tail switch order
=================

The first cut stacked the VCAS device as a cascode on top of the clocked tail switch. With SAE low the VCAS device was off, so each firing built its inversion charge from the VCAS node, and its drain swung by more than 1 V through the overlap. The sense_bias bench at ss measured a VCAS kick of 62 to 87 mV from 16 amplifiers (limit 30 mV), and more NMOS decoupling hardly helped, because at VCAS near 0.8 V the decoupling gates sit close to threshold. The same device also slowed sense_decision at ss to 0.84 ns (limit 0.5 ns). The switch is now placed above the VCAS device, whose channel then stays formed through reset, and the bias diode lost its foot replica to match. The kick is now 3 to 6 mV at every corner and the decision takes 0.34 to 0.45 ns, with the latch also resized for offset. The architecture still names the VCAS device a cascode on the switch, and it must be updated to the new order.
