.. ==============================================================================
.. sense_vcas_kick.rst    VCAS kick from 16 firing amplifiers
.. ==============================================================================

VCAS kick from 16 firing amplifiers
===================================

1. Failure
----------

While SAE is low, each amplifier's tail floats up to about VCAS less one threshold (0.37 V at ss) and its common source to about 1.0 V. When SAE rises, the tail falls to ground and the common source follows, so the cascode forms its channel and its overlap capacitance to the common source swings by about 1 V. Both charges are drawn from VCAS. With 16 amplifiers firing, the sense_bias testbench (schematic) gives the figures below for the circuits as built, which are the runs bias3_CORNER with the inverter and nor2 output latch. The kick is the largest drop while SAE is high, and the decision is the time from SAE to hi_n at half supply on a 60 mV input.

======  ==============  ============  ======================
Corner  VCAS kick, mV   Decision, ns  VCAS error at next SAE
======  ==============  ============  ======================
tt      89.6            0.89          3.3 mV
ss      83.1            0.94          3.8 mV
ff      103.2           0.77          3.8 mV
sf      74.4            1.11          2.8 mV
fs      95.9            0.86          4.5 mV
======  ==============  ============  ======================

The effective capacitance on VCAS is about 1.06 pF at ss, of which about 0.5 pF is the bias block's MOS decoupling and the rest the amplifiers' cascode gates and the SAE delay. The kick budget of 30 mV would need about 2.7 pF there.

2. Attempts
-----------

Four changes were simulated on copies of the amplifier and bias block, each in the sense_bias testbench at ss. Their figures are listed below (kick over the same window as above, except where noted).

==================================================  ========  ============  ==================
Change                                              Kick, mV  Decision, ns  Other figure
==================================================  ========  ============  ==================
Decoupling doubled                                  53        0.74          wake error 10.2 mV
Decoupling tripled                                  40        0.69          wake error 20.9 mV
Cascode 5 um instead of 10 um                       36        1.08
Cascode 3 um                                        22        1.32
Dummy gate 5 um on VCAS, source and drain on SAE    73 (1)    0.58          +63 mV at SAE rise
Dummy gate 7.5 um on a follower node (below)        20 to 28  0.40 to 0.66  +57 to +65 mV reset
==================================================  ========  ============  ==================

(1) over a window that includes the fall of SAE, where this dummy pulls VCAS down by 72 mV before the cascodes release their charge.

More decoupling breaks the wake budget of 10 mV at ss, and a smaller cascode slows the decision more than the smaller kick speeds it. A capacitor driven by the inverse of SAE adds to the kick, because it pulls VCAS down at the same edge. A dummy driven by SAE itself has the right sign but the wrong timing: SAE moves before the tail falls and again before the common source recovers.

The last candidate placed in each amplifier an NMOS dummy gate (7.5/0.15) on VCAS whose source and drain sit on a node driven by a follower from SAE (2.0/0.15 from VDDP) and held low by one small pull-down (0.42/0.15) on each pair drain. The node then rises with the tail current and falls when the drains reset. It met the kick budget at every corner and at both temperature ends (19.5 to 28.1 mV), cut the decision at ss from 0.94 to 0.62 ns and the error at the next SAE to below 1.1 mV, and kept the wake error at ss at 8.7 mV (0 C) and 8.4 mV (85 C). The offset sigma fell to 3.56, 3.53 and 3.64 mV at tt, ss and ff, which was not traced further. Its remaining fault was a rise of 57 to 65 mV for about 0.3 ns after SAE falls, where the cascodes release their charge before the drains have reset.

It was not kept because of the column testbench. At tt, with a 7.0 um dummy, 3 of 10 mismatch samples read a held 1 as 0 (2, 4 and 3 wrong bits), although every held margin was above 200 mV. At the sign-off time step the solver stepped from before SAE to after the decision in two steps of about 0.4 ns, and the latch resolved the wrong way inside them. The same sample with a largest step of 50 ps read every word correctly. The amplifier without the dummy reads every word of the same 10 samples correctly at the sign-off settings. The time step across the SAE edge is described in the note on the time step at the sense edge.

3. Status
---------

The amplifier is unchanged. The bias block now carries three times the decoupling (twelve 10/1.5 um gates) with the wake boost scaled by three (30 diode copies, a 12.6/0.5 um PMOS), the first of the changes above with the wake error that it caused corrected. The sense_bias testbench (schematic, `signoff sim benches/blocks/sense.toml sense_bias --corner tt,ss,ff,sf,fs --samples 0`) then gives the figures below.

======  ==============  ============  ======================
Corner  VCAS kick, mV   Decision, ns  VCAS error at next SAE
======  ==============  ============  ======================
tt      47.7            0.63          2.2 mV
ss      42.4            0.69          3.4 mV
ff      55.2            0.55          2.0 mV
sf      41.5            0.77          3.0 mV
fs      47.6            0.65          3.0 mV
======  ==============  ============  ======================

The kick budget of 30 mV is still missed. The wake error at ss is 10.6 mV at 0 C (low) and 10.2 mV at 85 C (high), against the 10 mV budget, because the boost current and the final level move apart with temperature by about 21 mV with any decoupling above the first build's, and the boost width can only centre that spread. The faster decision shortens the access time (see the note on the access time).
