.. ==============================================================================
.. solver_tolerance.rst    Read errors that followed the solver tolerance
.. ==============================================================================

Solver tolerance and read errors
================================

The first sign-off configuration ran ngspice with reltol=3e-3, because the 60 column runs of a whole sign-off took too long for CI at the default 1e-3. The tolerance had been checked only on the column bench at tt, where the bitline figures moved by under 1 %.

The whole sign-off run at that tolerance then found bit errors that the same benches at the default tolerance did not show. The macro bench read 9 wrong bits at ff and 8 at fs. Its smallest WLEN margin fell from 0.42 to 0.12 ns at tt and from 0.30 to 0.06 ns at ff. The retention bench read 48 to 112 wrong bits at every corner tried, the column bench missed in 3 of 50 mismatch samples, and the offset sigma at tt moved from 6.6 to 7.8 mV. A retention deck cut to 150 ns at ss and 0 C showed the cause. Cells of words 4 and 10 went from 0 to 1.35 V within one 0.5 ns step of the VDDP ramp while their write wordlines stayed below 20 mV, and their stored nodes then rang from step to step. At 1e-3 the same deck held every cell. The looser tolerance also placed edges hundreds of picoseconds off (519 time points in those 150 ns against 719).

The errors were numerical, so the fix is in the settings and not in the circuit. Sign-off now runs at ngspice's default tolerances, with KLU and device bypass as its only options, and the benches were made cheaper to pay for it (see the note on the sign-off CPU budget). In the first whole sign-off at the default tolerance the macro read every bit at all five corners, every one of the 50 column mismatch samples read every bit, and the retention bench read every word at ss (0 and 85 C) and ff.

The default tolerance is the floor, not a converged answer. The convergence target's column run at tt with reltol=1e-4, a 50 ps largest step and no bypass gave the same bit errors (none) as the sign-off settings, a bitline difference 0.35 % higher, a held margin 2.0 % higher and a differential kick of 75 mV against 53 mV. The kick is a difference of two nearly equal swings on floating nodes, and it is the figure that the tolerance moves most. It is a plan budget and not a row of the specification.
