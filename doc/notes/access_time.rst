.. ==============================================================================
.. access_time.rst    Access time against the plan's budget
.. ==============================================================================

Access time
===========

1. Failure
----------

On the extracted column the macro's access time at sf was 5.74 ns, inside the 6 ns row but over the plan's budget of 4.8 ns, and 5.67 ns at ss. Ordinary reads took about 4.9 ns at sf, made of about 2.84 ns from CLK to SAE and 2.05 ns from SAE to DOUT, where the plan allows 1.4 ns after SAE. The worst read was the first read after the 16 checkerboard writes, with 3.10 ns to SAE and 2.64 ns after it.

2. Cause
--------

The column testbench at sf, run again with more saved nodes and a tight time step (trtol=1, 50 ps largest step, no bypass), split the time after SAE into the stages below.

=====================================================  ==========================  ===============================
Stage                                                  Held read (DOUT rises), ns  Discharging read (DOUT falls), ns
=====================================================  ==========================  ===============================
Amplifier, SAE to hi_n or lo_n at half supply          1.23                        1.05
Output inverter (inv_1) to set or clear                0.78                        0.53
Latch (nor2_1)                                         0.14                        0.57
Isolation gate (nor2_4) to DOUT                        0.15                        0.08
=====================================================  ==========================  ===============================

The amplifier is starved. The 16 cascodes pull VCAS down by about 72 mV for the whole decision at sf (see the note on the VCAS kick), so the winning output falls quickly at first and then takes about 0.8 ns from 0.9 to 0.4 V. The kit inverter, whose PMOS is a high-threshold device, trips near 0.45 V and waits for that tail.

The first read after writes starts on a lower VCAS. Each fall of SAE kicks VCAS up by about 60 mV as the cascodes release their channel charge, and that decays with a time constant of about 4 ns, so in a run of reads VCAS is still 8 to 12 mV high at the next clock edge. During writes SAE never fires. The SAE delay's sink and mirror follow VCAS, which makes SAE 0.16 to 0.24 ns later, and the amplifier starts on fully recharged tail and common-source nodes. VDDP (lowest 1.61 V in every read), the RBL and REFN levels at SAE and the decoder were the same as in the other reads.

3. Attempts
-----------

The first change is three times the VCAS decoupling with the wake boost scaled with it, in the bias block. In the column testbench at sf it cut the time after SAE from 2.34 to 1.74 ns on the held read and from 2.16 to 1.77 ns on the discharging read.

In the clean-clone sign-off run that followed (the SAE delay's mirror of four repeated copies was changed in the same step), the macro's access time was 4.45, 5.23, 3.65, 5.22 and 4.42 ns at tt, ss, ff, sf and fs, against 4.52, 5.67, 3.99, 5.74 and 4.93 ns before. The budget of 4.8 ns is still missed at ss and sf.

Two further changes are open. Inverters with a standard-threshold PMOS in place of the kit inv_1 ahead of the latch cut 0.27 ns from the held read and 0.2 ns from the clear path in a copy of the column testbench at sf, and a nor2_2 for the latch's set gate about 0.1 to 0.2 ns from a falling DOUT. Both sit in the drawn column and need the layout redrawn and matched again. The first-read penalty needs the VCAS error at the next edge removed, which is the charge cancellation of the note on the VCAS kick.
