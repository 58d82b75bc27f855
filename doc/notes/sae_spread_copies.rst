.. ==============================================================================
.. sae_spread_copies.rst    SAE spread for the bitline model
.. ==============================================================================

SAE spread for the bitline model
================================

The bitline model draws the time from the wordline to SAE once per macro, so the model bench needs that spread at every corner. A seeded sae_window run costs 13 to 24 CPU-s, most of it in expanding the kit's mismatch parameters (about 30 ms a device), so two samples a corner were all that fitted the CI budget, and at ss two samples gave 34 ps against 77 ps from eight.

The bench now runs benches/model/sae_spread.sp once with one seed. It holds twelve copies of the delay path (the clock's nand2_4 and clkinv_8 stages, the bias block, sae_delay and the load of 16 amplifiers on SAE), and the kit draws each copy's mismatch separately, so one run gives twelve macros for about 11 CPU-s. The control path and the row decoder are not in the copies. Their own spread (0.035 ns of CLK to wordline at ss in the sae_window testbench) is left out of the draw, and the model's wordline to SAE sigma is the copies' clkb to SAE sigma.

Two things went wrong on the way. With the bias on from the operating point, ngspice fell back on gmin stepping, which took 40 CPU-s, and the copies then timed about 0.2 ns longer than after a wake. The copies are now woken as the sequencer wakes the macro (BIAS_EN and a 20 ns boost) and read 24 ns later. With one bench IBIAS reference shared by sixteen copies the sigma at ss was 0.039 ns, and with a reference in each copy it was 0.11 ns. The column and macro benches give every sample its own bench mirror (a 4/1 um PMOS pair), whose threshold mismatch moves IBIAS by a few percent, and the delay follows IBIAS. Each copy therefore carries its own mirror, so the model counts the same spread as the samples. At ss the copies give 0.085 ns, against 0.097 ns of wordline to SAE over the 40 column samples of `make yield`.

The bias current's accuracy is therefore part of the window. A macro fed from a tighter source than this bench mirror will show less spread, and one fed from a looser one more.
