.. ==============================================================================
.. signoff_cpu_budget.rst    CPU time of the sign-off at the default tolerance
.. ==============================================================================

Sign-off CPU time at the default tolerance
==========================================

At ngspice's default tolerance the first build's benches needed about 280 CPU minutes for a whole sign-off, against 200 for the whole of CI. One column run took 174 s at tt, and the column bench runs 60 times (nominal, 50 mismatch samples and the planted fault at five corners). A macro run took 779 s and a retention run about 500 s.

Almost all of that time is the transient. With the start-up file that sign-off writes (one thread, HSPICE-compatible parsing), the column deck expands its subcircuits in 3 s and spends 144 s in the transient, 75 % of it loading device equations over 43,000 Newton iterations at 8,440 time points. The cost is close to the device count times the iterations, whether or not a device switches. Runs started by hand without that file expand the same deck in 36 s and use several threads, so their times are not comparable with sign-off's.

The following changes were made, each measured at tt.

- The retention bench sleeps for 14 cycles instead of 32 and averages the sleep current over the last 0.2 us (ten clock periods), which cuts 18 of its 59 cycles.
- The column and macro decks set device bypass, which cut a column run from 159 to 123 s and a macro run from 779 to 638 s, with every figure within 0.6 % and 11 ps. Bypass is kept out of the offset and retention benches (see the note on device bypass).
- The column and macro inputs change with the falling clock edge, which already sets the time step, so the stimulus adds fewer time points (7,905 against 8,440 on the column) and 5 % fewer iterations.
- Every deck saves only the vectors that its measurements read.

Time steps were left alone. A 1 ns or 2 ns largest step cut the column's iterations by only 5 to 7 %, because the idle part of a cycle converges in two iterations, and Gear integration took 50 % more time points.

The whole sign-off now takes 188 CPU minutes with six jobs. With eight jobs each run takes more CPU. Two clean-clone CI runs of the same benches took 222 CPU minutes and 35 minutes on 8 cores, then 191 CPU minutes and 30 minutes, so the budget is met only at its edge. The three retention runs start only after the 55 column runs and then take 8 to 9 minutes by themselves, so they set the end of the run. The column bench, at 60 runs, is the place to cut next.

With the drawn column, the output latch with equal loads and the guard, one clean-clone CI run took 34.2 minutes on 8 cores and about 203 CPU minutes, over the budget again. Its macro runs took 799 to 872 CPU-s against about 560 before. The extracted capacitors are not the main cause, because the column deck cut to 11 cycles took 22.3 CPU-s with them and 21.5 CPU-s without any of them. The macro inputs now change at the hold time after the rising edge, which costs about 8 % (777 against 717 CPU-s at tt), and the macro starts its accesses two edges later, after READY. The column deck now loads the shared nodes with the other 15 amplifiers drawn as one amplifier of 15-finger devices (the kit's models bin each finger, so a 60 um device in 15 fingers draws exactly 15 times the current of a 4 um one), which cut a column run from 117 to 100 CPU-s with every figure within 1.5 %. The rest of the rise in the macro run has not been traced, and the budget stays open.
