.. ==============================================================================
.. read_energy_drawn_cells.rst    Read energy with the kit cells as drawn
.. ==============================================================================

Read energy with the kit cells as drawn
=======================================

The read energy at tt was first signed off at 10.47 pJ, against the specification's 12 pJ. That run simulated almost every kit logic cell from the kit's SPICE netlist, which has no junction areas and no wiring. Sign-off extracts a kit cell from its layout only where the cell has a [[cell]] entry with parasitics = "c" and no listed block above it, because a listed block hides its children's layouts, and the blocks that hold kit cells (control, control_timing, row_decoder, sae_delay, wake_seq) were listed. The merged copies of scripts/merge_fingers.py also wrote every junction as zero. In the same run readback.py subtracted the IBIAS pin's power (0.14 pJ a read), because vibias is an ammeter that reads the current into the pin as positive, where the supply sources read negative.

Every kit cell now has its entry in signoff/kit_cells.toml, the blocks that hold kit cells are included by the decks instead of listed, the merged copies are read from the extracted layouts, and the IBIAS sign is per source. A merged clkinv_8, nor2_4 and buf_2 then give the delay and supply charge of the drawn kit cell to four digits at tt and ss. The macro bench read 12.48 pJ at tt, with an access time of 4.30 ns and no bit error.

Ammeters on every block's supply, in a copy of the macro bench at tt averaged over its 32 reads, gave the shares listed below. Every DOUT toggles in every read of the checkerboard and its inverse.

======================================================  =========
Block                                                   pJ a read
======================================================  =========
16 columns on VDDP (precharge, amplifier, latch)        5.70
Control timing on VDDP                                  2.56
  of which the replica wordline path                    1.16
  of which the PRE_N driver                             0.45
  of which the clock inverter (CLKB)                    0.38
  of which the address, RD and WR flops                 0.36
  of which the RWLEN driver                             0.16
SAE delay and its drive of 16 amplifier tails           1.28
16 write-data registers (edfxtp_1 on CLKB)              0.77
Bias mirrors                                            0.69
Output isolation gates                                  0.50
Sequencer                                               0.41
Row decoder                                             0.35
Clock first stage on VDD                                0.08
IBIAS pin                                               0.14
Total                                                   12.48
======================================================  =========

Two shares did no work in a read. The write-data registers were clocked in every cycle, although they load only in writes. The replica path's two loads of eight nand3_1 had their A and B inputs high, so their joined outputs switched with the replica line twice in every cycle, while the decoder's nand3 gates see their enable low as the predecode settles and keep their outputs high.

The registers were first moved to plain dfxtp_1 flops on a clock gated by a nor2_4 on CLKG_N. The design review of that change showed that the nor2's series PMOS put DCLK 0.29 ns behind CLKB at ss and needed 0.54 ns of input hold against the stated 0.5 ns, and that a dfxtp_1 whose clock idles low has its master open, so DIN moving during reads still switched all 16 masters. The macro bench confirmed the second point with 11.93 pJ at tt. In the form that was kept, a dlxtp_1 latch holds the write qualify through the high phase, DCLK comes from a nand3_2 of CLK, ISO_N and the latch on VDD and a clkinv_4 on VDDP (the same two stages as CLKB), and the registers stay edfxtp_1 with DE on the write qualify, so DIN stops at their input mux. The replica loads now have their A input low. The macro bench then read 11.44 pJ at tt and 9.13 pJ at ss, with access times of 4.49 and 5.42 ns and no bit error (4.30 and 5.47 ns before). The slowest read at both corners is the first one after the write pass, in which eight outputs leave the state that the operating point gave their latches. The top_hold block testbench holds every DIN move from about 0.15 ns after CLK at all five corners, with DCLK 0.16 to 0.31 ns after CLK.

The drawn cells also slow the control's logic, while the SAE delay follows IBIAS and not the process, so the time from the wordline to SAE at ss fell from 1.21 to about 0.55 ns in the column bench, before and after this change. The consequences for the SAE window are set out in README, in its sections on the SAE window and mismatch samples and on the bitline model (2.9 and 2.10).
