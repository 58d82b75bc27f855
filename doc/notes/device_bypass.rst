.. ==============================================================================
.. device_bypass.rst    Device bypass in the offset and retention benches
.. ==============================================================================

Device bypass and slow or small signals
=======================================

ngspice's device bypass skips the evaluation of a transistor whose terminal voltages have moved by less than the tolerance since it was last evaluated. On the column and macro benches at tt it cut the run by 23 % and 18 %, and every figure stayed within 0.6 % (11 ps for a time) of the same run without it, so it was first set for the whole sign-off.

That sign-off gave a sense offset sigma of 15.8 mV at tt from 30 samples, against 6.6 mV without bypass, and a VCAS settling time of 41 ns at ss (0 and 85 C), against 11 and 20 ns without it. The offset search moves the input in steps well below a millivolt, and VCAS creeps towards its final value in steps of the same size, so bypass kept evaluating the devices at stale voltages in both. The bit errors, wake-up times and sleep currents of the retention bench did not move by more than 1.3 %.

Bypass is now set only in the column and macro decks, whose figures the convergence target compares with a reference run without it (reltol 1e-4, 50 ps largest step). The offset and retention benches run with every device evaluated.
