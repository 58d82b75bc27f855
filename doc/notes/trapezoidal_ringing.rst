.. ==============================================================================
.. trapezoidal_ringing.rst    Nanoamp averages spoiled by integration ringing
.. ==============================================================================

Integration ringing in leakage figures
======================================

The array_read testbench reported the current of a selected cell storing 1 as 11.9 nA at tt with a 5 ps step and -1.8 nA with a 0.05 ns step. Point samples of the same source current in that window read about 1.4 uA at ff, so the average was the residue of trapezoidal ringing in the current of the ideal RBL source after the 100 uA read. Both array_read and array_leak now integrate with Gear, after which averages and point samples agree and the figure no longer depends on the step. The hold figure of array_leak came out the same with either method (0.28 nA per cell at ff). The remaining read1_na figure is mostly the internal read node still charging 1.4 ns after RWL rises, and is labelled so in the testbench.
