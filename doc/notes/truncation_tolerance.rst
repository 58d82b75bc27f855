.. ==============================================================================
.. truncation_tolerance.rst    Time step at the sense edge and convergence
.. ==============================================================================

Time step at the sense edge
===========================

At the sign-off settings (default tolerances, KLU, device bypass in the column and macro decks, a 0.5 ns print step) the convergence target disagrees with its tight reference on four figures: the column's held margin (-2.0 %) and differential kick (53 against 75 mV), and the macro's access time (-32 ps) and WLEN margin (+44 ps). Everything else, every bit and every row figure agrees.

The cause is the time step across the SAE edge. In the column deck at tt the sign-off settings step from 32.76 ns (SAE at 0.75 V) to 33.10 ns (SAE at 1.68 V), so the whole rise of SAE and the start of the kick fall into one step, and RBL - REFN at 33.10 ns is 15 mV off the reference. The held margin is read where SAE crosses half the supply, inside that step, and the kick 0.5 ns later, where the steps are still 0.3 ns long. Device bypass is not the cause: the same deck without bypass gives the same figures within 0.6 %.

Three settings were tried on the column deck at tt, cut to its first three cycles and then whole, and on the whole macro deck at tt. Every run used ngspice directly under sign-off's start-up file, one thread, with the machine shared by other runs, so the CPU times compare only within a group.

The column figures are listed below (whole deck, 67 cycles; reference: reltol=1e-4, 50 ps largest step, no bypass).

======================================  =========  ======  ===========  ========  =========
Setting                                 Points     CPU, s  Held margin  Kick, mV  RBL diff
======================================  =========  ======  ===========  ========  =========
sign-off (trtol 7, 0.5 ns step)         6,653      119     243.3        53.3      1807.3
trtol 7, 2 ns step                      5,479      108     237.0        54.5      1795.5
trtol 2, 0.5 ns step                    10,711     159     245.7        74.0      1811.2
trtol 2, 2 ns step                      9,504      164     248.9        77.4      1817.7
trtol 1, 2 ns step                      12,755     201     249.9        76.3      1815.9
reference                                                  248.3        75.3      1813.6
======================================  =========  ======  ===========  ========  =========

The macro figures are listed below (whole deck; reference: reltol=1e-4, default step, no bypass).

======================================  ======  ===========  ===========  ==========
Setting                                 CPU, s  Access, ns   WLEN margin  Energy, pJ
======================================  ======  ===========  ===========  ==========
trtol 7, 2 ns step                      548     3.905        0.417        7.723
trtol 2, 2 ns step                      862     3.942        0.371        7.711
reference                                       3.936        0.368        7.690
======================================  ======  ===========  ===========  ==========

A truncation tolerance of 2 with a 2 ns print step brings every figure of both decks within the convergence bounds (macro times within 6 ps, column figures within 0.3 % except the kick at +2.8 %). It costs 1.4 times the CPU of the column deck and 1.6 times that of the macro deck. Applied to the sign-off, that is about 270 CPU minutes against the budget of 200, so it is not applied, and sign-off stays at ngspice's default truncation tolerance. The four figures that disagree are diagnostics and plan budgets, not rows of the specification, and each keeps a margin far wider than its disagreement (held margin 243 mV against 150 mV, WLEN margin 0.41 ns against 0.2 ns, access 3.90 ns against 6 ns). The convergence target still reports them as failing.

On the drawn column with the merged logic cells, the tripled VCAS decoupling and the four-copy SAE delay mirror (circuits of commit cbb55fe), the column part of the convergence target gave a held margin of 226.4 against 232.6 mV (-2.7 %) and a kick of 43.7 against 56.2 mV, and every other column figure within 1.3 %. The macro's reference run was not repeated.
