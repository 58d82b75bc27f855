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

With the drawn column, the output latch with equal loads and the guard, one clean-clone CI run took 34.2 minutes on 8 cores and about 203 CPU minutes, over the budget again. Its macro runs took 799 to 872 CPU-s against about 560 before. The extracted capacitors are not the main cause, because the column deck cut to 11 cycles took 22.3 CPU-s with them and 21.5 CPU-s without any of them. The macro inputs now change at the hold time after the rising edge, which costs about 8 % (777 against 717 CPU-s at tt), and the macro starts its accesses two edges later, after READY. The column deck now loads the shared nodes with the other 15 amplifiers drawn as one amplifier, which cut a column run from 117 to 100 CPU-s with every figure within 1.5 % at tt. That amplifier was first drawn with 15-finger devices of 15 times the width, which is exact at tt but not at the other corners (see the note on merged fingers at the corners), and its devices now carry the multiplier 15. The rest of the rise in the macro run has not been traced.

Two further changes brought the run back inside the budget. Each was measured at tt (column, macro) or ss (retention) with ngspice's rusage, under sign-off's start-up file, with other runs on the machine.

- The kit's logic netlists list every finger of a cell as its own device, so a clkinv_8 is 20 transistors and a nor2_4 is 16. scripts/merge_fingers.py writes the multi-finger cells of the periphery and the bench drivers (inv_4, clkinv_8, nand2_2, nand2_4, nor2_4, and2_2, and2_4, and2b_4, buf_2, buf_4) with each group of parallel fingers as one finger of the same size with the multiplier m, and the eight nand3_1 loads of each replica predecode line are one nand3 whose devices carry the multiplier 8. The column testbench's 15 load amplifiers carry the multiplier 15 in the same way. The kit's mismatch parameter mult gives each group the mismatch of its whole area. The column run fell from 98 to about 76 CPU-s and the macro run from about 850 to about 740 s. A first version merged the fingers into one wide device of many fingers, which is not the same circuit at the corners (see the note on merged fingers at the corners).
- The retention bench read all 16 words after the second wake, although its rows need only the first read. It now reads words 4 and 5 (a 0 and a 1 in every column) and checks the two stored nodes of all 256 cells at the end of the run, which shows the retention of every word without a read cycle for each. The run is 27 cycles instead of 41 and took about 340 CPU-s at ss instead of 514, with the same wake-up (60.9 against 60.7 ns) and sleep current (0.32 against 0.33 uA).

With both changes, the tripled VCAS decoupling and the SAE delay's four-copy mirror, the clean-clone CI run of commit cbb55fe took 24.5 minutes on 8 cores and about 157 CPU minutes, inside the budget. Its three retention runs still run alone at the end, after the 55 column runs, because the rows are taken in the locked order.

The clean-clone CI run of commit 6b409d5 took 36.0 minutes and 237 CPU minutes (user and system time of the whole of `.ci/run`), over the budget again, with column runs of 101 to 164 CPU-s and macro runs of about 1,000 CPU-s. The same column deck at tt took 77 CPU-s alone at the start of that hour and 125 to 140 CPU-s alone or beside others later in it, so the machine's speed moved by a factor of about 1.7 within the hour. Eight copies of that deck run at once took 112 to 121 CPU-s each against 125 CPU-s for one alone a few minutes later, so eight jobs do not slow each run by themselves. Two cuts were then made to the column bench, which runs 60 times.

- The first write pass wrote all 16 words, although the array starts with word 0 set and the others clear, so the seven even words 2 to 14 were written with the value that they already held. The pass now writes only word 0 and the odd words, in nine edges, and the bench has 59 edges instead of 66. Every cell still flips in each write that changes it, and the two leakage-pattern reads at edges 1 and 2 are the same. The run at tt read all 34 words correctly after 25 writes, with the same figures as before (RBL difference 1798.6 mV, held margin 226.67 mV) and 6,174 time points instead of 6,870.
- The column deck's largest step is 2 ns instead of 0.5 ns. On the old deck at tt, two copies of each run side by side took 114 and 127 CPU-s against 137 and 140, with 5,779 time points against 6,870. On the new deck the convergence target (column, tt) gave a held margin of 227.8 against 232.5 mV (-2.0 %) and a kick of 41.1 against 55.6 mV, where the 0.5 ns step gives 226.7 mV and 40.5 mV, so the larger step moves both figures slightly towards the reference. At ss the two steps gave held margins of 233.07 and 232.97 mV. The model bench cuts the column deck to three cycles and keeps the 0.5 ns step there.

The same step was tried on two other decks and not applied. On the macro deck at tt it cut the time points from 7,155 to 6,062 but the CPU only from 885 to 830 s, and it moved the access time by -63 ps (4.229 against 4.292 ns), where the convergence target had already found the access time 32 ps early. On the retention deck at ss it was slower than the 0.5 ns step, which finished in 529 CPU-s while the 2 ns run had passed 540 CPU-s and was stopped.

The clean-clone CI run of commit 208aed3, with both column cuts, took 33.9 minutes and 203 CPU minutes. Its column runs took about 90 to 115 CPU-s and were all done before the macro runs ended, so the end of the run was set by the five macro runs (800 to 885 CPU-s each), the column runs still queued behind them, the three retention runs and the planted faults, one after the other. Sign-off takes the runs in the locked order of the rows, so the retention runs cannot start earlier, and the retention bench was cut next.

- The second sleep lasted 14 cycles, of which the current window used the last ten. At ff the current averaged 24.5 uA over the first sleep period, while the header turned off, and 0.80 to 0.94 uA in each later period, falling slowly with VDDP. Over the last 0.2, 0.1 and 0.06 us the run of commit 6b409d5 gave 0.862, 0.858 and 0.876 uA. The sleep now lasts from edge 8 to edge 14, and the window is the last 0.1 us (five periods) before the second release, which starts 5 ns after the turn-off period ends. The reads after the second wake move to words 12 and 13. The bench has 19 edges instead of 27 and 1,614 time points at ss instead of 2,208. At ff the sleep current is 0.92 uA against 0.86 uA before, higher because VDDP has fallen less, and wake-up at ss is 60.28 ns against 60.2 ns, with every word read and every cell held at ff, ss at 0 C and ss at 85 C.

The clean-clone CI run of commit 3b48f03 took 42.4 minutes and 252 CPU minutes, more than the run before it, although its benches have fewer time points: the retention runs took 451 to 754 CPU-s for 19 edges, where the first run of the day had taken 294 to 359 CPU-s for 27. The column deck of commit 6b409d5 at tt, run alone on the idle machine right after it, took 170 CPU-s against 77 CPU-s at the start of the day. The budget therefore cannot be shown or refuted on this machine at present, and it stays on the pending list with these figures. The second wake of the shorter sleep also put the VCAS settling at ss and 85 C at 20.009 ns, 9 ps over the plan's 20 ns (19.8 ns before), which stands on the pending list as a plan budget.
