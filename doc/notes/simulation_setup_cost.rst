.. ==============================================================================
.. simulation_setup_cost.rst    Set-up time and memory of kit devices
.. ==============================================================================

Set-up cost of kit devices
==========================

The first whole-macro run at tt did not finish within 30 minutes of CPU, and a 1 ns run of the same deck had not finished its set-up after 20 minutes. Each instance of a kit transistor expands into its own subcircuit with 48 binned models. A test deck with 200, 800 and 1600 identical nfet_01v8 instances took 1.8, 18 and 58 s to set up, with about 1 MB of memory each, so set-up grows faster than the count. The first macro held about 5,800 kit devices.

The count was cut where no behaviour is lost. The reference dummy bitline became one held-off stack with the total width and drain area of 16 stacks (480 devices fewer). The capture flops that loaded DOUT in the benches became inv_1 cells of about the same pin capacitance (352 fewer). The wordline NAND3 became nand3_1 (192 fewer), and the replica path copies it. The column bench holds the control's timing part with one data register instead of 16. The sign-off configuration selects the KLU solver. The benches also end their control blocks with quit, because ngspice in batch mode otherwise runs the transient a second time after the control block.
