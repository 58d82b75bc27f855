.. ==============================================================================
.. solver_tolerance.rst    Read errors that follow the solver tolerance
.. ==============================================================================

Solver tolerance and read errors
================================

The sign-off configuration runs ngspice with reltol=3e-3, because the 60 column runs of a whole sign-off took too long for CI at the default 1e-3. The tolerance was checked only on the column bench at tt, where the bitline figures moved by under 1 %.

The whole sign-off run at that tolerance then found bit errors that the same benches at the default tolerance had not shown. The macro bench read 9 wrong bits at ff and 8 at fs, against none at tt, ss and ff when run at 1e-3 on the same circuits. Its smallest WLEN margin fell from 0.42 to 0.12 ns at tt and from 0.30 to 0.06 ns at ff. The retention bench read 48 to 112 wrong bits at every corner tried (ss at 0 and 85 C, ff, tt, sf and fs), against none at ss and ff at 1e-3, and its VCAS settling time rose from 12 to about 42 ns at ss. A run at tt with some wordlines saved showed that the write wordline of one wrong word (word 6) never rose in sleep or at either wake, and that wrong data already stood in the array at the first read after the cold wake. The column bench missed in 3 of 50 mismatch samples, and the offset sigma at tt moved from 6.6 to 7.8 mV. At reltol=2e-3 the retention bench read 48 wrong bits at ss, as at 3e-3, and none at ff (wake 58.5 ns, sleep current 1.06 uA), so the errors do not simply fade as the tolerance tightens. In that ss run the first wake read its two words correctly, and after the second wake word 6 read as exactly the inverse data that the blocked writes carry, while words 2, 5, 9 and 15 read every bit as 1. A presented write therefore seems to reach the array while the macro is asleep or waking, which would be a real fault of the isolation and not a numerical one. The wordline clamps (0.42 um NMOS) lose against a 6 um driver PMOS if a driver is ever turned on while VDDP decays, and that is the first place to look.

The cause is not found yet. Either the looser tolerance corrupts the held cells and misplaces edges by a few hundred picoseconds, so the failures are numerical, or the WLEN replica margin is thin enough that a small timing shift opens a real race. The next steps are a cheaper column bench, so that sign-off can run at the default tolerance within the CI time, and more margin after the replica predecode, which the sense delay at ss can afford. Until then the affected rows stand in the pending list with these figures.
