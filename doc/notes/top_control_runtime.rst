.. ==============================================================================
.. top_control_runtime.rst    Control testbench run time and supply
.. ==============================================================================

Control testbench run time
==========================

The first top_control testbench took 132 s of CPU at tt for 100 ns. Its time step of 10 ps caps the simulator's largest step at the same value, so every device was evaluated at more than 10,000 time points, and every node was saved. The deck also set its own ``.param vdd=1.8``, which competes with the corner's supply, and it tied three address inputs to ground and loaded ra0 with one nand2 in place of the decoder. The testbench was rewritten with a step of 0.2 ns, a 96 ns run, the saved nodes listed, buffered inputs on a bench rail, the corner's supply, and the real row decoder, precharge devices and write drivers as loads. It now takes 46 to 69 s of CPU at each corner with twice the devices of the first cut. At tt a step of 0.1 ns moved clk_rwlen_ns by 0.02 ns and wlen_margin_ns by 0.002 ns, so the coarser step was kept.
